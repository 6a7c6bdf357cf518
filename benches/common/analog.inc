.include ../../spice/ondrx24.spice
.include reference.inc

* defaults, which a deck overrides after this file
.param code3=0 code2=0 code1=0 code0=0 previous3=0 previous2=0 previous1=0 previous0=0
.param half=0 replica=1 reference=1 hold1=0 hold0=0 strobe_at=1
.param standby=0 standby_rise=1 standby_fall=2
.param rf_ac=0 rf_on=1 rf_dbm=-40 rf_delay=0 lo_amp=0.4 lo_delay=0
.param source_dtemp=0 supply_ripple=0
.param rf_frequency=24g lo_frequency=23.9g

* supply with an optional 10 mhz ripple, and reference
* The tester's reference sinks in test mode and the pin is open in mission mode.
vsupply vdd 0 dc {vdd} sin({vdd} {supply_ripple} 10meg)
iref iref 0 {reference_nominal*iref_skew*reference}

* q1 collector current sense
* The extracted core keeps no device names, so Q1's collector current is
* read from a zero-volt source in the ICR's feed.
vcollector_sense vdd icr_supply 0

* device under test
xdut rf_in lo_p lo_n if_p if_n iref hold1 hold0 code3 code2 code1 code0 half_on replica_on strobe decision standby icr_supply vdd 0 ondrx24_analog
cload_p if_p 0 0.3p
cload_n if_n 0 0.3p
cload_decision decision 0 5f

* logic inputs through their drivers' resistance
* A code source steps from the previous code to the trial code at 1 ns.
vcode3 code3_source 0 pwl(0 {previous3*vdd} 1n {previous3*vdd} 1.05n {code3*vdd})
vcode2 code2_source 0 pwl(0 {previous2*vdd} 1n {previous2*vdd} 1.05n {code2*vdd})
vcode1 code1_source 0 pwl(0 {previous1*vdd} 1n {previous1*vdd} 1.05n {code1*vdd})
vcode0 code0_source 0 pwl(0 {previous0*vdd} 1n {previous0*vdd} 1.05n {code0*vdd})
vhalf half_on_source 0 {half*vdd}
vreplica replica_on_source 0 {replica*vdd}
vhold1 hold1_source 0 {hold1*vdd}
vhold0 hold0_source 0 {hold0*vdd}
vstrobe strobe_source 0 pulse(0 {vdd} {strobe_at} 30p 30p 20n 1)
rcode3 code3_source code3 200
rcode2 code2_source code2 200
rcode1 code1_source code1 200
rcode0 code0_source code0 200
rhalf half_on_source half_on 200
rreplica replica_on_source replica_on 200
rhold1 hold1_source hold1 200
rhold0 hold0_source hold0 200
rstrobe strobe_source strobe 200

* standby from the start where standby=1, or rising and falling at the given times
vstandby standby_source 0 pwl(0 {standby*vdd} {standby_rise} {standby*vdd} {standby_rise+100p} {vdd} {standby_fall} {vdd} {standby_fall+100p} 0)
rstandby standby_source standby 200

* rf from 50 ohm
vrf rf_source 0 dc 0 ac {rf_ac} sin(0 {rf_on*2*sqrt(0.1*10**(rf_dbm/10))} {rf_frequency} {rf_delay})
rrf rf_source rf_in 50 dtemp={source_dtemp}

* lo, 0.4 v peak per side open circuit behind 50 ohm
vlo_p lo_p_source 0 sin(0 {lo_amp} {lo_frequency} {lo_delay})
vlo_n lo_n_source 0 sin(0 {-lo_amp} {lo_frequency} {lo_delay})
rlo_p lo_p_source lo_p 50
rlo_n lo_n_source lo_n 50
