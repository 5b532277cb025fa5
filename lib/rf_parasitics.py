# Series resistance and inductance of via stacks and straight metal runs, measured on the drawn shapes of a GDS,
# for the RF study to add by hand to its netlist copy. Run as:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -r lib/rf_parasitics.py -rd gds=FILE.gds -rd spec=FILE.rf -rd out=FILE.txt [-rd corner=typical]
#     [-rd lef=FILE.lef] [-rd rules=FILE.tech]
# The spec holds one measurement a line, coordinates in um, '#' starting a comment:
#   stack NAME NET X Y FROM TO
#   strip NAME NET LAYER X1 Y1 X2 Y2
# with metals named metal1..metal5, topmetal1 and topmetal2. Heights and thicknesses come from the kit's
# technology LEF, $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef. Sheet and cut resistances
# come from the kit's Magic extraction rules, $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech, at
# the corner given: typical (the default), high or low. The LEF's own resistances are the high corner's.
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit_rules  # noqa: E402

import pya

SCRIPT = "lib/rf_parasitics.py"
# spec name, LEF name, GDS layer and datatype; net labels sit on datatype 25 of each metal
METALS = [
    ("metal1", "Metal1", 8, 0),
    ("metal2", "Metal2", 10, 0),
    ("metal3", "Metal3", 30, 0),
    ("metal4", "Metal4", 50, 0),
    ("metal5", "Metal5", 67, 0),
    ("topmetal1", "TopMetal1", 126, 0),
    ("topmetal2", "TopMetal2", 134, 0),
]
# VIAS[i] joins METALS[i] to METALS[i + 1]
VIAS = [
    ("via1", "Via1", 19, 0),
    ("via2", "Via2", 29, 0),
    ("via3", "Via3", 49, 0),
    ("via4", "Via4", 66, 0),
    ("topvia1", "TopVia1", 125, 0),
    ("topvia2", "TopVia2", 133, 0),
]
LABEL_DATATYPE = 25
# Magic's names for the same layers in its extraction rules, and its variants for each corner
RULE_METALS = ["(allm1)/metal1", "(allm2)/metal2", "(allm3)/metal3", "(allm4)/metal4", "(allm5)/metal5",
               "(allm6)/metal6", "(allm7)/metal7"]
RULE_VIAS = ["via1", "via2", "via3", "via4", "via5", "via6"]
METAL_INDEX = dict((metal[0], index) for index, metal in enumerate(METALS))
NUMBER = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")
NAME = re.compile(r"^[^\s#]+$")


# KLayout exits 0 after sys.exit with a message, so failures leave through os._exit.
def fail(message):
    sys.stdout.flush()
    sys.stderr.write("".join("rf_parasitics.py: %s\n" % line for line in message.split("\n")))
    sys.stderr.flush()
    os._exit(1)


class LineError(Exception):
    pass


# KIT FIGURES
def read_lef(path):
    """Height and thickness of each metal"""
    if not path:
        fail("PDK_ROOT is not set and no LEF was given with -rd lef=FILE")
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        fail("cannot read the kit's technology LEF %s: %s" % (path, error))
    text = re.sub(r"#[^\n]*", "", text)
    blocks = {}
    for match in re.finditer(r"^[ \t]*LAYER[ \t]+(\S+)[ \t]*$(.*?)^[ \t]*END[ \t]+\1[ \t]*$", text, re.M | re.S):
        if match.group(1) in blocks:
            fail("LEF %s defines layer %s twice" % (path, match.group(1)))
        blocks[match.group(1)] = [statement.split() for statement in match.group(2).split(";")]

    def figure(layer, kind, keywords):
        if layer not in blocks:
            fail("LEF %s has no layer %s" % (path, layer))
        statements = blocks[layer]
        if ["TYPE", kind] not in statements:
            fail("LEF %s: layer %s is not of TYPE %s" % (path, layer, kind))
        found = [statement[len(keywords):] for statement in statements if statement[:len(keywords)] == keywords]
        what = " ".join(keywords)
        if len(found) != 1:
            fail("LEF %s: layer %s gives %s %d times, expected once" % (path, layer, what, len(found)))
        if len(found[0]) != 1 or not NUMBER.match(found[0][0]) or float(found[0][0]) <= 0:
            fail("LEF %s: %s of layer %s is not a positive number: %r" % (path, what, layer, " ".join(found[0])))
        return float(found[0][0])

    kit = {}
    for name, lef_name, _, _ in METALS:
        kit[name] = {
            "height": figure(lef_name, "ROUTING", ["HEIGHT"]),
            "thickness": figure(lef_name, "ROUTING", ["THICKNESS"]),
        }
    return kit


