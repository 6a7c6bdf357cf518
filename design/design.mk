# The collector capacitance and the quad's input capacitance come from the
# drawn core's core_collector and core_quad_input benches at tt, unless
# COLLECTOR_CAP and QUAD_INPUT_CAP are given in farads. ICR_OPTIONS passes more
# options to icr.py.
COLLECTOR_CAP_COMMAND ?= signoff sim signoff/ondrx24_core.toml core_collector --corner tt
COLLECTOR_CAP_FIGURE ?= collector_cap_f
COLLECTOR_CAP ?=
QUAD_INPUT_CAP_COMMAND ?= signoff sim signoff/ondrx24_core.toml core_quad_input --corner tt
QUAD_INPUT_CAP_FIGURE ?= quad_input_cap_f
QUAD_INPUT_CAP ?=
ICR_OPTIONS ?=

# $(call bench_figure,VARIABLE,GIVEN,COMMAND,FIGURE) sets the shell variable
# to GIVEN, or else to the figure that COMMAND prints, and echoes it.
define bench_figure
$(1)="$(2)"; \
if [ -z "$$$(1)" ]; then \
	$(1)=$$($(3) | sed -n 's/.*$(4) *= *\([-+.0-9eE]*\).*/\1/p' | tail -n 1); \
fi; \
[ -n "$$$(1)" ] || { echo "Error: no $(4) from $(3)" >&2; exit 1; }; \
echo "$(4) = $$$(1)"
endef

.PHONY: icr
icr: layout
	@$(call bench_figure,collector,$(COLLECTOR_CAP),$(COLLECTOR_CAP_COMMAND),$(COLLECTOR_CAP_FIGURE)); \
	$(call bench_figure,quad,$(QUAD_INPUT_CAP),$(QUAD_INPUT_CAP_COMMAND),$(QUAD_INPUT_CAP_FIGURE)); \
	$(PYTHON) design/icr.py --collector-cap "$$collector" --quad-input-cap "$$quad" $(ICR_OPTIONS)
