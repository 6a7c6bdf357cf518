.subckt trim_logic clk rst_n test_mode standby compare fuse_code3 fuse_code2 fuse_code1 fuse_code0
+ dac_code3 dac_code2 dac_code1 dac_code0 half_on replica_on strobe trim_code3 trim_code2 trim_code1 trim_code0 trim_done
+ vdd vss

* input bridges
* One threshold at half the nominal supply gives no unknown state, which the
* FSM clock would take as an extra edge.
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(test_mode vss) %vd(standby vss) %vd(compare vss)
+ %vd(fuse_code3 vss) %vd(fuse_code2 vss) %vd(fuse_code1 vss) %vd(fuse_code0 vss)]
+ [clk_d rst_n_d test_mode_d standby_d compare_d fuse_code3_d fuse_code2_d fuse_code1_d fuse_code0_d] trim_logic_input
.model trim_logic_input adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* FSM in Icarus
* d_cosim takes one input and one output vector, msb first, in port order.
afsm [clk_d rst_n_d test_mode_d standby_d compare_d fuse_code3_d fuse_code2_d fuse_code1_d fuse_code0_d]
+ [dac_code3_d dac_code2_d dac_code1_d dac_code0_d half_on_d replica_on_d strobe_d
+ trim_code3_d trim_code2_d trim_code1_d trim_code0_d trim_done_d] trim_logic_fsm
.model trim_logic_fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_fsm_cosim.vvp"] delay=100p

* output bridges
aoutputs [dac_code3_d dac_code2_d dac_code1_d dac_code0_d half_on_d replica_on_d strobe_d
+ trim_code3_d trim_code2_d trim_code1_d trim_code0_d trim_done_d]
+ [dac_code3_a dac_code2_a dac_code1_a dac_code0_a half_on_a replica_on_a strobe_a
+ trim_code3_a trim_code2_a trim_code1_a trim_code0_a trim_done_a] trim_logic_output
.model trim_logic_output dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=30p t_fall=30p

* output buffers on the supply
xdac_code3 dac_code3_a dac_code3 vdd vss trim_logic_buffer
xdac_code2 dac_code2_a dac_code2 vdd vss trim_logic_buffer
xdac_code1 dac_code1_a dac_code1 vdd vss trim_logic_buffer
xdac_code0 dac_code0_a dac_code0 vdd vss trim_logic_buffer
xhalf_on half_on_a half_on vdd vss trim_logic_buffer
xreplica_on replica_on_a replica_on vdd vss trim_logic_buffer
xstrobe strobe_a strobe vdd vss trim_logic_buffer
xtrim_code3 trim_code3_a trim_code3 vdd vss trim_logic_buffer
xtrim_code2 trim_code2_a trim_code2 vdd vss trim_logic_buffer
xtrim_code1 trim_code1_a trim_code1 vdd vss trim_logic_buffer
xtrim_code0 trim_code0_a trim_code0 vdd vss trim_logic_buffer
xtrim_done trim_done_a trim_done vdd vss trim_logic_buffer

.ends trim_logic

.subckt trim_logic_buffer in out vdd vss
xm_first_p middle in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter, 2:1 for equal edges
xm_first_n middle in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_second_p out middle vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ four times the first, drives the DAC switches and pins
xm_second_n out middle vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
.ends trim_logic_buffer
