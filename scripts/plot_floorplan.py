# ============================================================================
# plot_floorplan.py  PNG sketch of the macro's floorplan and its EQ lines
# ============================================================================
# Usage: $PYTHON_EXE scripts/plot_floorplan.py STAGE2_GDS PNG
#
# Stage 2's outline is read from its drawing; every other block is a planned
# outline from its estimated area (datasheet, Section 8). The phase generator
# stands between the stages, at the height of their transistor rows, and
# stage 1 is mirrored about it, so each stage's equalising gates face it.
# The EQ and EQB lines run on metal 4 from the phase generator to the gates.

import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

WIDTH  = 1000
HEIGHT = 640

# Equalising gates in the drawn stage 2, from its right edge (um), read on
# the drawing (layout/glodub_stage2.tcl places them last in their groups).
EQ_GATE_IN  = 56.6    # XNEQ, on EQ
EQB_GATE_IN = 27.8    # XPEQ, on EQB
ROW_Y       = 70.0    # height of the transistor row's gate channel

# Metal 4 over a row channel, fF/um: between 0.073 over bare field and
# 0.19 over solid metal 3, both from Magic's extraction of a 0.3 um line.
C_PER_UM = 0.13

PHASE_W = 25.0        # phase generator, estimated
GAP     = 5.0

stage2_gds, png = sys.argv[1], sys.argv[2]
drawn = db.Layout()
drawn.read(stage2_gds)
box = drawn.top_cell().dbbox()
s2_w, s2_h = box.width(), box.height()

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("glodub_floorplan")
outline = layout.layer(1, 0)
drawn_layer = layout.layer(2, 0)
line_eq = layout.layer(3, 0)
line_eqb = layout.layer(4, 0)
text = layout.layer(10, 0)


def block(x0, y0, w, h, name, layer=outline):
    top.shapes(layer).insert(db.DBox(x0, y0, x0 + w, y0 + h))
    top.shapes(text).insert(db.DText(name, db.DTrans(x0 + 4, y0 + h - 14)))


# stages and phase generator
s1_w, s1_h = 300.0, 170.0             # stage 1, estimated, not drawn
px = s2_w + GAP
s1x = px + PHASE_W + GAP
block(0, 0, s2_w, s2_h, f"Stage 2 (drawn, {s2_w:.0f} x {s2_h:.0f} um)", drawn_layer)
block(px, ROW_Y - 12, PHASE_W, PHASE_W, "Phase")
block(s1x, 0, s1_w, s1_h, "Stage 1 (planned, mirrored)")

# reservoir, decoupling and the rest
block(0, s1_h + 10, 4 * 114.0, 114.0, "Cres, 4 x 25 pF")
block(4 * 114.0 + 10, s1_h + 10, 2 * 37.0, 37.0, "V1 decoupling")
block(s1x + s1_w - 110, -120, 110, 110, "Power-down, header")
block(s1x + s1_w - 230, -100, 100, 90, "Comparator, divider")
block(s1x + s1_w - 270, -40, 25, 25, "Ctrl")

# EQ and EQB lines, phase generator to each stage's gates
lines = []
for name, inset, layer, dy in (("EQ", EQ_GATE_IN, line_eq, 0.0),
                               ("EQB", EQB_GATE_IN, line_eqb, 6.0)):
    x0 = s2_w - inset
    x1 = s1x + inset
    y = ROW_Y + dy
    top.shapes(layer).insert(db.DBox(x0, y - 1.0, x1, y + 1.0))
    length = x1 - x0
    lines.append((name, length))
    top.shapes(text).insert(db.DText(f"{name} {length:.0f} um, {length * C_PER_UM:.0f} fF",
                                     db.DTrans(x0, y + (8 if dy else -20))))

scratch = tempfile.mkdtemp()
gds = os.path.join(scratch, "glodub_floorplan.gds")
layout.write(gds)

view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "9")
view.set_config("text-color", "#000000")
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
os.remove(gds)
os.rmdir(scratch)

for name, length in lines:
    print(f"{name}: {length:.0f} um, {length * C_PER_UM:.1f} fF")
