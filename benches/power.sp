power supply power in mission mode with the lo running
.include common/analog.inc
.control
set num_threads=1
.include common/search.inc
save i(vsupply) v(vdd)
tran 1p 8n 0 1p
let supply_power = -i(vsupply)*v(vdd)*1000
meas tran power_mw avg supply_power from=3n to=8n
.endc
