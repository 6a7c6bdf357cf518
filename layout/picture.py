import os

import pya


class LayoutError(Exception):
    pass


CORE = "build/layout/ondrx24_core.gds"
BLOCKS = ["build/layout/vbe_bias_core.gds", "build/layout/quad_bias.gds", "build/layout/comparator.gds"]
PICTURE = "doc/layout.png"
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
# space between the drawings in um
GAP = 20.0

missing = [path for path in [CORE] + BLOCKS if not os.path.exists(path)]
if missing:
    raise LayoutError(f"{' '.join(missing)} missing, run make layout first")

# The kit's PCells give cells of one name in every file, so a name met twice
# is read as a new cell rather than merged with the first.
options = pya.LoadLayoutOptions()
options.cell_conflict_resolution = pya.LoadLayoutOptions.RenameCell
sheet = pya.Layout()
sheet.dbu = 0.001
top = sheet.create_cell("sheet")


def add(path, x, y):
    before = {cell.cell_index() for cell in sheet.each_cell()}
    sheet.read(path, options)
    tops = [cell for cell in sheet.top_cells() if cell.cell_index() not in before and cell.name != "sheet"]
    if len(tops) != 1:
        raise LayoutError(f"{path} holds {len(tops)} top cells")
    cell = tops[0]
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, y - box.top)))
    return box


# the core on top, the other blocks below it from the left
core = add(CORE, 0.0, 0.0)
x = 0.0
for path in BLOCKS:
    x += add(path, x, -core.height() - GAP).width() + GAP
sheet.write("build/layout/sheet.gds")

view = pya.LayoutView()
view.load_layout("build/layout/sheet.gds", "sg13g2", False)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
extent = top.dbbox()
view.save_image(PICTURE, 1600, round(1600 * extent.height() / extent.width()))
print(f"wrote {PICTURE}")
