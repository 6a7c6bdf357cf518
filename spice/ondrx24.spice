* The core (ondrx24_core) is a drawn cell, which the simulation gets from its
* layout or its schematic.
.include vbe_bias.spice
.include trim_logic.spice
.include icr.spice
.include choke.spice

.subckt ondrx24_analog rf_in lo_p lo_n if_p if_n iref quad_hold1 quad_hold0 code3 code2 code1 code0 half_on replica_on strobe decision standby icr_supply vdd vss
xcore collector rf_in emitter choke_end rf_p rf_n lo_p lo_n bias_p bias_n if_p if_n pbias code3 code2 code1 code0 half_on replica_on replica standby vdd vss ondrx24_core

* coils outside the core
xchoke emitter choke_end emitter_choke
xicr icr_supply collector rf_p vss rf_n vss icr

* bias
xvbe pbias standby vdd vss vbe_bias
xquad_bias pbias quad_hold1 quad_hold0 bias_p bias_n standby vdd vss quad_bias

* trim comparison
xcomparator replica iref strobe replica_on decision vdd vss comparator

* starting point
* The extracted core carries none of its blocks' nodesets. Without these some
* operating points over mismatch and at ff_cold failed to converge.
.nodeset v(emitter)=0.1 v(choke_end)=0.1 v(xcore.base)=0.9 v(xcore.reference_base)=0.9 v(xcore.reference)=0.5
.ends ondrx24_analog

.subckt ondrx24 rf_in lo_p lo_n if_p if_n iref clk rst_n test_mode standby fuse_code3 fuse_code2 fuse_code1 fuse_code0 quad_hold1 quad_hold0 trim_code3 trim_code2 trim_code1 trim_code0 trim_done vdd vss
* The ICR's feed is a port of the analog half, so that a bench can sense
* Q1's collector current there. The macro ties it to the supply.
xanalog rf_in lo_p lo_n if_p if_n iref quad_hold1 quad_hold0 code3 code2 code1 code0 half_on replica_on strobe decision standby vdd vdd vss ondrx24_analog
xlogic clk rst_n test_mode standby decision fuse_code3 fuse_code2 fuse_code1 fuse_code0 code3 code2 code1 code0 half_on replica_on strobe trim_code3 trim_code2 trim_code1 trim_code0 trim_done vdd vss trim_logic
.ends ondrx24
