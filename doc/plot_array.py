"""Draws doc/output_array.png, the floor plan of the degenerated output array, from build/gds/npn_mirror_degen.gds.

Run as: klayout -zz -r doc/plot_array.py [-rd gds=FILE.gds] [-rd out=FILE.png]
"""
import os
import sys

import pya

gds = globals().get("gds") or "build/gds/npn_mirror_degen.gds"
out = globals().get("out") or "doc/output_array.png"
if not os.path.isfile(gds):
    sys.stderr.write("plot_array: no layout %s (make build/gds/npn_mirror_degen.gds)\n" % gds)
    os._exit(1)

# LAYERS
# Drawn from the bottom up, each in its own colour, with the MIM and both top metals hatched lightly so that
# the devices and buses under them stay visible
SHOWN = [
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
view.zoom_fit()
view.save_image(out, 960, 480)
print("plot_array: wrote %s from %s" % (out, gds))
