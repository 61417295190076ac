# Core layout picture
# KLayout draws the picture because Magic has no batch renderer with the kit's layer colours.
import os
import sys

import pya

gds = globals().get("gds", "build/layout/core.gds")
png = globals().get("png", "doc/core-layout.png")
width = int(globals().get("pixels", "1600"))
zoom = 4

if not os.path.isfile(gds):
    print(f"view: no layout at {gds}")
    sys.exit(1)

# Find the capacitor array by its MIM layer
layout = pya.Layout()
layout.read(gds)
core = layout.top_cell()
whole = core.bbox()
mim = pya.Region(core.begin_shapes_rec(layout.layer(36, 0))).bbox()
if mim.empty():
    print(f"view: {gds} holds no MIM capacitor")
    sys.exit(1)

# Cut out the amplifier rows below the array and the comparator rows above it
step = int(1 / layout.dbu)
amplifier = layout.clip(core.cell_index(), pya.Box(whole.left, whole.bottom, whole.right, mim.bottom - step))
comparator = layout.clip(core.cell_index(), pya.Box(whole.left, mim.top + step, whole.right, whole.top))

# Lay the whole stripe on its side on top, with both ends enlarged below it
picture = layout.create_cell("core_picture")
turn = pya.ICplxTrans(1, 270, False, 0, 0)
picture.insert(pya.CellInstArray(core.cell_index(), turn))
top = picture.bbox()
gap = 10 * step
x = top.left
for part in (amplifier, comparator):
    placed = pya.ICplxTrans(zoom, 270, False, 0, 0) * pya.ICplxTrans(pya.Trans(0, 0))
    box = layout.cell(part).bbox().transformed(placed)
    shift = pya.ICplxTrans(1, 0, False, x - box.left, top.bottom - gap - box.top)
    picture.insert(pya.CellInstArray(part, shift * placed))
    x += box.width() + gap

view = pya.LayoutView()
index = view.create_layout(True)
view.active_cellview().layout().assign(layout)
view.select_cell(layout.cell("core_picture").cell_index(), index)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# Keep the picture to the drawing's aspect
box = layout.cell("core_picture").bbox()
height = int(width * box.height() / box.width()) + 20
view.save_image(png, width, height)
print(f"view: wrote {png} ({width} x {height} px) from {gds}")
