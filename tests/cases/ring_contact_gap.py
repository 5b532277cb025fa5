# Writes a ptap ring of the ring-presence check's tests around one npn13G2 emitter window, drawn straight in
# GDS layers: a 20 x 20 um frame of Activ in pSD, 1.0 um wide, Metal1 0.4 um wide along its middle and 0.16 um
# contacts 0.34 um apart under that, with one gap in the contact row of the bottom side, GAP um from the edge of
# one contact to the next. The check allows gaps up to 1.0 um. Cell ring_gap. Run as:
#   klayout -zz -r tests/cases/ring_contact_gap.py -rd gap=1.005 -rd out=FILE.gds
import os
import sys

import pya

try:
    gap = int(round(float(globals().get("gap")) * 1000))
except (TypeError, ValueError):
    sys.stderr.write("ring_contact_gap.py: give the gap in um with -rd gap=NUMBER\n")
    os._exit(1)
out = globals().get("out")
if not out:
    sys.stderr.write("ring_contact_gap.py: give the output file with -rd out=FILE.gds\n")
    os._exit(1)

layout = pya.Layout()
layout.dbu = 0.001
cell = layout.create_cell("ring_gap")
activ, psd, cont, metal1, emitter = [layout.layer(*pair) for pair in ((1, 0), (14, 0), (6, 0), (8, 0), (33, 0))]
size, width, cut, pitch = 20000, 1000, 160, 340
inner = pya.Region(pya.Box(width, width, size - width, size - width))
frame = pya.Region(pya.Box(0, 0, size, size)) - inner
cell.shapes(activ).insert(frame)
cell.shapes(psd).insert(pya.Region(pya.Box(-300, -300, size + 300, size + 300)) - inner.sized(-300))
middle = pya.Region(pya.Box(300, 300, size - 300, size - 300)) - pya.Region(pya.Box(700, 700, size - 700, size - 700))
cell.shapes(metal1).insert(middle)


def cuts(x1, x2, y):
    """Contacts from x1 to x2 along y, both in dbu of the contact's lower left corner."""
    return [(x, y) for x in range(x1, x2 + 1, pitch)]


low = 420
high = size - 420 - cut
positions = []
positions += cuts(low, high, high)
positions += [(y, x) for x, y in cuts(low, high, low)] + [(y, x) for x, y in cuts(low, high, high)]
# Bottom side: contacts from the left corner to the middle, the gap, then contacts on to the right corner
left = cuts(low, size // 2, low)
right_start = left[-1][0] + cut + gap
positions += left + cuts(right_start, high, low)
for x, y in set(positions):
    cell.shapes(cont).insert(pya.Box(x, y, x + cut, y + cut))
cell.shapes(emitter).insert(pya.Box(size // 2 - 35, size // 2 - 450, size // 2 + 35, size // 2 + 450))
layout.write(out)
