CONFIG := signoff/ondrx24.toml
# the drawn blocks, each signed off alone
DRAWN_CONFIGS := signoff/ondrx24_core.toml signoff/vbe_bias_core.toml signoff/quad_bias.toml signoff/comparator.toml
PYTHON ?= python3
comma := ,

.PHONY: all rtl receiver test unit-tests signoff bench-times trim-mismatch trim-contributors crossings compression-stages gain-band two-tone standby-mismatch layout layout-picture datasheet-plots clean
all: rtl

include rtl/rtl.mk
include design/design.mk
include layout/layout.mk

rtl: $(RTL_BUILD)/trim_fsm_cosim.vvp

receiver: rtl layout
	signoff sim $(CONFIG) receiver --corner tt

unit-tests:
	$(PYTHON) -m pytest -q tests

# signoff run leaves one report for each configuration
signoff: rtl layout
	signoff run $(CONFIG); status=$$?; \
	for config in $(DRAWN_CONFIGS); do signoff run $$config || status=1; done; exit $$status

bench-times:
	$(PYTHON) tools/bench_times.py build/signoff/ondrx24

# 100 mismatch samples of the trim at typical and at the two ends of the range,
# outside CI, one case after the other on every core
TRIM_SAMPLES ?= 100
TRIM_CASES ?= tt:1.0 ss_hot:1.15 ff_cold:0.85
trim-mismatch: rtl layout
	@mkdir -p build/trim_mismatch; for case in $(TRIM_CASES); do \
		corner=$${case%%:*}; skew=$${case#*:}; out=build/trim_mismatch/$$corner-$$skew; \
		signoff sim $(CONFIG) trim --corner $$corner --at iref_skew=$$skew --samples $(TRIM_SAMPLES) --out $$out > $$out.log 2>&1 || { cat $$out.log; exit 1; }; \
		echo "trim $$corner iref_skew=$$skew:"; \
		$(PYTHON) tools/trim_statistics.py $$out/spec/trim/*_sample_*/run.log || exit 1; \
	done

test: rtl unit-tests test-fsm
	$(MAKE) --no-print-directory signoff; status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	$(MAKE) --no-print-directory bench-times; \
	bash tools/stray_files.sh || status=1; exit $$status

# the trimmed error at tt with mismatch of one kind of device at a time,
# from the nominal deck of the trim-mismatch run
CONTRIBUTOR_SAMPLES ?= 30
trim-contributors:
	$(PYTHON) tools/trim_contributors.py build/trim_mismatch/tt-1.0/spec/trim/tt_iref_skew_1.0 --samples $(CONTRIBUTOR_SAMPLES) --jobs 4 --out build/trim_contributors

# each block's shortest bench at the crossings of the specification's ranges,
# outside CI, from a configuration that adds the crossing corners
CROSSING_CONFIG ?= crossings/ondrx24_crossings.toml
CROSSING_CORNERS ?= ss_cold,ff_hot_low,ss_bcs_passives,ff_wcs_passives
CROSSING_BENCHES ?= s11 rfgain cg noise headroom trim bias_loop startup follower_loop follower_startup comparator
crossings: rtl layout
	@mkdir -p build
	signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 --out build/crossings 2>&1 | tee build/crossings.log

# the compression of each stage of the chain, from the model bench's level runs
STAGE_CORNERS ?= tt ss_cold ss_hot ff_cold
compression-stages: rtl layout
	@mkdir -p build
	signoff sim $(CONFIG) model --corner $(subst $(eval) ,$(comma),$(STAGE_CORNERS)) -j 1 --out build/compression > build/compression.log 2>&1 || { cat build/compression.log; exit 1; }
	PYTHONPATH=. $(PYTHON) tools/compression_stages.py $(STAGE_CORNERS:%=build/compression/spec/model/%)

# the transistors' conversion gain at 21, 24 and 27 GHz and the model's curve
# at the corners of the datasheet's gain curve, outside CI, then that curve
# and the model's error at each point
GAIN_BAND_CONFIG ?= gain_band/ondrx24_gain_band.toml
GAIN_BAND_CORNERS ?= tt ss_hot ff_cold
gain-band: rtl layout
	@mkdir -p build
	signoff sim $(GAIN_BAND_CONFIG) gain_band --corner $(subst $(eval) ,$(comma),$(GAIN_BAND_CORNERS)) --samples 0 -j 3 --out build/gain_band > build/gain_band.log 2>&1 || { cat build/gain_band.log; exit 1; }
	signoff sim $(CONFIG) model --corner $(subst $(eval) ,$(comma),$(GAIN_BAND_CORNERS)) --samples 0 -j 1 --out build/model > build/model.log 2>&1 || { cat build/model.log; exit 1; }
	$(PYTHON) tools/datasheet_plots.py --only gain --model build/model --band build/gain_band --out doc

# the wake-up and the standby current over 100 mismatch samples at ss_hot,
# outside CI
STANDBY_CONFIG ?= standby/ondrx24_standby_mismatch.toml
STANDBY_SAMPLES ?= 100
standby-mismatch: rtl layout
	@mkdir -p build
	signoff sim $(STANDBY_CONFIG) standby --corner ss_hot --samples $(STANDBY_SAMPLES) --out build/standby_mismatch 2>&1 | tee build/standby_mismatch.log

# the transistor two-tone on the extracted core at two levels, with the first
# tone alone and the step halved at the lower level, outside CI, the corners
# side by side on one thread each, then the step quartered at the corners where
# the half step moved the products by 0.3 dB or more, all on the same tolerances
TWO_TONE_CONFIG ?= two_tone/ondrx24_two_tone.toml
TWO_TONE_CORNERS ?= tt ss_cold ss_hot ff_cold
TWO_TONE_BENCHES ?= two_tone_low two_tone_high two_tone_single two_tone_half_step
TWO_TONE_JOBS ?= $(words $(TWO_TONE_CORNERS))
two-tone: rtl layout
	@mkdir -p build
	signoff sim $(TWO_TONE_CONFIG) $(TWO_TONE_BENCHES) --corner $(subst $(eval) ,$(comma),$(TWO_TONE_CORNERS)) -j $(TWO_TONE_JOBS) --out build/two_tone > build/two_tone.log 2>&1; status=$$?; \
	[ $$status = 0 ] || cat build/two_tone.log; \
	specs=build/two_tone/spec; \
	corners=$$(PYTHONPATH=. $(PYTHON) tools/two_tone.py $$specs --corners $(TWO_TONE_CORNERS) --unconverged) || status=1; \
	if [ -n "$$corners" ]; then \
		signoff sim $(TWO_TONE_CONFIG) two_tone_quarter_step --corner $$(echo $$corners | tr ' ' ,) -j $(TWO_TONE_JOBS) --out build/two_tone_quarter_step > build/two_tone_quarter_step.log 2>&1 || { status=1; cat build/two_tone_quarter_step.log; }; \
		specs="$$specs build/two_tone_quarter_step/spec"; \
	fi; \
	PYTHONPATH=. $(PYTHON) tools/two_tone.py $$specs --corners $(TWO_TONE_CORNERS) || status=1; exit $$status

# the datasheet's curves from the folder of the last sign-off run and of make gain-band
datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py --run build/signoff/ondrx24 --band build/gain_band --out doc

clean:
	rm -rf build
