CONFIG := signoff/ondrx24.toml
PYTHON ?= python3

.PHONY: all rtl receiver test unit-tests signoff bench-times clean
all: rtl

include rtl/rtl.mk
include design/design.mk

rtl: $(RTL_BUILD)/trim_fsm_cosim.vvp

receiver: rtl
	signoff sim $(CONFIG) receiver --corner tt

unit-tests:
	$(PYTHON) -m pytest -q tests

# signoff run leaves one report for each configuration
signoff: rtl
	signoff run $(CONFIG)

bench-times:
	$(PYTHON) tools/bench_times.py build/signoff/ondrx24

test: rtl unit-tests test-fsm
	$(MAKE) --no-print-directory signoff; status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	$(MAKE) --no-print-directory bench-times; exit $$status

clean:
	rm -rf build
