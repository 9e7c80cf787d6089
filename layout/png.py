# ==============================================================================
# png.py  picture of the drawn blocks side by side
# ==============================================================================

import os

import pya

CELLS  = ["predictor", "comparator", "bias", "sampler"]
GAP    = 10.0
WIDTH  = 1600
HEIGHT = 520

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                          "klayout", "tech", "sg13g2.lyp")

# ------------------------------------------------------------------------------
# Blocks in a row
# ------------------------------------------------------------------------------
# Each block is read into its own layout first, so that cells of the same name
# in different blocks (the PCell variants) stay apart.
sheet = pya.Layout()
sheet.dbu = 0.001
top = sheet.create_cell("blocks")
x = 0.0
for name in CELLS:
    path = os.path.join(root, "build", "gds", name + ".gds")
    if not os.path.exists(path):
        continue
    block = pya.Layout()
    block.read(path)
    source = block.top_cell()
    target = sheet.create_cell(name)
    target.copy_tree(source)
    box = target.dbbox()
    top.insert(pya.DCellInstArray(target.cell_index(),
                                  pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP

# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------
view = pya.LayoutView()
view.show_layout(sheet, False)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(root, "doc", "layout.png"), WIDTH, HEIGHT)
print("wrote doc/layout.png")
