# Counts npn13G2 emitter windows (EmWind 33/0) in a GDS, flattened from its one top cell.
# Run as: klayout -zz -r tests/count_units.py -rd gds=FILE
import os
import sys

import pya


# KLayout exits 0 after sys.exit with a message, so failures leave through os._exit.
def fail(message):
    sys.stderr.write("%s: %s\n" % ("count_units.py", message))
    sys.stderr.flush()
    os._exit(1)


path = globals().get("gds")
if not path or not os.path.isfile(path):
    fail("no GDS file at %r" % path)
layout = pya.Layout()
try:
    layout.read(path)
except RuntimeError as error:
    fail("%s is not readable as a layout: %s" % (path, error))
tops = layout.top_cells()
if len(tops) != 1:
    fail("%s has %d top cells, expected one" % (path, len(tops)))
layer = layout.find_layer(33, 0)
count = 0 if layer is None else pya.Region(tops[0].begin_shapes_rec(layer)).count()
print("emitters %d" % count)
