# The collector capacitance comes from the collector_cap bench at tt, unless
# COLLECTOR_CAP is given in farads. ICR_OPTIONS passes more options to icr.py.
COLLECTOR_CAP_COMMAND ?= signoff sim signoff/ondrx24.toml collector_cap --corner tt
COLLECTOR_CAP_FIGURE ?= collector_cap_f
COLLECTOR_CAP ?=
ICR_OPTIONS ?=

.PHONY: icr
icr:
	@cap="$(COLLECTOR_CAP)"; \
	if [ -z "$$cap" ]; then \
		cap=$$($(COLLECTOR_CAP_COMMAND) | sed -n 's/.*$(COLLECTOR_CAP_FIGURE) *= *\([-+.0-9eE]*\).*/\1/p' | tail -n 1); \
	fi; \
	[ -n "$$cap" ] || { echo "Error: no $(COLLECTOR_CAP_FIGURE) from $(COLLECTOR_CAP_COMMAND)" >&2; exit 1; }; \
	echo "collector_cap_f = $$cap"; \
	python3 design/icr.py --collector-cap "$$cap" $(ICR_OPTIONS)
