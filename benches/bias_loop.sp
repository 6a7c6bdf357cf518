bias_loop: loop gain of the vbe/r generator
.include spice/vbe_bias.spice

vsupply vdd 0 {vdd}

* generator with its loop closed
xbias pbias_closed 0 vdd 0 vbe_bias
xdac_closed dac_closed pbias_closed vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=36 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnext_closed next_closed pbias_closed vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
vdac_closed dac_closed 0 0
vnext_closed next_closed 0 0
cwire_closed pbias_closed 0 10f

* the same generator opened between amplifier output and mirror gates
xcore drive pbias diode resistor 0 vdd 0 vbe_bias_core
.nodeset v(diode)=0.77 v(resistor)=0.77 v(pbias)={vdd-0.52} v(drive)={vdd-0.52} v(xcore.load)={vdd-0.52} v(xcore.tail)=0.45 v(xcore.start)=0
vprobe pbias drive dc 0 ac 0
iprobe 0 pbias dc 0 ac 0
xdac dac pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=36 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnext next pbias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
vdac dac 0 0
vnext next 0 0
cwire pbias 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pbias) v(drive) i(vprobe) i(vnext) i(vnext_closed)
op
let dc_shift_pct = 100*(i(vnext)/i(vnext_closed)-1)
print dc_shift_pct

* The loop gain follows from a voltage and a current injection at the break
* (Middlebrook's double injection).

* voltage injection
alter @vprobe[acmag]=1
ac dec 40 1k 10g
let gain_voltage = -v(drive)/v(pbias)

* current injection
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1k 10g
let gain_current = i(vprobe)/(1-i(vprobe))
let loop = (ac1.gain_voltage*gain_current-1)/(ac1.gain_voltage+gain_current+2)
let loop_db = db(loop)
meas ac dc_gain_db find loop_db at=1k
meas ac crossover_hz when loop_db=0 fall=1
let unity_gain_mhz = crossover_hz/1e6
print unity_gain_mhz
wrdata bias_loop.txt loop
.endc
.end
