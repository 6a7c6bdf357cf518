LAYOUT_BUILD := build/layout
KLAYOUT ?= klayout

# the kit's PCells load only with its technology folder on the path
LAYOUT_KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r

layout: $(LAYOUT_BUILD)/ondrx24_core.gds

# the script reads the core's ports and unit counts from these netlists
$(LAYOUT_BUILD)/ondrx24_core.gds: layout/core.py spice/ondrx24_core.spice spice/lna.spice spice/mirror_dac.spice
	$(LAYOUT_KLAYOUT) layout/core.py

layout-picture: doc/layout.png

doc/layout.png: layout/picture.py $(LAYOUT_BUILD)/ondrx24_core.gds
	$(LAYOUT_KLAYOUT) layout/picture.py
