# Draws one input of the ring-presence check's tests straight in GDS layers, in a top cell named after the case.
# Run as: klayout -zz -r tests/cases/ring_synthetic.py -rd case=NAME -rd out=FILE.gds [-rd gap=UM]
import os
import sys

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD.block": (7, 21), "Metal1": (8, 0), "pSD": (14, 0),
    "NWell": (31, 0), "nBuLay": (32, 0), "EmWind": (33, 0), "ThickGateOx": (44, 0), "PWell.block": (46, 21),
}

case = globals().get("case")
out = globals().get("out")
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(case or "none")


def fail(message):
    sys.stderr.write("ring_synthetic.py: %s\n" % message)
    os._exit(1)


def n(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return pya.Box(n(x1), n(y1), n(x2), n(y2))


def shapes(name, cell=None):
    return (cell or top).shapes(layout.layer(*LAYERS[name]))


def rect(name, x1, y1, x2, y2, cell=None):
    shapes(name, cell).insert(box(x1, y1, x2, y2))


def frame(name, x1, y1, x2, y2, width, cell=None):
    shapes(name, cell).insert(pya.Region(box(x1, y1, x2, y2)) - pya.Region(box(x1 + width, y1 + width, x2 - width, y2 - width)))


def contacts_along(x1, y1, x2, y2, inset, skip=(), pitch=0.34, cut=0.16):
    """Contacts round the middle of a frame, leaving out any that meets a box in skip"""
    low_x, low_y, high_x, high_y = x1 + inset, y1 + inset, x2 - inset - cut, y2 - inset - cut
    steps = lambda a, b: [round(a + i * pitch, 4) for i in range(int((b - a) / pitch + 1e-6) + 1)] + [round(b, 4)]
    spots = set()
    for x in steps(low_x, high_x):
        spots.update({(x, low_y), (x, high_y)})
    for y in steps(low_y, high_y):
        spots.update({(low_x, y), (high_x, y)})
    for x, y in sorted(spots):
        if not any(not (x + cut <= s[0] or x >= s[2] or y + cut <= s[1] or y >= s[3]) for s in skip):
            rect("Cont", x, y, x + cut, y + cut)


def ring(kind, x1, y1, x2, y2, width=1.0, metal=(0.3, 0.3), skip=(), well="fill", contacts=True):
    """A tap ring with Metal1 from metal[0] inside its outer edge to metal[1] inside its inner edge"""
    frame("Activ", x1, y1, x2, y2, width)
    if kind == "ptap":
        frame("pSD", x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3, width + 0.6)
    elif well == "fill":
        rect("NWell", x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)
    else:
        frame("NWell", x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3, width + 0.6)
    outer, inner = metal
    shapes("Metal1").insert(pya.Region(box(x1 + outer, y1 + outer, x2 - outer, y2 - outer))
                            - pya.Region(box(x1 + width - inner, y1 + width - inner, x2 - width + inner, y2 - width + inner)))
    if contacts:
        contacts_along(x1, y1, x2, y2, (width - 0.16) / 2.0, skip)


def nmos(x, y, hv=True, cell=None):
    rect("Activ", x, y, x + 2.0, y + 1.0, cell)
    rect("GatPoly", x + 0.75, y - 0.3, x + 1.25, y + 1.3, cell)
    if hv:
        rect("ThickGateOx", x - 0.3, y - 0.6, x + 2.3, y + 1.6, cell)


def pmos(x, y):
    nmos(x, y)
    rect("pSD", x - 0.2, y - 0.2, x + 2.2, y + 1.2)


def emitter(x, y):
    rect("EmWind", x - 0.035, y - 0.45, x + 0.035, y + 0.45)


def tap_strip(x1, y1, x2, y2, kind="ptap"):
    """A contacted tap strip beside a ring, its contacts 0.07 um inside its edge nearest the ring"""
    rect("Activ", x1, y1, x2, y2)
    rect("Metal1", x1, y1, x2, y2)
    if kind == "ptap":
        rect("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    if x2 - x1 > y2 - y1:
        y = y2 - 0.23 if y2 <= 0 else y1 + 0.07
        for i in range(int((x2 - x1 - 0.3) / 0.34) + 1):
            rect("Cont", x1 + 0.07 + i * 0.34, y, x1 + 0.23 + i * 0.34, y + 0.16)
    else:
        x = x2 - 0.23 if x2 <= 0 else x1 + 0.07
        for i in range(int((y2 - y1 - 0.3) / 0.34) + 1):
            rect("Cont", x, y1 + 0.07 + i * 0.34, x + 0.16, y1 + 0.23 + i * 0.34)


# CLEAN RINGS
def c_ptap_nmos_lv():
    ring("ptap", 0, 0, 10, 10)
    nmos(4, 4.5, hv=False)


def c_ntap_pmos():
    ring("ntap", 0, 0, 10, 10)
    pmos(4, 4.5)


def c_hierarchy():
    # ring sides and contacts in subcells at four rotations, a 2 x 2 array of mirrored NMOS
    side = layout.create_cell("side")
    rect("Activ", 0, 0, 10, 1, side)
    rect("pSD", -0.3, -0.3, 10.3, 1.3, side)
    rect("Metal1", 0, 0.3, 10, 0.7, side)
    dots = layout.create_cell("dots")
    for i in range(29):
        rect("Cont", 0.1 + i * 0.34, 0.42, 0.26 + i * 0.34, 0.58, dots)
    side.insert(pya.CellInstArray(dots.cell_index(), pya.Trans()))
    for rotation, x, y in ((0, 0, 0), (1, 10, 0), (2, 10, 10), (3, 0, 10)):
        top.insert(pya.CellInstArray(side.cell_index(), pya.Trans(rotation, False, n(x), n(y))))
    unit = layout.create_cell("unit")
    nmos(0, 0, cell=unit)
    top.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(pya.Trans.M45, n(3), n(3)), pya.Vector(n(3), 0),
                                 pya.Vector(0, n(3)), 2, 2))