def read_rules(path, corner, kit):
    """Adds the sheet resistance of each metal and the resistance of one cut of each via at the corner"""
    try:
        sheets, cuts = kit_rules.read_extraction_rules(path, corner, RULE_METALS, RULE_VIAS)
    except kit_rules.RulesError as error:
        fail(str(error))
    for (name, _, _, _), sheet in zip(METALS, sheets):
        kit[name]["sheet"] = sheet
    for (name, _, _, _), cut in zip(VIAS, cuts):
        kit[name] = {"cut": cut}
    return kit


# Partial self-inductance of a straight bar of rectangular section with the current spread evenly over it,
# after Grover (Inductance Calculations, 1946) as Ruehli gives it for IC wiring (IBM J. Res. Develop. 16, 1972):
#   L = (mu0 l / 2 pi) [ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l],  mu0 / 2 pi = 0.2 pH/um.
# It is derived for l well above w + t. Against the exact integral for the same bar, evaluated numerically for
# sections from 1:2 to 40:1, it stays within 2 % from l = 2 (w + t), within 4.5 % from l = w + t and within 6.5 %
# down to l = 0.4 (w + t). Below that it lies above the exact value and climbs fast: +14 to +23 % at a quarter,
# four times the exact value at a tenth. The script still applies it there, so that a spec's short straps keep
# their R, and marks the row short below w + t and very_short below 0.4 (w + t).
def bar_inductance_ph(length, width, thickness):
    across = width + thickness
    return 0.2 * length * (math.log(2.0 * length / across) + 0.5 + 0.2235 * across / length)


def shortness(length, width, thickness):
    if length < 0.4 * (width + thickness):
        return " very_short"
    if length < width + thickness:
        return " short"
    return ""


# LAYOUT AND NETS
def read_layout(path):
    if not path or not os.path.isfile(path):
        fail("no GDS file at %r (give it with -rd gds=FILE)" % path)
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail("%s is not readable as a layout: %s" % (path, error))
    tops = layout.top_cells()
    if len(tops) != 1:
        fail("%s has %d top cells, expected one%s" % (path, len(tops), "".join(" " + cell.name for cell in tops[:5])))
    top = tops[0]
    # the kit's subcells carry metal and vias of their own
    top.flatten(-1, True)
    return layout, top


def region(layout, top, layer, datatype):
    return pya.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()


def shapes_at(shapes, point):
    """The polygons of a merged region that hold point, edges included"""
    probe = pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return [polygon for polygon in shapes.interacting(probe).each() if polygon.inside(point)]


class Nets:
    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))
        self.metal_layers = [self.l2n.make_layer(layout.layer(metal[2], metal[3]), metal[0]) for metal in METALS]
        via_layers = [self.l2n.make_layer(layout.layer(via[2], via[3]), via[0]) for via in VIAS]
        for layer in self.metal_layers + via_layers:
            self.l2n.connect(layer)
        for index, via in enumerate(via_layers):
            self.l2n.connect(self.metal_layers[index], via)
            self.l2n.connect(via, self.metal_layers[index + 1])
        self.l2n.extract_netlist()
        self.metals = [region(layout, top, metal[2], metal[3]) for metal in METALS]
        self.vias = [region(layout, top, via[2], via[3]) for via in VIAS]
        self.by_name = {}
        self.shapes_cache = {}
        self.read_labels(layout, top)

    def where(self, point):
        return "(%.3f, %.3f)" % (point.x * self.dbu, point.y * self.dbu)

    def net_at(self, index, point):
        if not shapes_at(self.metals[index], point):
            return None
        return self.l2n.probe_net(self.metal_layers[index], point)

    def read_labels(self, layout, top):
        names = {}
        for index, metal in enumerate(METALS):
            layer = layout.find_layer(metal[2], LABEL_DATATYPE)
            if layer is None:
                continue
            for shape in top.shapes(layer).each():
                if not shape.is_text():
                    continue
                text = shape.text
                point = pya.Point(text.trans.disp.x, text.trans.disp.y)
                label = "label %r on %s/%d at %s" % (text.string, metal[2], LABEL_DATATYPE, self.where(point))
                net = self.net_at(index, point)
                if net is None:
                    fail("%s names no %s shape" % (label, metal[0]))
                if net.cluster_id in names and names[net.cluster_id][0] != text.string:
                    fail("%s and %s name one net" % (names[net.cluster_id][1], label))
                if net.cluster_id not in names:
                    names[net.cluster_id] = (text.string, label)
                    # One name may label several nets here, joined in Magic's view through layers below Metal1.
                    self.by_name.setdefault(text.string, []).append(net)

    def shapes(self, name, index):
        """The merged shapes of the nets labelled name on METALS[index]"""
        if name not in self.by_name:
            raise LineError("no label names net %s" % name)
        key = (name, index)
        if key not in self.shapes_cache:
            shapes = pya.Region()
            for net in self.by_name[name]:
                shapes += self.l2n.shapes_of_net(net, self.metal_layers[index], True)
            self.shapes_cache[key] = shapes.merged()
        return self.shapes_cache[key]

    def shape_at(self, name, index, point, what):
        holding = shapes_at(self.shapes(name, index), point)
        if not holding:
            other = self.net_at(index, point)
            lies = "on no %s shape" % METALS[index][0]
            if other is not None:
                lies = "on a %s shape of another net" % METALS[index][0]
            raise LineError("%s %s lies outside every %s shape of net %s, %s"
                            % (what, self.where(point), METALS[index][0], name, lies))
        return holding[0]


