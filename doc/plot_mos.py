"""Draws doc/ref_mirror.png and doc/mos_singles.png, the floor plans of the MOS chain and of the block's lone
MOS devices, from build/gds/ref_mirror.gds and build/gds/mos_singles.gds.

Run as: klayout -zz -r doc/plot_mos.py [-rd cell=ref_mirror|mos_singles] [-rd gds=FILE.gds] [-rd out=FILE.png]
"""
import os
import sys

import pya

cell = globals().get("cell") or "ref_mirror"
gds = globals().get("gds") or "build/gds/%s.gds" % cell
out = globals().get("out") or "doc/%s.png" % cell
if not os.path.isfile(gds):
    sys.stderr.write("plot_mos: no layout %s (make %s)\n" % (gds, gds))
    os._exit(1)

# LAYERS
# NWell lightly hatched under the rest, Metal3 straps hatched over it so that the rows stay visible
SHOWN = [
    ((31, 0), 0xdddddd, 1, "NWell"),
    ((1, 0), 0x2e8b57, 1, "Activ"),
    ((5, 0), 0xd62728, 1, "GatPoly"),
    ((8, 0), 0x1f77b4, 2, "Metal1"),
    ((10, 0), 0xff7f0e, 2, "Metal2"),
    ((30, 0), 0x9467bd, 3, "Metal3"),
    ((128, 0), 0x8b4513, 0, "rhigh body"),
]

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
colours = dict((key, (colour, dither)) for key, colour, dither, _ in SHOWN)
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
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
width = 960
height = max(160, int(width * box.height() / box.width()))
view.resize(width, height)
view.zoom_box(box)
view.save_image(out, width, height)
print("plot_mos: wrote %s from %s" % (out, gds))