# CONTACT ROWS
def c_contact_gap():
    # one gap of GAP um between two contacts in the middle of the bottom side
    try:
        gap = float(globals().get("gap"))
    except (TypeError, ValueError):
        fail("give the gap in um with -rd gap=NUMBER")
    ring("ptap", 0, 0, 20, 20, skip=[(4.0, -1, 16.0, 1)])
    for x in (3.82, 3.82 + 0.16 + gap):
        rect("Cont", x, 0.42, x + 0.16, 0.58)
    x = 3.82 + 0.32 + gap + 0.18
    while x + 0.16 <= 16.2:
        rect("Cont", x, 0.42, x + 0.16, 0.58)
        x += 0.34
    emitter(10, 10)


def c_no_contacts_four_strips():
    # no contact on the ring, a contacted ptap strip 0.21 um outside each side
    ring("ptap", 0, 0, 10, 10, metal=(0.0, 0.0), contacts=False)
    for x1, y1, x2, y2 in ((0, -1.21, 10, -0.21), (0, 10.21, 10, 11.21), (-1.21, 0, -0.21, 10), (10.21, 0, 11.21, 10)):
        tap_strip(x1, y1, x2, y2)
    emitter(5, 5)


def c_neighbour_bodytap_inside():
    # the bottom side without contacts, an NMOS body tap 0.21 um inside it
    ring("ptap", 0, 0, 10, 10, metal=(0.0, 0.0), skip=[(0.5, -1, 9.5, 1)])
    tap_strip(1.21, 1.21, 8.79, 2.0)
    nmos(4, 4.5)


def c_ntap_neighbour_inside():
    # the left side without contacts, a PMOS body tap 0.21 um inside it
    ring("ntap", 0, 0, 12, 12, metal=(0.0, 0.0), skip=[(-1, 0.5, 1, 11.5)])
    tap_strip(1.21, 1.21, 2.0, 10.79, kind="ntap")
    pmos(5, 5.5)


def c_corner_gap():
    # no contact within 1.41 um of a corner, Metal1 0.4 um wide as guard_ring draws it
    ring("ptap", 0, 0, 10, 10, skip=[(0, 0, 1.41, 1.41)])
    emitter(5, 5)


def c_corner_gap_full_metal():
    # the same with Metal1 over the whole ring: 0.86 um in x and in y, 1.9 um along the row
    ring("ptap", 0, 0, 10, 10, metal=(0.0, 0.0), skip=[(0, 0, 1.41, 1.41)])
    emitter(5, 5)


# TAP KINDS AND WELLS
def c_ntap_nsd_block():
    ring("ntap", 0, 0, 10, 10)
    rect("nSD.block", 3, -0.5, 7, 1.5)
    pmos(4, 4.5)


def c_ptap_pwell_block():
    ring("ptap", 0, 0, 10, 10)
    rect("PWell.block", 3, -0.5, 7, 1.5)
    emitter(5, 5)


def c_iso_pwell():
    # NMOS over nBuLay inside an NWell ring, the only ptap ring outside the isolation
    ring("ptap", 0, 0, 16, 16)
    frame("NWell", 2.5, 2.5, 13.5, 13.5, 2.0)
    rect("nBuLay", 2.5, 2.5, 13.5, 13.5)
    nmos(7, 7.5)


def c_gate_straddles_nwell():
    # NWell over all the ntap ring holds but a notch that takes half the gate
    ring("ntap", 0, 0, 12, 12, well="ring")
    shapes("NWell").insert(pya.Region(box(-0.3, -0.3, 12.3, 12.3)) - pya.Region(box(5.0, 3.0, 9.0, 9.0)))
    pmos(4, 5.5)


# DEVICES ON THE RING
def c_emitter_across_ring():
    ring("ptap", 0, 0, 10, 10)
    emitter(5, 9.2)


def c_poly_across_ring():
    ring("ptap", 0, 0, 10, 10, skip=[(4.69, -1, 5.31, 2)])
    rect("GatPoly", 4.8, -2, 5.2, 5)
    emitter(3, 5)


# WIDTHS LEFT TO DRC
def c_diffusion_neck():
    # the bottom side joined through a 5 nm neck of Activ
    ring("ptap", 0, 0, 10, 10)
    activ = pya.Region(shapes("Activ")) - pya.Region(box(4.5, -1, 5.5, 0.495)) - pya.Region(box(4.5, 0.5, 5.5, 2))
    shapes("Activ").clear()
    shapes("Activ").insert(activ)
    emitter(5, 5)


def c_sliver_overlap():
    # Metal1 over the diffusion along a 10 nm sliver only, contacts across its edge
    frame("Activ", 0, 0, 10, 10, 1.0)
    rect("pSD", -0.3, -0.3, 10.3, 10.3)
    frame("Metal1", 0.99, 0.99, 9.01, 9.01, 1.0)
    contacts_along(0.9, 0.9, 9.1, 9.1, 0.0)
    emitter(5, 5)


CASES = dict((name[2:], value) for name, value in list(globals().items()) if name.startswith("c_"))
if case not in CASES or not out:
    fail("give -rd case=NAME (%s) and -rd out=FILE.gds" % " ".join(sorted(CASES)))
CASES[case]()
layout.write(out)
