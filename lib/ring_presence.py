# Checks from the drawn layers that every npn13G2 emitter and NMOS gate lies in a closed ptap ring, and every
# PMOS gate in a closed ntap ring on its own NWell. Run as:
#   klayout -zz -r lib/ring_presence.py -rd gds=build/gds/CELL.gds -rd expected=tests/cases/ring_presence_expected.txt
import os
import re
import sys

import pya

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "EmWind": (33, 0),
    "ThickGateOx": (44, 0),
    "PWell.block": (46, 21),
}
KINDS = ["npn13G2", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"]
# Contacts grown by half this on every side must overlap all the way round, so a gap may reach it in x and in y
# at once across a corner. guard_ring's contacts come 0.34 um apart, 0.38 um where Magic's cut rows meet.
MAX_CONTACT_GAP_UM = 1.0


# KLayout exits 0 after sys.exit with a message, so failures leave through os._exit.
def fail(message):
    sys.stdout.flush()
    sys.stderr.write("ring_presence.py: %s\n" % message)
    sys.stderr.flush()
    os._exit(1)


def read_expected(path, cell):
    if not path or not os.path.isfile(path):
        fail("no expected list at %r (give it with -rd expected=FILE)" % path)
    found = None
    try:
        with open(path, encoding="utf-8-sig") as handle:
            lines = handle.readlines()
    except UnicodeDecodeError as error:
        fail("%s is not UTF-8 text: %s" % (path, error))
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        counts = {}
        for token in text[1:]:
            match = re.match(r"^([A-Za-z0-9_]+)=(\d+)$", token)
            if not match or match.group(1) not in KINDS or match.group(1) in counts:
                fail("unreadable line %d of %s: %r" % (number, path, line.rstrip("\n")))
            counts[match.group(1)] = int(match.group(2))
        if not re.match(r"^[^\s=#]+$", text[0]):
            fail("unreadable line %d of %s: %r" % (number, path, line.rstrip("\n")))
        if text[0] == cell:
            if found is not None:
                fail("%s lists %s twice" % (path, cell))
            found = counts
    if found is None:
        fail("%s does not list cell %s" % (path, cell))
    return dict((kind, found.get(kind, 0)) for kind in KINDS)


def merge(region):
    """Merges shapes, keeping shapes that touch at a corner point apart: they share no width to carry current."""
    return region.merged(True, 0)


def um(value):
    return "%.3f" % (value * dbu)


def point(p):
    return "(%s, %s)" % (um(p.x), um(p.y))


def box_text(box):
    return "%s-%s" % (point(box.p1), point(box.p2))


def holes(polygon):
    return [pya.Region(pya.Polygon(list(polygon.each_point_hole(index)))) for index in range(polygon.holes())]


def encloses(polygon, device):
    return any((device - hole).is_empty() for hole in holes(polygon))


def closed_around(region, device):
    return any(encloses(polygon, device) for polygon in region.each() if polygon.holes() > 0)


def open_loop(loop, device):
    """The least open loop whose box holds the device, or None when no open loop stands around it."""
    centre = device.bbox().center()
    candidates = [polygon for polygon in loop.each() if polygon.bbox().contains(centre) and not encloses(polygon, device)]
    return min(candidates, key=lambda each: each.bbox().area()) if candidates else None


def break_of(polygon, device):
    """Where the open loop is broken: a corner of its box, or the longest stretch of its box's edge that it leaves."""
    frame = polygon.bbox()
    inside = (pya.Region(frame) - pya.Region(polygon)).interacting(device)
    gaps = inside.edges() & pya.Region(frame).edges()
    if gaps.is_empty():
        return "at a break that could not be placed in the ring %s" % box_text(frame)
    corners = [frame.p1, frame.p2, pya.Point(frame.left, frame.top), pya.Point(frame.right, frame.bottom)]
    for edge in gaps.each():
        for corner in corners:
            if edge.p1 == corner or edge.p2 == corner:
                return "at the corner %s of the ring %s" % (point(corner), box_text(frame))
    edge = max(gaps.each(), key=lambda each: each.length())
    return "on its side from %s to %s" % (point(edge.p1), point(edge.p2))


path = globals().get("gds")
if not path or not os.path.isfile(path):
    fail("no GDS file at %r (give it with -rd gds=FILE)" % path)
layout = pya.Layout()
try:
    layout.read(path)
except RuntimeError as error:
    fail("%s is not readable as a layout: %s" % (path, error))
tops = layout.top_cells()
if len(tops) != 1:
    fail("%s has %d top cells, expected one" % (path, len(tops)))
top = tops[0]
dbu = layout.dbu
expected = read_expected(globals().get("expected"), top.name)


def region(name):
    index = layout.find_layer(*LAYERS[name])
    return pya.Region() if index is None else merge(pya.Region(top.begin_shapes_rec(index)))


activ, poly, cont, metal1 = region("Activ"), region("GatPoly"), region("Cont"), region("Metal1")
psd, nwell, emitters, thick = region("pSD"), region("NWell"), region("EmWind"), region("ThickGateOx")
nsd_block, buried, pwell_block = region("nSD.block"), region("nBuLay"), region("PWell.block")

# DEVICES
# Each emitter window is one npn13G2 emitter and each polygon of GatPoly over Activ one gate, with the ring kind
# it needs.
devices = []
for polygon in emitters.each():
    devices.append(("npn13G2", "ptap", pya.Region(polygon)))
gates = merge(poly & activ)
for polygon in gates.each():
    gate = pya.Region(polygon)
    channel = "pmos" if not (gate & nwell).is_empty() else "nmos"
    oxide = "hv" if not (gate & thick).is_empty() else "lv"
    devices.append(("sg13_%s_%s" % (oxide, channel), "ntap" if channel == "pmos" else "ptap", gate))
straddling = gates.interacting(nwell) - nwell

# RINGS
# ptap is Activ in pSD outside NWell and PWell.block, ntap is Activ in NWell outside pSD and nSD.block, and
# neither runs under GatPoly, as in the kit's LVS. The loop is the tap diffusion under Metal1 within half the
# largest contact gap of a contact on the same piece of Metal1, so it breaks wherever any of the three does.
# A piece never borrows the contacts of another tap beside it.
grow = int(round(MAX_CONTACT_GAP_UM / 2.0 / dbu))
taps = {"ptap": (activ & psd) - nwell - pwell_block, "ntap": (activ & nwell) - psd - nsd_block}
layers = {}
loops = {}
for kind, tap in taps.items():
    diffusion = merge(tap - poly)
    metal = merge(diffusion & metal1)
    chain = pya.Region()
    for piece in metal.each():
        piece = pya.Region(piece)
        chain += (cont & piece).sized(grow) & piece
    loops[kind] = merge(chain)
    layers[kind] = {"diffusion": diffusion, "Metal1": metal, "contacts": loops[kind]}
rings = dict((kind, [polygon for polygon in loops[kind].each() if polygon.holes() > 0]) for kind in loops)

# EACH DEVICE
failures = 0
found = dict((kind, 0) for kind in KINDS)
for kind, need, device in sorted(devices, key=lambda d: (d[0], d[2].bbox().left, d[2].bbox().bottom)):
    found[kind] += 1
    label = "%s %s at %s" % (kind, "emitter" if kind == "npn13G2" else "gate", point(device.bbox().center()))
    other = "ntap" if need == "ptap" else "ptap"
    around = [ring for ring in rings[need] if encloses(ring, device)]
    if need == "ntap":
        # A PMOS's ring must tap the NWell that the gate sits in
        well = nwell.interacting(device)
        around = [ring for ring in around if not well.interacting(pya.Region(ring)).is_empty()]
    isolated = buried.interacting(device)
    if need == "ptap" and not isolated.is_empty():
        # Over nBuLay the PWell is isolated, and only a ring on the same nBuLay taps it
        around = [ring for ring in around if not isolated.interacting(pya.Region(ring)).is_empty()]
    straddles = not (device & straddling).is_empty()
    if around and not straddles:
        print("ok   %s: inside closed %s ring %s" % (label, need, box_text(around[0].bbox())))
        continue
    failures += 1
    broken = open_loop(loops[need], device)
    wrong = [ring for ring in rings[other] if encloses(ring, device)]
    if straddles:
        print("FAIL %s: the gate straddles the NWell edge, part PMOS and part NMOS" % label)
    elif not (device & taps[need]).is_empty():
        print("FAIL %s: lies across the tap diffusion of a %s ring" % (label, need))
    elif need == "ptap" and not isolated.is_empty() and any(encloses(ring, device) for ring in rings[need]):
        print("FAIL %s: lies over nBuLay in an isolated PWell, and no closed ptap ring on that nBuLay encloses it"
              % label)
    elif broken is not None:
        # Only the shapes that touch the broken loop count, not a device's own diffusion ring inside it
        touching = pya.Region(broken)
        open_in = [name for name, layer in layers[need].items() if not closed_around(layer.interacting(touching), device)]
        where = break_of(broken, device)
        # The contacts layer is the loop itself, so it is always among the open layers
        print("FAIL %s: outside every closed %s ring; the %s ring around it is broken %s (open in %s)"
              % (label, need, need, where, ", ".join(open_in)))
    elif wrong:
        print("FAIL %s: wrong kind of ring, it lies in a closed %s ring and needs a closed %s ring"
              % (label, other, need))
    elif need == "ntap" and any(encloses(ring, device) for ring in rings[need]):
        print("FAIL %s: its closed ntap ring does not tap the NWell of the gate" % label)
    else:
        print("FAIL %s: outside every closed ring" % label)

# COUNTS
problems = []
if not devices:
    problems.append("no devices: the layout holds no npn13G2 emitter and no MOS gate")
if not rings["ptap"] and not rings["ntap"]:
    problems.append("no closed rings: no tap diffusion, Metal1 and contact row close a loop")
for kind in KINDS:
    if found[kind] != expected[kind]:
        problems.append("device count differs from the expected list: %s %d found, %d expected"
                        % (kind, found[kind], expected[kind]))
for problem in problems:
    print("FAIL %s" % problem)

verdict = "FAIL" if failures or problems else "PASS"
print("ring_presence %s: %s, %d devices (%s), %d closed rings (ptap %d, ntap %d), %d outside a closed ring of their kind"
      % (top.name, verdict, len(devices), ", ".join("%s %d" % (kind, found[kind]) for kind in KINDS if found[kind]) or "none",
         len(rings["ptap"]) + len(rings["ntap"]), len(rings["ptap"]), len(rings["ntap"]), failures))
sys.stdout.flush()
if verdict != "PASS":
    os._exit(1)
