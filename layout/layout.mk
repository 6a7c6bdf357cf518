LAYOUT_BUILD := build/layout
KLAYOUT ?= klayout

# the kit's PCells load only with its technology folder on the path
LAYOUT_KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r

layout: $(LAYOUT_BUILD)/ondrx24_core.gds $(LAYOUT_BUILD)/ondrx24_core.merged.spice $(LAYOUT_BUILD)/vbe_bias_core.gds $(LAYOUT_BUILD)/quad_bias.gds $(LAYOUT_BUILD)/comparator.gds $(LAYOUT_BUILD)/comparator.merged.spice $(LAYOUT_BUILD)/vbe_bias_core.merged.spice $(LAYOUT_BUILD)/quad_bias.merged.spice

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

# The macro simulates Magic's extraction with its parallel MOS fingers merged,
# which runs the trim bench about 1.7 times as fast and keeps every capacitor.
# The quad's fingers stay apart, since merged they moved the droop at ff_cold
# from 2.49 to 3.01 dB.
$(LAYOUT_BUILD)/ondrx24_core.merged.spice: $(LAYOUT_BUILD)/ondrx24_core.gds tools/merge_fingers.py
	signoff extract signoff/ondrx24_core.toml ondrx24_core
	$(PYTHON) tools/merge_fingers.py build/extracted/ondrx24_core.spice --cell ondrx24_core --keep rf_p rf_n --out $@

# the comparator's too, 39 devices in place of 111, which keeps the trim bench within 11% of its time with the
# comparator's schematic
$(LAYOUT_BUILD)/comparator.merged.spice: $(LAYOUT_BUILD)/comparator.gds tools/merge_fingers.py
	signoff extract signoff/comparator.toml comparator
	$(PYTHON) tools/merge_fingers.py build/extracted/comparator.spice --cell comparator --out $@

# The generator and the quad bias hold bias nets, and the coupling capacitors
# between their own nets go to vss with their values kept on each net. With
# Magic's couplings the generator tripled Sparse's factor time in a 20 ns
# transient of the macro (13 to 42 s), and moving them changed the conversion
# gain at tt by 0.0001 dB.
$(LAYOUT_BUILD)/%.merged.spice: $(LAYOUT_BUILD)/%.gds tools/merge_fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice --cell $* --ground-coupling vss --out $@

layout-picture: doc/layout.png

doc/layout.png: layout/picture.py $(LAYOUT_BUILD)/ondrx24_core.gds $(LAYOUT_BUILD)/vbe_bias_core.gds $(LAYOUT_BUILD)/quad_bias.gds $(LAYOUT_BUILD)/comparator.gds
	$(LAYOUT_KLAYOUT) layout/picture.py
