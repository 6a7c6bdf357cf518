LAYOUT_BUILD := build/layout
KLAYOUT ?= klayout

# The kit's PCells load only with its technology folder on the path. Their
# loader writes each PCell's code under one fixed name in the temporary folder
# and deletes it, so two drawings built at once (the planted faults' builds)
# lost each other's files. Each run gets a temporary folder of its own.
LAYOUT_KLAYOUT = mkdir -p $(LAYOUT_BUILD)/$(notdir $@).tmp && TMPDIR=$(abspath $(LAYOUT_BUILD)/$(notdir $@).tmp) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r

LAYOUT_CELLS := ondrx24_core vbe_bias_core quad_bias comparator

layout: $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.gds) $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.merged.spice)

# the script reads the core's ports and unit counts from these netlists
$(LAYOUT_BUILD)/ondrx24_core.gds: layout/core.py layout/rows.py spice/ondrx24_core.spice spice/lna.spice spice/mirror_dac.spice
	$(LAYOUT_KLAYOUT) layout/core.py

# each block's drawing places every device of its schematic by name
$(LAYOUT_BUILD)/vbe_bias_core.gds: layout/vbe_bias_core.py layout/rows.py spice/vbe_bias_core.spice
	$(LAYOUT_KLAYOUT) layout/vbe_bias_core.py

$(LAYOUT_BUILD)/quad_bias.gds: layout/quad_bias.py layout/rows.py spice/quad_bias.spice
	$(LAYOUT_KLAYOUT) layout/quad_bias.py

$(LAYOUT_BUILD)/comparator.gds: layout/comparator.py layout/rows.py spice/comparator.spice
	$(LAYOUT_KLAYOUT) layout/comparator.py

# The macro simulates Magic's extraction of each block with its parallel MOS
# fingers merged, which runs the trim bench about 1.7 times as fast and keeps
# every capacitor. The quad's fingers stay apart, since merged they moved the
# droop at ff_cold from 2.49 to 3.01 dB. The comparator's merge leaves 39
# devices of 111, which keeps the trim bench within 11% of its time with the
# comparator's schematic.
MERGE_ondrx24_core := --keep rf_p rf_n
# The generator and the quad bias hold bias nets, and the coupling capacitors
# between their own nets go to vss with their values kept on each net. With
# Magic's couplings the generator tripled Sparse's factor time in a 20 ns
# transient of the macro (13 to 42 s), and moving them changed the conversion
# gain at tt by 0.0001 dB.
MERGE_vbe_bias_core := --ground-coupling vss
MERGE_quad_bias := --ground-coupling vss

$(LAYOUT_BUILD)/%.merged.spice: $(LAYOUT_BUILD)/%.gds tools/merge_fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice --cell $* $(MERGE_$*) --out $@

layout-picture: doc/layout.png

doc/layout.png: layout/picture.py $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.gds)
	$(LAYOUT_KLAYOUT) layout/picture.py
