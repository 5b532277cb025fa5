# Writes the kit's npn13G2 PCell (library SG13_dev) as a plain GDS cell for Magic to read with gds readonly.
# Run as: klayout -zz -r lib/kit_devices.py -rd out=build/gds/kit/npn13G2.gds
import os
import sys

import pya


# KLayout exits 0 after sys.exit with a message, so failures leave through os._exit.
def fail(message):
    sys.stderr.write("%s: %s\n" % ("kit_devices.py", message))
    sys.stderr.flush()
    os._exit(1)


out = globals().get("out")
if not out:
    fail("give the output file with -rd out=PATH")

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    fail("the kit's PCell library SG13_dev is not loaded (KLAYOUT_PATH)")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

# npn13G2, one emitter of 0.07 x 0.9 um
variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1, "le": "0.9u", "we": "0.07u"})
if variant is None:
    fail("SG13_dev has no PCell npn13G2")

# The variant is copied into a static cell so that the GDS holds no PCell context.
device = layout.create_cell("npn13G2_nx1")
device.copy_shapes(variant)
device.copy_instances(variant)
layout.delete_cell(variant.cell_index())

emitters = pya.Region(device.begin_shapes_rec(layout.layer(33, 0)))
if emitters.count() != 1:
    fail("expected one emitter window in npn13G2, found %d" % emitters.count())

os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)
