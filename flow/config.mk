flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = trim_fsm
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(flow_dir)/../rtl/trim_fsm.sv
export SDC_FILE = $(flow_dir)/trim_fsm.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# The flow repairs every corner it is given, so timing is closed at both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# The flow's hold repair aims above zero so that the 5% derate of the
# timing check leaves positive hold slack.
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid.
export MAKE_TRACKS = $(flow_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# fill without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
