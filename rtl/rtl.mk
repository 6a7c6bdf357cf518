RTL_BUILD ?= build/rtl
IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3
IVERILOG_FLAGS ?= -g2012 -Wall

# The including Makefile keeps its own default goal.
rtl_default_goal := $(.DEFAULT_GOAL)

FSM_SOURCES := rtl/trim_fsm.sv
FSM_TESTS := tests/fsm

.PHONY: test-fsm
test-fsm: $(RTL_BUILD)/trim_fsm_tb.vvp $(RTL_BUILD)/trim_fsm_reset_tb.vvp $(RTL_BUILD)/unknown_outputs_reset_tb.vvp
	$(VVP) -n $(RTL_BUILD)/trim_fsm_tb.vvp
	$(VVP) -n $(RTL_BUILD)/trim_fsm_reset_tb.vvp
	bash $(FSM_TESTS)/fsm_reset_test.sh $(RTL_BUILD)

$(RTL_BUILD)/trim_fsm_tb.vvp: $(FSM_SOURCES) $(FSM_TESTS)/trim_fsm_tb.sv | $(RTL_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s trim_fsm_tb -o $@ $^

$(RTL_BUILD)/trim_fsm_reset_tb.vvp: $(FSM_SOURCES) $(FSM_TESTS)/trim_fsm_reset_tb.sv | $(RTL_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s trim_fsm_reset_tb -o $@ $^

# the reset test around an FSM whose outputs are partly unknown
$(RTL_BUILD)/unknown_outputs_reset_tb.vvp: $(FSM_TESTS)/unknown_outputs_fsm.sv $(FSM_TESTS)/trim_fsm_reset_tb.sv | $(RTL_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s trim_fsm_reset_tb -o $@ $^

# the self-checking bench around the model's trim loop
$(RTL_BUILD)/fsm_bench.vvp: $(FSM_SOURCES) model/trim_loop.sv benches/fsm/fsm_bench.sv benches/common/reference.inc tools/reference.py | $(RTL_BUILD)
	reference=$$($(PYTHON) tools/reference.py) || exit 1; \
	$(IVERILOG) $(IVERILOG_FLAGS) -s fsm_bench -Pfsm_bench.NominalReference=$$reference -o $@ $(filter %.sv,$^)

$(RTL_BUILD)/trim_fsm_cosim.vvp: $(FSM_SOURCES) rtl/trim_fsm_cosim.sv | $(RTL_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s trim_fsm_cosim -o $@ $^

$(RTL_BUILD):
	mkdir -p $@

.DEFAULT_GOAL := $(rtl_default_goal)
