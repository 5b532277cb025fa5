# Draws the inputs of lib/rf_parasitics.py's tests, small GDS files and their spec files, into one folder.
# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r tests/cases/rf_parasitics_cases.py -rd out=DIR
import os
import re
import sys

import pya

LAYERS = {
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
LABEL_DATATYPE = 25


def fail(message):
    sys.stderr.write("rf_parasitics_cases.py: %s\n" % message)
    sys.stderr.flush()
    os._exit(1)


folder = globals().get("out")
if not folder or not os.path.isdir(folder):
    fail("give an existing folder with -rd out=DIR, got %r" % folder)


def n(value):
    return int(round(value * 1000))


def new_layout(name):
    layout = pya.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(pya.Box(n(x1), n(y1), n(x2), n(y2)))


def label(cell, layer, text, x, y):
    number = LAYERS[layer][0]
    cell.shapes(cell.layout().layer(number, LABEL_DATATYPE)).insert(pya.Text(text, pya.Trans(n(x), n(y))))


def cuts(cell, layer, x, y, columns, rows, size, space):
    for column in range(columns):
        for row in range(rows):
            left, bottom = x + column * (size + space), y + row * (size + space)
            rect(cell, layer, left, bottom, left + size, bottom + size)


def write(layout, name):
    layout.write(os.path.join(folder, name))


def spec(name, *lines):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write("\n".join(lines) + "\n")


# STRIPS
layout, top = new_layout("strips")
rect(top, "metal2", 0, 0, 20, 2)
label(top, "metal2", "m2", 10, 1)
rect(top, "topmetal1", 0, 10, 20, 12)
label(top, "topmetal1", "tm1", 10, 11)
rect(top, "metal4", 30, 0, 31, 10)
label(top, "metal4", "upright", 30.5, 5)
# 2 um wide with a neck 1 um wide and 2 um long in the middle
rect(top, "metal3", 0, 20, 9, 22)
rect(top, "metal3", 9, 20.5, 11, 21.5)
rect(top, "metal3", 11, 20, 20, 22)
label(top, "metal3", "neck", 5, 21)
# a U whose arms hold both ends of a run that crosses the gap between them
rect(top, "metal2", 0, 30, 2, 40)
rect(top, "metal2", 8, 30, 10, 40)
rect(top, "metal2", 0, 30, 10, 32)
label(top, "metal2", "u", 5, 31)
write(layout, "strips.gds")
spec("strips.rf",
     "# runs of known squares",
     "strip m2_run m2 metal2 0 1 20 1",
     "strip tm1_run tm1 topmetal1 20 11 0 11   # drawn right to left",
     "",
     "strip upright_run upright metal4 30.5 0 30.5 10",
     "strip neck_run neck metal3 0 21 20 21")
spec("missing_net.rf", "strip gone nosuch metal2 0 1 20 1")
spec("strip_leaves.rf", "strip across u metal2 1 38 9 38")
spec("strip_end_outside.rf", "strip long m2 metal2 0 1 25 1")
spec("strip_slanted.rf", "strip slant m2 metal2 0 0.5 20 1.5")
spec("strip_zero.rf", "strip dot m2 metal2 5 1 5 1")
spec("strip_point_outside.rf", "strip away m2 metal2 50 50 60 50")
spec("strip_other_net.rf", "strip other tm1 metal2 0 1 20 1")
spec("unknown_layer.rf", "strip m9 m2 metal9 0 1 20 1")
spec("unparsed.rf", "strip short_line m2 metal2 0 1 20")
spec("garbled_number.rf", "strip bad m2 metal2 0 1 20 1x")
spec("unknown_kind.rf", "wire w m2 metal2 0 1 20 1")
spec("name_twice.rf", "strip twice m2 metal2 0 1 20 1", "strip twice m2 metal2 0 1 10 1")
spec("empty.rf", "# nothing to measure", "")

# STACKS
layout, top = new_layout("stacks")
# net a: Metal2 to TopMetal1 with 4 Via2, 4 Via3, 4 Via4 in 2 x 2 arrays of 0.19 um cuts 0.22 um apart and 2
# TopVia1 of 0.42 um, 0.42 um apart
rect(top, "metal2", 0, 0, 20, 3)
for layer in ("metal3", "metal4", "metal5", "topmetal1"):
    rect(top, layer, 0, 0, 3, 3)
for layer in ("via2", "via3", "via4"):
    cuts(top, layer, 1.0, 1.0, 2, 2, 0.19, 0.22)
cuts(top, "topvia1", 0.6, 1.29, 2, 1, 0.42, 0.42)
# A Via3 cut that sticks out of the Metal3 and Metal4 shapes, and a Via2 cut to another Metal3 shape of the same
# net, count for no level.
rect(top, "via3", 2.9, 2.0, 3.09, 2.19)
rect(top, "metal3", 14, 0, 17, 3)
rect(top, "via2", 15, 1.4, 15.19, 1.59)
label(top, "metal2", "a", 10, 1.5)
label(top, "topmetal1", "a", 1.5, 1.5)
# net b: the same stack with no Via3, labelled on both sides
for layer in ("metal2", "metal3", "metal4", "metal5", "topmetal1"):
    rect(top, layer, 30, 0, 33, 3)
for layer in ("via2", "via4"):
    cuts(top, layer, 31.0, 1.0, 2, 2, 0.19, 0.22)
cuts(top, "topvia1", 30.6, 1.29, 2, 1, 0.42, 0.42)
label(top, "metal2", "b", 31.5, 2.5)
label(top, "topmetal1", "b", 31.5, 2.5)
# net c: Metal4 to Metal5 through a 3 x 3 array of Via4, a bar 0.55 um long of 1.01 x 1.01 um
rect(top, "metal4", 40, 0, 43, 3)
rect(top, "metal5", 40, 0, 43, 3)
cuts(top, "via4", 41.0, 1.0, 3, 3, 0.19, 0.22)
label(top, "metal5", "c", 41.5, 2.7)
write(layout, "stacks.gds")
spec("stacks.rf",
     "stack a_stack a 1.5 1.5 metal2 topmetal1",
     "stack a_metal4_metal5 a 1.5 1.5 metal4 metal5",
     "stack c_stack c 41.5 1.5 metal4 metal5")
spec("stack_empty_level.rf", "stack b_stack b 31.5 1.5 metal2 topmetal1")
spec("stack_upside_down.rf", "stack flipped a 1.5 1.5 topmetal1 metal2")
spec("stack_one_metal.rf", "stack flat a 1.5 1.5 metal3 metal3")
spec("stack_point_outside.rf", "stack off a 10 1.5 metal2 topmetal1")

# LABELS
layout, top = new_layout("label_off")
rect(top, "metal2", 0, 0, 10, 2)
label(top, "metal2", "m2", 10.5, 1)
write(layout, "label_off.gds")
layout, top = new_layout("two_names")
rect(top, "metal2", 0, 0, 10, 2)
label(top, "metal2", "p", 1, 1)
label(top, "metal2", "q", 9, 1)
write(layout, "two_names.gds")

# BAD FILES
with open(os.path.join(folder, "garbled.gds"), "w") as handle:
    handle.write("this is not a GDS stream\n")
with open(os.path.join(folder, "strips.gds"), "rb") as handle:
    stream = handle.read()
with open(os.path.join(folder, "truncated.gds"), "wb") as handle:
    handle.write(stream[:len(stream) // 2])
pya.Layout().write(os.path.join(folder, "no_cell.gds"))
with open(os.path.join(folder, "latin1.rf"), "wb") as handle:
    handle.write(b"strip m2_run m2 metal2 0 1 20 1 # \xb5m\n")

# A LEF WITHOUT TOPMETAL2
kit_lef = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef",
                       "sg13g2_tech.lef")
try:
    with open(kit_lef) as handle:
        lef = handle.read()
except OSError as error:
    fail("cannot read the kit's LEF: %s" % error)
short_lef, removed = re.subn(r"(?ms)^LAYER TopMetal2\s*$.*?^END TopMetal2\s*$", "", lef)
if removed != 1:
    fail("the kit's LEF %s has no single TopMetal2 layer to remove" % kit_lef)
with open(os.path.join(folder, "no_topmetal2.lef"), "w") as handle:
    handle.write(short_lef)

# RFCMIM FEED LEADS
# The PCell draws the PLUS lead on TopMetal1 out of the top plate's left edge and the MINUS lead on Metal5 out of
# the bottom plate's right edge, each one box wfeed wide. The leads are found as the leftmost TopMetal1 box and
# the rightmost Metal5 box.
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    fail("the kit's PCell library SG13_dev is not loaded (KLAYOUT_PATH)")
for name, parameters, wfeed in (("rfcmim_w7", {"w": "7u", "l": "10.35u"}, 3.0),
                                ("rfcmim_w16", {"w": "16u", "l": "16u", "wfeed": "2u"}, 2.0)):
    layout, top = new_layout(name)
    variant = layout.create_cell("rfcmim", "SG13_dev", parameters)
    if variant is None:
        fail("SG13_dev has no PCell rfcmim")
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    leads = {}
    for layer, pick in (("topmetal1", min), ("metal5", max)):
        boxes = [shape.bbox() for shape in variant.shapes(layout.layer(*LAYERS[layer])).each()]
        if not boxes:
            fail("%s: rfcmim draws nothing on %s" % (name, layer))
        lead = pick(boxes, key=lambda box: box.left if pick is min else box.right)
        if abs(lead.height() - n(wfeed)) > 0:
            fail("%s: the %s lead %s is not %.3f um wide" % (name, layer, lead, wfeed))
        leads[layer] = lead
    plus, minus = leads["topmetal1"], leads["metal5"]
    label(top, "topmetal1", "plus", plus.center().x / 1000.0, plus.center().y / 1000.0)
    label(top, "metal5", "minus", minus.center().x / 1000.0, minus.center().y / 1000.0)
    write(layout, name + ".gds")
    spec(name + ".rf",
         "strip plus_lead plus topmetal1 %.3f %.3f %.3f %.3f" % (
             plus.left / 1000.0, plus.center().y / 1000.0, plus.right / 1000.0, plus.center().y / 1000.0),
         "strip minus_lead minus metal5 %.3f %.3f %.3f %.3f" % (
             minus.left / 1000.0, minus.center().y / 1000.0, minus.right / 1000.0, minus.center().y / 1000.0))
