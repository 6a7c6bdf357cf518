bias_current: the generator's output current into a copy of the contract's size
.include spice/vbe_bias.spice

vsupply vdd 0 {vdd}
xbias pbias 0 vdd 0 vbe_bias

* the contract's copy of I_B into a diode-connected HBT, as the next stage takes it
xcopy copy pbias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
vsense copy load 0
xload load load 0 0 npn13G2 Nx=1

.control
set num_threads=1
save i(vsense)
op
let copy_current_ua = i(vsense)/1u
print copy_current_ua
.endc
.end