# MEASUREMENTS
def least_width(polygon, left, right, level):
    """Least extent of polygon across the horizontal run at level from left to right, in dbu"""
    slanted = [(edge.p1, edge.p2) for edge in polygon.each_edge() if edge.p1.x != edge.p2.x]
    stops = sorted({left, right} | {corner.x for edge in slanted for corner in edge if left < corner.x < right})
    least = None
    for start, end in zip(stops, stops[1:]):
        # No vertex lies between start and end, so the edges crossing the middle cross the whole span in order.
        middle = (start + end) / 2.0
        crossings = []
        for head, tail in slanted:
            if min(head.x, tail.x) < middle < max(head.x, tail.x):
                slope = float(tail.y - head.y) / (tail.x - head.x)
                crossings.append([head.y + slope * (x - head.x) for x in (middle, start, end)])
        crossings.sort()
        spans = [(low, high) for low, high in zip(crossings[0::2], crossings[1::2]) if low[0] <= level <= high[0]]
        if not spans:
            raise LineError("the run leaves its shape at x = %s dbu" % middle)
        below, above = spans[0]
        width = min(upper - lower for lower, upper in zip(below, above))
        least = width if least is None else min(least, width)
    return least


def measure_strip(nets, kit, net, layer, first, second):
    if layer not in METAL_INDEX:
        raise LineError("unknown layer %s" % layer)
    index = METAL_INDEX[layer]
    if first == second:
        raise LineError("zero length: both ends at %s" % nets.where(first))
    if first.x != second.x and first.y != second.y:
        raise LineError("the strip from %s to %s is not axis-parallel" % (nets.where(first), nets.where(second)))
    polygon = nets.shape_at(net, index, first, "X1 Y1")
    if not polygon.inside(second):
        raise LineError("the strip leaves its shape: X2 Y2 %s lies outside the %s shape of net %s that holds X1 Y1"
                        % (nets.where(second), layer, net))
    outside = pya.Edges(pya.Edge(first, second)) - pya.Region(polygon)
    if not outside.is_empty():
        edge = next(outside.each())
        raise LineError("the strip leaves its shape from %s to %s" % (nets.where(edge.p1), nets.where(edge.p2)))
    if first.x == second.x:
        polygon = polygon.transformed(pya.Trans.M45)
        first, second = pya.Point(first.y, first.x), pya.Point(second.y, second.x)
    length = abs(second.x - first.x) * nets.dbu
    width = least_width(polygon, min(first.x, second.x), max(first.x, second.x), first.y) * nets.dbu
    figures = kit[layer]
    resistance = figures["sheet"] * length / width
    inductance = bar_inductance_ph(length, width, figures["thickness"])
    notes = "strip %s length_um=%.3f width_um=%.3f" % (layer, length, width)
    return resistance, inductance, notes + shortness(length, width, figures["thickness"])


