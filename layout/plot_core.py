import os

import pya

GDS_DIR = os.environ.get("GDS_DIR", "build/gds")
IMAGE = os.environ.get("IMAGE", "doc/layout_core.png")
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

layout = pya.Layout()
for name in ("ota", "bias"):
    layout.read(os.path.join(GDS_DIR, f"{name}.gds"))
ota = layout.cell("ota")
bias = layout.cell("bias")

# bias to the right of ota, bottoms aligned
core = layout.create_cell("core")
core.insert(pya.DCellInstArray(ota.cell_index(), pya.DTrans()))
shift = ota.dbbox().right + 20.0 - bias.dbbox().left
core.insert(pya.DCellInstArray(bias.cell_index(), pya.DTrans(shift, ota.dbbox().bottom - bias.dbbox().bottom)))

view = pya.LayoutView()
view.show_layout(layout, False)
view.active_cellview().cell = core
view.load_layer_props(PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(IMAGE, 1200, 460)
print(f"wrote {IMAGE}: {os.path.getsize(IMAGE)} bytes")
