current_design trim_fsm

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# port environment
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# A fifth of the period is left outside on each side. compare comes from the
# comparator's latch, which holds it for a whole cycle after strobe.
# dac_code, half_on, replica_on and strobe drive the core beside the FSM, and
# trim_code and trim_done leave the macro for the tester. rst_n, standby and
# test_mode are asynchronous and fuse_code is static, but they get the same
# budget so that every port path stays timed.
set io_delay [expr {0.2 * $clk_period}]
set_input_delay -max $io_delay -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
