# one corner's Liberty, the routed netlist and its extraction
read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_RESULTS)/6_final.v
link_design trim_fsm
read_sdc $::env(TIMING_RESULTS)/6_final.sdc
read_spef $::env(TIMING_RESULTS)/6_final.spef

# 5% derate on cell and net delays
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

report_checks -path_delay max -fields {slew cap} -digits 4
report_checks -path_delay min -fields {slew cap} -digits 4
