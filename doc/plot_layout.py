"""Draws the floor plans of the documents from the built layouts: doc/output_array.png from
build/gds/npn_mirror_degen.gds, doc/stage_bias.png from build/gds/stage_bias.gds, and doc/ref_mirror.png and
doc/mos_singles.png from their cells.

Run as: klayout -zz -r doc/plot_layout.py -rd cell=npn_mirror_degen|stage_bias|ref_mirror|mos_singles
[-rd gds=FILE.gds] [-rd out=FILE.png]
"""
import os
import sys

import pya

# LAYERS
# Drawn from the bottom up, each in its own colour. In the array the MIM and both top metals are hatched lightly
# so that the devices and buses under them stay visible, in the MOS cells the NWell and the Metal3 straps.
ARRAY = [
    ((1, 0), 0x2e8b57, 1, "Activ"),
    ((128, 0), 0x8b4513, 0, "rppd body"),
    ((33, 0), 0x000000, 0, "emitter"),
    ((8, 0), 0x1f77b4, 2, "Metal1"),
    ((10, 0), 0x2ca02c, 2, "Metal2"),
    ((50, 0), 0xbcbd22, 3, "Metal4"),
    ((67, 0), 0x9467bd, 3, "Metal5 ground sheets"),
    ((36, 0), 0xd62728, 3, "MIM"),
    ((126, 0), 0xff7f0e, 3, "TopMetal1 plates"),
    ((134, 0), 0x7f7f7f, 1, "TopMetal2 B and C"),
]
MOS = [
    ((31, 0), 0xdddddd, 1, "NWell"),
    ((1, 0), 0x2e8b57, 1, "Activ"),
    ((5, 0), 0xd62728, 1, "GatPoly"),
    ((8, 0), 0x1f77b4, 2, "Metal1"),
    ((10, 0), 0xff7f0e, 2, "Metal2"),
    ((30, 0), 0x9467bd, 3, "Metal3"),
    ((128, 0), 0x8b4513, 0, "rhigh body"),
]
# The whole block: devices and the lower metals solid, the routing metals and the capacitors hatched
BLOCK = [
    ((31, 0), 0xdddddd, 1, "NWell"),
    ((1, 0), 0x2e8b57, 1, "Activ"),
    ((5, 0), 0xd62728, 1, "GatPoly"),
    ((128, 0), 0x8b4513, 0, "rppd and rhigh bodies"),
    ((33, 0), 0x000000, 0, "emitter"),
    ((8, 0), 0x1f77b4, 2, "Metal1"),
    ((30, 0), 0x9467bd, 3, "Metal3"),
    ((50, 0), 0xbcbd22, 3, "Metal4"),
    ((36, 0), 0xd62728, 3, "MIM"),
    ((126, 0), 0xff7f0e, 3, "TopMetal1"),
    ((134, 0), 0x7f7f7f, 1, "TopMetal2 B and C"),
]
# Each cell's picture, its layers, and its size in pixels (None keeps the layout's own aspect at 960 wide)
CELLS = {
    "npn_mirror_degen": ("doc/output_array.png", ARRAY, (960, 480)),
    "stage_bias": ("doc/stage_bias.png", BLOCK, None),
    "ref_mirror": ("doc/ref_mirror.png", MOS, None),
    "mos_singles": ("doc/mos_singles.png", MOS, None),
}

cell = globals().get("cell")
if cell not in CELLS:
    sys.stderr.write("plot_layout: give -rd cell= one of %s, got %r\n" % (", ".join(sorted(CELLS)), cell))
    os._exit(1)
default_out, shown, size = CELLS[cell]
gds = globals().get("gds") or "build/gds/%s.gds" % cell
out = globals().get("out") or default_out
if not os.path.isfile(gds):
    sys.stderr.write("plot_layout: no layout %s (make %s)\n" % (gds, gds))
    os._exit(1)

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
colours = dict((key, (colour, dither)) for key, colour, dither, _ in shown)
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    key = (properties.source_layer, properties.source_datatype)
    if key in colours:
        properties.fill_color, properties.dither_pattern = colours[key][0], colours[key][1]
        properties.frame_color = colours[key][0]
        properties.visible = True
    else:
        properties.visible = False
    view.set_layer_properties(layer, properties)
    layer.next()

if size:
    view.zoom_fit()
    view.save_image(out, *size)
else:
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    width = 960
    height = max(160, int(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(out, width, height)
print("plot_layout: wrote %s from %s" % (out, gds))