def measure_stack(nets, kit, net, point, lower, upper):
    for layer in (lower, upper):
        if layer not in METAL_INDEX:
            raise LineError("unknown layer %s" % layer)
    low, high = METAL_INDEX[lower], METAL_INDEX[upper]
    length = kit[upper]["height"] - kit[lower]["height"] - kit[lower]["thickness"]
    if high <= low or length <= 0:
        raise LineError("zero or negative length: %s is not below %s (%.3f um from the top of %s to the bottom of %s)"
                        % (lower, upper, length, lower, upper))
    shapes = [nets.shape_at(net, index, point, "X Y") for index in range(low, high + 1)]
    resistance = 0.0
    counts = []
    footprint = None
    for index in range(low, high):
        both = pya.Region(shapes[index - low]) & pya.Region(shapes[index - low + 1])
        cuts = nets.vias[index].inside(both)
        count = cuts.count()
        if count == 0:
            raise LineError("no %s cut lies inside both the %s and the %s shape of net %s at %s"
                            % (VIAS[index][0], METALS[index][0], METALS[index + 1][0], net, nets.where(point)))
        resistance += kit[VIAS[index][0]]["cut"] / count
        counts.append("%s=%d" % (VIAS[index][0], count))
        box = cuts.bbox()
        if footprint is None or box.area() < footprint.area():
            footprint = box
    width, thickness = footprint.width() * nets.dbu, footprint.height() * nets.dbu
    inductance = bar_inductance_ph(length, width, thickness)
    notes = "stack %s-%s length_um=%.3f footprint_um=%.3fx%.3f %s" % (
        lower, upper, length, width, thickness, " ".join(counts))
    return resistance, inductance, notes + shortness(length, width, thickness)


# SPEC
def read_spec(path):
    if not path or not os.path.isfile(path):
        fail("no spec file at %r (give it with -rd spec=FILE)" % path)
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        fail("cannot read spec %s: %s" % (path, error))


def spec_point(words, dbu):
    for word in words:
        if not NUMBER.match(word):
            raise LineError("%r is not a number" % word)
    return pya.Point(int(round(float(words[0]) / dbu)), int(round(float(words[1]) / dbu)))


def measure(nets, kit, words):
    if words[0] == "stack" and len(words) == 7:
        return measure_stack(nets, kit, words[2], spec_point(words[3:5], nets.dbu), words[5].lower(), words[6].lower())
    if words[0] == "strip" and len(words) == 8:
        return measure_strip(nets, kit, words[2], words[3].lower(), spec_point(words[4:6], nets.dbu),
                             spec_point(words[6:8], nets.dbu))
    raise LineError("unparsed line, expected 'stack NAME NET X Y FROM TO' or 'strip NAME NET LAYER X1 Y1 X2 Y2'")


# MAIN
gds, spec, out = globals().get("gds"), globals().get("spec"), globals().get("out")
if not out:
    fail("give the output file with -rd out=FILE")
lef = globals().get("lef")
if not lef and os.environ.get("PDK_ROOT"):
    lef = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
kit = read_lef(lef)
rules = globals().get("rules")
if not rules and os.environ.get("PDK_ROOT"):
    rules = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2-extract.tech")
if not rules:
    fail("PDK_ROOT is not set and no extraction rules were given with -rd rules=FILE")
corner = globals().get("corner") or "typical"
kit = read_rules(rules, corner, kit)
layout, top = read_layout(gds)
lines = read_spec(spec)
nets = Nets(layout, top)

rows = []
errors = []
names = set()
for number, line in enumerate(lines, 1):
    words = line.split("#", 1)[0].split()
    if not words:
        continue
    try:
        if len(words) < 2 or not NAME.match(words[1]):
            raise LineError("unparsed line, no measurement name")
        if words[1] in names:
            raise LineError("name %s given twice" % words[1])
        names.add(words[1])
        resistance, inductance, notes = measure(nets, kit, words)
        rows.append("%s %#.4g %#.4g %s" % (words[1], resistance, inductance, notes))
    except LineError as error:
        errors.append("%s line %d (%s): %s" % (spec, number, line.strip(), error))
if errors:
    fail("\n".join(errors))
if not rows:
    fail("spec %s holds no measurement" % spec)

header = [
    "# written by %s from GDS %s and spec %s, %s resistances" % (SCRIPT, gds, spec, corner),
    "# NAME R_OHM L_PH, then fields a reader may ignore: a strip's layer, length and least width; a stack's metals,",
    "# the bar's length from the top of the lower metal to the bottom of the upper one, the smallest footprint of",
    "# its cuts and the cut count of each via level. 'short' marks a bar shorter than its width + thickness, where",
    "# L is less sure, and 'very_short' one shorter than 0.4 of that, where the bar rule overestimates L, up to four",
    "# times at a tenth",
]
try:
    with open(out, "w") as handle:
        handle.write("\n".join(header + rows) + "\n")
except OSError as error:
    fail("cannot write %s: %s" % (out, error))
