quad_bias gate bias above the threshold of a quad finger, in mission mode at the nominal bias current

vsupply vdd 0 {vdd}

* pbias from a unit of the generator's mirror at its nominal 10 uA
xmirror pbias pbias vdd vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
ibias pbias 0 10u

xdut pbias 0 0 vg_p vg_n 0 vdd 0 quad_bias

* one quad finger on each gate bias, drain and source at the 0 V common mode of the RF and IF
xfinger_p 0 vg_p 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfinger_n 0 vg_n 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
op
let overdrive_p = v(vg_p) - @n.xfinger_p.nsg13_lv_nmos[vth]
let overdrive_n = v(vg_n) - @n.xfinger_n.nsg13_lv_nmos[vth]
echo "gate_overdrive_v = $&overdrive_p"
echo "gate_overdrive_v = $&overdrive_n"
.endc
