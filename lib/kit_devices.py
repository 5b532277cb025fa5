# Writes one of the kit's PCells (library SG13_dev) as a plain GDS cell for Magic to read with gds readonly.
# Run as:
#   klayout -zz -r lib/kit_devices.py -rd out=build/gds/kit/npn13G2.gds
#   klayout -zz -r lib/kit_devices.py -rd device=rppd -rd w=2.0 -rd l=2.045 -rd cell=NAME -rd out=PATH.gds
#   klayout -zz -r lib/kit_devices.py -rd device=rhigh -rd w=0.5 -rd l=36 -rd cell=NAME -rd out=PATH.gds
#   klayout -zz -r lib/kit_devices.py -rd device=cmim -rd w=13.0 -rd l=13.0 -rd cell=NAME -rd out=PATH.gds
#   klayout -zz -r lib/kit_devices.py -rd device=dantenna -rd w=0.78 -rd l=0.78 -rd cell=NAME -rd out=PATH.gds
# For rppd, rhigh and cmim it also writes PATH.txt, one line a box in um ("name x1 y1 x2 y2"), which the Tcl
# generators read to route to the device: the cell's extent, and for a resistor its two Metal1 terminals (end1
# below end2), for
# cmim the MIM, the Metal5 bottom plate and the TopMetal1 top plate, for dantenna its diffusion and its Metal1.
import os
import sys

import pya


# KLayout exits 0 after sys.exit with a message, so failures leave through os._exit.
def fail(message):
    sys.stderr.write("%s: %s\n" % ("kit_devices.py", message))
    sys.stderr.flush()
    os._exit(1)


def size(name):
    text = globals().get(name)
    try:
        value = float(text)
    except (TypeError, ValueError):
        fail("give %s in um with -rd %s=NUMBER, got %r" % (name, name, text))
    if value <= 0:
        fail("%s must be positive, got %r" % (name, text))
    return value


def region(cell, layer, datatype):
    return pya.Region(cell.begin_shapes_rec(cell.layout().layer(layer, datatype)))


def um(box):
    return "%.3f %.3f %.3f %.3f" % (box.left / 1000.0, box.bottom / 1000.0, box.right / 1000.0, box.top / 1000.0)


out = globals().get("out")
if not out or not out.endswith(".gds"):
    fail("give the output file with -rd out=PATH.gds, got %r" % out)
device_name = globals().get("device", "npn13G2")

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    fail("the kit's PCell library SG13_dev is not loaded (KLAYOUT_PATH)")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

if device_name == "npn13G2":
    # one emitter of 0.07 x 0.9 um
    cell_name = "npn13G2_nx1"
    pcell = ("npn13G2", {"Nx": 1, "le": "0.9u", "we": "0.07u"})
elif device_name in ("rppd", "rhigh", "cmim", "dantenna"):
    cell_name = globals().get("cell")
    if not cell_name:
        fail("give the cell name with -rd cell=NAME")
    w = size("w")
    l = size("l")
    parameters = {"w": "%.3fu" % w, "l": "%.3fu" % l}
    if device_name in ("rppd", "rhigh"):
        # one straight segment, no bends
        parameters["b"] = 0
    pcell = (device_name, parameters)
else:
    fail("device must be npn13G2, rppd, rhigh, cmim or dantenna, got %r" % device_name)

variant = layout.create_cell(pcell[0], "SG13_dev", pcell[1])
if variant is None:
    fail("SG13_dev has no PCell %s" % pcell[0])

# The variant is copied into a static cell so that the GDS holds no PCell context.
device = layout.create_cell(cell_name)
device.copy_shapes(variant)
device.copy_instances(variant)
layout.delete_cell(variant.cell_index())

boxes = []
if device_name == "npn13G2":
    emitters = region(device, 33, 0)
    if emitters.count() != 1:
        fail("expected one emitter window in npn13G2, found %d" % emitters.count())
elif device_name in ("rppd", "rhigh"):
    body = region(device, 128, 0)
    terminals = sorted(region(device, 8, 0).each(), key=lambda polygon: polygon.bbox().bottom)
    if body.count() != 1 or len(terminals) != 2:
        fail("expected one %s body and two Metal1 terminals, found %d and %d"
             % (device_name, body.count(), len(terminals)))
    if abs(body.bbox().width() - round(w * 1000)) > 0 or abs(body.bbox().height() - round(l * 1000)) > 0:
        fail("the %s body is %s, not %g x %g um" % (device_name, um(body.bbox()), w, l))
    boxes = [("extent", device.bbox()), ("end1", terminals[0].bbox()), ("end2", terminals[1].bbox())]
elif device_name == "dantenna":
    diffusion = region(device, 1, 0)
    # The PCell draws its Metal1 twice over
    metal = region(device, 8, 0).merged()
    if diffusion.count() != 1 or metal.count() != 1:
        fail("expected one Activ and one Metal1 shape in dantenna, found %d and %d" % (diffusion.count(), metal.count()))
    if diffusion.bbox().width() != round(w * 1000) or diffusion.bbox().height() != round(l * 1000):
        fail("the dantenna diffusion is %s, not %g x %g um" % (um(diffusion.bbox()), w, l))
    boxes = [("extent", device.bbox()), ("diffusion", diffusion.bbox()), ("cathode", metal.bbox())]
else:
    mim = region(device, 36, 0)
    bottom = region(device, 67, 0)
    top = region(device, 126, 0)
    if mim.count() != 1 or bottom.count() != 1 or top.count() != 1:
        fail("expected one MIM, one Metal5 and one TopMetal1 shape, found %d, %d and %d"
             % (mim.count(), bottom.count(), top.count()))
    boxes = [("extent", device.bbox()), ("mim", mim.bbox()), ("bottom", bottom.bbox()), ("top", top.bbox())]

os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)
if boxes:
    with open(out[:-len(".gds")] + ".txt", "w") as handle:
        for name, box in boxes:
            handle.write("%s %s\n" % (name, um(box)))
