model quad_if the drawn core's quad and if load driven at the quad input from the icr secondary's resistance
.include model_header.spice
.include model_cells.spice
.include ../../spice/choke.spice
.include ../../spice/vbe_bias.spice

.param quad_emf=40m source_resistance=500 hold1=0 hold0=0

* core with the LNA at code 8 in mission mode and the quad switched by the lo
vsupply vdd 0 {vdd}
xvbe pbias 0 vdd 0 vbe_bias
xbias pbias hold1 hold0 bias_p bias_n 0 vdd 0 quad_bias
vhold1 hold1 0 {hold1*vdd}
vhold0 hold0 0 {hold0*vdd}
xcore collector rf_in emitter choke_end rf_p rf_n lo_p lo_n bias_p bias_n if_p if_n pbias vdd 0 0 0 vdd 0 replica 0 vdd 0 ondrx24_core
xchoke emitter choke_end emitter_choke
rrf rf_in 0 50
vcollector vdd collector 0
rreplica vdd replica 333
cload_p if_p 0 0.3p
cload_n if_n 0 0.3p

* differential 24.0 ghz source about the secondary's 0 v centre tap
vquad_p quad_source_p 0 dc 0 sin(0 {quad_emf/2} 24g)
vquad_n quad_source_n 0 dc 0 sin(0 {-quad_emf/2} 24g)
iprobe rf_n rf_p dc 0 ac 1
rquad_p quad_source_p rf_p {source_resistance/2}
rquad_n quad_source_n rf_n {source_resistance/2}

* lo as in the whole-chain benches
vlo_p lo_p_source 0 sin(0 0.4 23.9g)
vlo_n lo_n_source 0 sin(0 -0.4 23.9g)
rlo_p lo_p_source lo_p 50
rlo_n lo_n_source lo_n 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let source_resistance = @rquad_p[resistance] + @rquad_n[resistance]
echo "model_quad_source_resistance $&source_resistance"

* held-on admittance at 24 ghz and the if pole, hold 01
alterparam hold0=1
reset
save v(rf_p) v(rf_n) v(if_p) v(if_n)
ac lin 3 23.9g 24.1g
wrdata quad_held.txt v(rf_p) v(rf_n)
destroy
ac lin 21 20meg 1g
wrdata quad_if_pole.txt v(rf_p) v(rf_n) v(if_p) v(if_n)
destroy

* switching at 24.0 ghz
alterparam hold0=0
reset
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(quad_source_p) v(quad_source_n)
tran 1p 16n 0 1p
wrdata quad_if.txt v(if_p) v(if_n) v(rf_p) v(rf_n) v(quad_source_p) v(quad_source_n)
.endc
