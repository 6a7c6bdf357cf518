standby supply current in standby, then the wake-up of q1's current and of the conversion gain
.include common/analog.inc
.param lo_amp=0 rf_on=0
.param standby_rise=20n standby_fall=2.02u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include common/search.inc

* standby from mission mode, then the wake, with the lo off
save i(vsupply) i(vcollector_sense)
tran 1n 5.02u 0 2n
let supply_current = -i(vsupply)
meas tran standby_current avg supply_current from=1.92u to=2.02u
let standby_current_ua = standby_current/1u
echo "standby_current_ua = $&standby_current_ua"
let q1_current = i(vcollector_sense)
wrdata standby_wake.txt q1_current
destroy

* conversion gain 2 us after the fall, against mission mode at the same instant
* A transient with the lo running from the fall would take hours, so the lo
* and the tone start 20 ns before the instant in both runs, as they start
* with the conversion-gain bench, and the gain is read over the last period.
alterparam lo_amp=0.4
alterparam rf_on=1
alterparam lo_delay=4u
alterparam rf_delay=4u
reset
save v(if_p) v(if_n)
tran 1p 4.02u 4.005u 1n
let if_voltage = v(if_p) - v(if_n)
meas tran wake_swing pp if_voltage from=4.01u to=4.02u
* the next reset starts a new plot, so the swing is kept as a variable
set wake_swing = $&wake_swing
destroy
alterparam standby_rise=1
alterparam standby_fall=2
reset
tran 1p 4.02u 4.005u 1n
let if_voltage = v(if_p) - v(if_n)
meas tran settled_swing pp if_voltage from=4.01u to=4.02u
let gain_shift_db = abs(20*log10($wake_swing/settled_swing))
echo "wake_gain_shift_db = $&gain_shift_db"
.endc
