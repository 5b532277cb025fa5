# Draws small arrays for lib/emitter_return.py's tests: one output Q0 and the reference QR in drawn layers, every
# path a 1 um Metal2 bar with Via1 cuts onto its resistor's head, and one Metal2 return bar to a via stack under
# the GND pin. Run as:
#   klayout -zz -r tests/cases/emitter_return_cases.py -rd out=DIR
# It writes bus.gds and the broken cells no_em_label.gds, open_return.gds, no_resistor.gds and two_taps.gds.
import os
import sys

import pya

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
    "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "emwind": (33, 0), "polyres": (128, 0),
}
LABEL_DATATYPE = 25
CUT = 0.19
SPACE = 0.22


def fail(message):
    sys.stderr.write("emitter_return_cases.py: %s\n" % message)
    sys.stderr.flush()
    os._exit(1)


folder = globals().get("out")
if not folder or not os.path.isdir(folder):
    fail("give an existing folder with -rd out=DIR, got %r" % folder)


def n(value):
    return int(round(value * 1000))


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(pya.Box(n(x1), n(y1), n(x2), n(y2)))


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(LAYERS[layer][0], LABEL_DATATYPE)).insert(pya.Text(text, pya.Trans(n(x), n(y))))


def cuts(cell, layer, x, y, columns, rows):
    for column in range(columns):
        for row in range(rows):
            left, bottom = x + column * (CUT + SPACE), y + row * (CUT + SPACE)
            rect(cell, layer, left, bottom, left + CUT, bottom + CUT)


# An rppd segment 2 um wide with its body from y to y + 1.275, a GatPoly head and a contact bar at each end
def segment(cell, x, y, body=True):
    if body:
        rect(cell, "polyres", x, y, x + 2, y + 1.275)
    rect(cell, "gatpoly", x, y - 0.43, x + 2, y)
    rect(cell, "gatpoly", x, y + 1.275, x + 2, y + 1.705)
    rect(cell, "cont", x + 0.07, y - 0.36, x + 1.93, y - 0.2)
    rect(cell, "cont", x + 0.07, y + 1.475, x + 1.93, y + 1.635)


# A unit's emitter window under a 1 um Metal2 bar down to two Via1 cuts on its head's Metal1 pad at y -11.9 to -11.2
def emitter(cell, x, name):
    rect(cell, "emwind", x - 0.035, -0.45, x + 0.035, 0.45)
    rect(cell, "metal2", x - 0.5, -11.9, x + 0.5, 0.5)
    cuts(cell, "via1", x - 0.4, -11.6, 2, 1)
    label(cell, "metal2", name, x, -5.0)


def draw(case):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("emitter_" + case)

    # QR at x = 10 over its first pair (ER to EM), its second pair at the left (EM to GND)
    emitter(cell, 10.0, "ER")
    segment(cell, 7.5, -13.0)
    segment(cell, 10.5, -13.0)
    rect(cell, "metal1", 7.52, -11.9, 12.48, -11.2)
    segment(cell, 1.5, -13.0)
    segment(cell, 4.5, -13.0)
    rect(cell, "metal1", 1.52, -13.6, 12.48, -12.95)
    if case != "no_em_label":
        label(cell, "metal1", "EM", 7.0, -13.3)
    rect(cell, "metal1", 1.52, -11.9, 6.48, -11.2)
    cuts(cell, "via1", 3.6, -11.6, 2, 1)
    rect(cell, "metal2", 3.5, -14.5, 4.5, -11.2)

    # Q0 at x = 40, its far head down to the return bar
    emitter(cell, 40.0, "E0")
    segment(cell, 39.0, -13.0, case != "no_resistor")
    rect(cell, "metal1", 39.02, -11.9, 40.98, -11.2)
    rect(cell, "metal1", 39.02, -14.4, 40.98, -12.95)
    cuts(cell, "via1", 39.6, -14.3, 2, 1)

    # Return bar of 1 um Metal2 to a stack of 2 x 2 cuts a level at x = 0 to 1, under the GND pin on Metal5
    if case == "open_return":
        rect(cell, "metal2", 0.0, -14.5, 20.0, -13.5)
        rect(cell, "metal2", 21.0, -14.5, 41.0, -13.5)
    else:
        rect(cell, "metal2", 0.0, -14.5, 41.0, -13.5)
    stacks = [0.0] + ([40.0] if case == "two_taps" else [])
    for x in stacks:
        for via, metal in (("via2", "metal3"), ("via3", "metal4"), ("via4", "metal5")):
            cuts(cell, via, x + 0.2, -14.3, 2, 2)
            rect(cell, metal, x, -14.5, x + 1.0, -13.5)
    label(cell, "metal5", "GND", 0.5, -14.0)
    layout.write(os.path.join(folder, case + ".gds"))


for case in ("bus", "no_em_label", "open_return", "no_resistor", "two_taps"):
    draw(case)
