supply_ripple q1's current under 20 mv of supply ripple at 10 mhz, mission mode at the fused code with the lo off
.include common/analog.inc
.param lo_amp=0 rf_on=0
.control
set num_threads=1
.include common/search.inc

* settled current, then the ripple
save i(vcollector_sense)
tran 2n 1u 0.5u 2n
meas tran settled avg i(vcollector_sense) from=0.6u to=1u
set settled = $&settled
destroy
alterparam supply_ripple=20m
reset
tran 0.5n 1.3u 1u 0.5n
meas tran highest max i(vcollector_sense) from=1.1u to=1.3u
meas tran lowest min i(vcollector_sense) from=1.1u to=1.3u
let ripple_pct = 100*(highest - lowest)/(2*$settled)
echo "q1_ripple_pct = $&ripple_pct"
.endc
