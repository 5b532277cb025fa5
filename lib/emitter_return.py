# Run as:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -r lib/emitter_return.py -rd gds=FILE.gds -rd units=8 -rd out=FILE.txt [-rd corner=high]
# or as $PYTHON_EXE lib/emitter_return.py gds=FILE.gds units=8 out=FILE.txt [corner=high].
# A unit's path starts on the Metal2 over its emitter window, where the kit's PCell has its E pin, and ends on the
# Metal1 over its resistor's head contacts, which the kit's rppd model keeps when postsim is 0. Sheet and cut
# resistances are those of the kit's Magic extraction rules, $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech,
# typical or high.
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit_rules  # noqa: E402

try:
    import klayout.db as pya
    import klayout.pex as pex
except ImportError:
    import pya
    pex = pya
import numpy

SCRIPT = "lib/emitter_return.py"
# name, GDS layer and Magic's rule name; labels sit on datatype 25 of each metal
METALS = [
    ("Metal1", 8, "(allm1)/metal1"),
    ("Metal2", 10, "(allm2)/metal2"),
    ("Metal3", 30, "(allm3)/metal3"),
    ("Metal4", 50, "(allm4)/metal4"),
    ("Metal5", 67, "(allm5)/metal5"),
    ("TopMetal1", 126, "(allm6)/metal6"),
    ("TopMetal2", 134, "(allm7)/metal7"),
]
# VIAS[i] joins METALS[i] to METALS[i + 1]; the cut is the kit's square (layout rules V1.a to TV2.a)
VIAS = [
    ("Via1", 19, "via1", 0.19),
    ("Via2", 29, "via2", 0.19),
    ("Via3", 49, "via3", 0.19),
    ("Via4", 66, "via4", 0.19),
    ("TopVia1", 125, "via5", 0.42),
    ("TopVia2", 133, "via6", 0.9),
]
EMWIND = (33, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
POLYRES = (128, 0)
LABEL_DATATYPE = 25
CORNERS = {"typical": "()", "high": "(hrhc)"}
METAL5 = 4
UNIT_CURRENT = 1e-3


# KLayout exits 0 after sys.exit with a message, so failures leave through os._exit.
def fail(message):
    sys.stdout.flush()
    sys.stderr.write("".join("emitter_return.py: %s\n" % line for line in message.split("\n")))
    sys.stderr.flush()
    os._exit(1)


def setting(name):
    if name in globals() and globals()[name] not in (None, ""):
        return globals()[name]
    for argument in sys.argv[1:]:
        if argument.startswith(name + "="):
            return argument[len(name) + 1:]
    return None


# KIT FIGURES
def read_rules(path, corner):
    """Sheet resistance of each metal and the resistance of one cut of each via, in ohm"""
    if corner not in CORNERS:
        fail("corner must be one of %s, got %r" % (", ".join(sorted(CORNERS)), corner))
    try:
        return kit_rules.read_extraction_rules(path, corner, [rule for _, _, rule in METALS],
                                               [via[2] for via in VIAS])
    except kit_rules.RulesError as error:
        fail(str(error))


# LAYOUT
def read_layout(path):
    if not path or not os.path.isfile(path):
        fail("no GDS file at %r (give it with gds=FILE)" % path)
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail("%s is not readable as a layout: %s" % (path, error))
    tops = layout.top_cells()
    if len(tops) != 1:
        fail("%s has %d top cells, expected one" % (path, len(tops)))
    top = tops[0]
    top.flatten(-1, True)
    return layout, top


def um(value, dbu):
    return "%.3f" % (value * dbu)


class Drawing:
    def __init__(self, layout, top):
        self.layout, self.top, self.dbu = layout, top, layout.dbu
        self.metals = [self.region(layer, 0) for _, layer, _ in METALS]
        self.vias = [self.region(layer, 0) for _, layer, _, _ in VIAS]
        self.check_cuts()
        self.l2n = self.connect(len(METALS))
        self.below_metal5 = self.connect(METAL5)
        self.labels = self.read_labels()

    def region(self, layer, datatype):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return pya.Region()
        return pya.Region(self.top.begin_shapes_rec(index)).merged()

    def where(self, point):
        return "(%s, %s)" % (um(point.x, self.dbu), um(point.y, self.dbu))

    def check_cuts(self):
        for (name, _, _, size), cuts in zip(VIAS, self.vias):
            side = int(round(size / self.dbu))
            for cut in cuts.each():
                box = cut.bbox()
                if not cut.is_box() or box.width() != side or box.height() != side:
                    fail("a %s cut at %s is %s x %s um, not the kit's %.2f um square"
                         % (name, self.where(box.center()), um(box.width(), self.dbu), um(box.height(), self.dbu), size))

    def connect(self, levels):
        """Nets of the metals below METALS[levels] and the vias between them"""
        l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(self.layout, self.top, []))
        metals = [l2n.make_layer(self.layout.layer(layer, 0), name) for name, layer, _ in METALS[:levels]]
        vias = [l2n.make_layer(self.layout.layer(layer, 0), name) for name, layer, _, _ in VIAS[:levels - 1]]
        for layer in metals + vias:
            l2n.connect(layer)
        for index, via in enumerate(vias):
            l2n.connect(metals[index], via)
            l2n.connect(via, metals[index + 1])
        l2n.extract_netlist()
        l2n.metal_layers = metals
        l2n.via_layers = vias
        return l2n

    def probe(self, l2n, index, point):
        """The net of l2n on METALS[index] at point, or None where no shape lies"""
        probe = pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        if not [shape for shape in self.metals[index].interacting(probe).each() if shape.inside(point)]:
            return None
        return l2n.probe_net(l2n.metal_layers[index], point)

    def read_labels(self):
        """Net cluster of each label text, from every metal's label datatype"""
        labels = {}
        for index, (name, layer, _) in enumerate(METALS):
            found = self.layout.find_layer(layer, LABEL_DATATYPE)
            if found is None:
                continue
            for shape in self.top.shapes(found).each():
                if not shape.is_text():
                    continue
                point = pya.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)
                net = self.probe(self.l2n, index, point)
                if net is None:
                    fail("label %r on %s at %s names no %s shape" % (shape.text.string, name, self.where(point), name))
                labels.setdefault(shape.text.string, set()).add(net.cluster_id)
        return labels

    def net_of(self, name):
        if name not in self.labels:
            fail("no label names net %s" % name)
        if len(self.labels[name]) != 1:
            fail("label %s names %d nets" % (name, len(self.labels[name])))
        return next(iter(self.labels[name]))

    def shapes(self, l2n, cluster, kinds, index):
        layers = l2n.metal_layers if kinds == "metal" else l2n.via_layers
        net = l2n.netlist().top_circuit().net_by_cluster_id(cluster)
        return l2n.shapes_of_net(net, layers[index], True).merged()


# DEVICES
class Head:
    """One end of an rppd segment: its contacts, the Metal1 over them and that Metal1's net"""

    def __init__(self, drawing, contacts):
        self.contacts = contacts
        self.box = contacts.bbox()
        centre = self.box.center()
        self.net = drawing.probe(drawing.l2n, 0, centre)
        self.return_net = drawing.probe(drawing.below_metal5, 0, centre)
        self.cluster = self.net.cluster_id if self.net is not None else None
        self.port = pya.Polygon(self.box)


def find_units(drawing):
    windows = pya.Region(drawing.top.begin_shapes_rec(drawing.layout.layer(*EMWIND))).merged()
    units = {}
    for window in windows.each():
        centre = window.bbox().center()
        net = drawing.probe(drawing.l2n, 1, centre)
        if net is None:
            fail("the emitter window at %s has no Metal2 above it" % drawing.where(centre))
        names = [name for name, clusters in drawing.labels.items() if net.cluster_id in clusters]
        unit_names = [name for name in names if re.match(r"^E(R|\d+)$", name)]
        if len(unit_names) != 1:
            fail("the emitter net of the window at %s is labelled %s, expected one of ER, E0, E1 and so on"
                 % (drawing.where(centre), " ".join(sorted(names)) or "nothing"))
        name = "Q" + unit_names[0][1:]
        if name in units:
            fail("two emitter windows on net %s, at %s and %s"
                 % (unit_names[0], drawing.where(units[name]["window"].bbox().center()), drawing.where(centre)))
        units[name] = {"window": window, "net": net.cluster_id}
    return units


def find_segments(drawing):
    """rppd segments as pairs of heads, each the contacts on a GatPoly end beside a PolyRes body"""
    bodies = drawing.region(*POLYRES)
    poly = drawing.region(*GATPOLY)
    contacts = drawing.region(*CONT)
    segments = []
    for body in bodies.each():
        around = pya.Region(body).sized(1)
        ends = [end for end in poly.interacting(around).each() if (pya.Region(end) & pya.Region(body)).is_empty()]
        if len(ends) != 2:
            continue
        heads = []
        for end in ends:
            cuts = contacts.inside(pya.Region(end))
            if cuts.is_empty():
                break
            heads.append(Head(drawing, cuts))
        if len(heads) == 2:
            segments.append({"body": body, "heads": heads})
    return segments


# NETWORK
class Group:
    """One piece of the return: its shapes, named ports and the solved network"""

    def __init__(self, name):
        self.name = name
        self.geometry = {}
        self.ports = []

    def add(self, layer, region):
        self.geometry[layer] = self.geometry.get(layer, pya.Region()) + region

    def port(self, name, layer, polygon):
        self.ports.append((name, layer, polygon))


def extract(group, sheets, cuts, dbu):
    tech = pex.RExtractorTech()
    for index, sheet in enumerate(sheets):
        conductor = pex.RExtractorTechConductor()
        conductor.layer = index
        conductor.resistance = sheet
        # Tesselation gave negative elements and a 1.3 mohm path along EM's 12 um Metal1 pad on these shapes
        conductor.algorithm = pex.RExtractorTechConductor.SquareCounting
        tech.add_conductor(conductor)
    for index, ((_, _, _, size), cut) in enumerate(zip(VIAS, cuts)):
        via = pex.RExtractorTechVia()
        via.bottom_conductor = index
        via.cut_layer = len(METALS) + index
        via.top_conductor = index + 1
        via.resistance = cut * size * size
        via.merge_distance = 0.0
        tech.add_via(via)
    polygon_ports = {}
    names = {}
    for name, layer, polygon in group.ports:
        polygon_ports.setdefault(layer, []).append(polygon)
        names[(layer, len(polygon_ports[layer]) - 1)] = name
    geometry = dict((layer, region.merged()) for layer, region in group.geometry.items() if not region.is_empty())
    network = pex.RNetExtractor(dbu).extract(tech, geometry, {}, polygon_ports)
    nodes = {}
    elements = []
    for element in network.each_element():
        ends = []
        for node in (element.a(), element.b()):
            if node.object_id() not in nodes:
                if node.type() == pex.RNodeType.PolygonPort:
                    nodes[node.object_id()] = names[(node.layer(), node.port_index())]
                elif node.type() == pex.RNodeType.VertexPort:
                    fail("%s: a vertex port that was never given" % group.name)
                else:
                    nodes[node.object_id()] = "%s.%d" % (group.name, len(nodes))
            ends.append(nodes[node.object_id()])
        if ends[0] != ends[1]:
            elements.append((ends[0], ends[1], element.resistance()))
    missing = [name for name, _, _ in group.ports if name not in nodes.values()]
    if missing:
        fail("%s: no shape holds the port%s %s (an open path)" % (group.name, "s" * (len(missing) > 1), " ".join(missing)))
    group.elements = elements
    return elements


def solve(elements, injections, ground):
    """Node voltages with the given currents into nodes and ground held at 0 V; an open path fails"""
    names = sorted(set(name for a, b, _ in elements for name in (a, b)))
    index = dict((name, number) for number, name in enumerate(names))
    if ground not in index:
        fail("the network has no node %s" % ground)
    # nodes joined to ground, by a walk over the elements
    joined = {ground}
    neighbours = {}
    for a, b, _ in elements:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    stack = [ground]
    while stack:
        for other in neighbours[stack.pop()]:
            if other not in joined:
                joined.add(other)
                stack.append(other)
    for name in injections:
        if name not in joined:
            fail("no path from %s to %s (an open path)" % (name, ground))
    size = len(names)
    matrix = [[0.0] * size for _ in range(size)]
    for a, b, resistance in elements:
        conductance = 1.0 / resistance
        i, j = index[a], index[b]
        matrix[i][i] += conductance
        matrix[j][j] += conductance
        matrix[i][j] -= conductance
        matrix[j][i] -= conductance
    keep = [index[name] for name in names if name in joined and name != ground]
    currents = [injections.get(names[i], 0.0) for i in keep]
    try:
        voltages = numpy.linalg.solve(numpy.array([[matrix[i][j] for j in keep] for i in keep]), numpy.array(currents))
    except numpy.linalg.LinAlgError:
        fail("a singular network")
    result = dict((names[i], voltage) for i, voltage in zip(keep, voltages))
    result[ground] = 0.0
    return result


def resistance_between(elements, first, second):
    """Two-terminal resistance, with every node named in first joined and every node in second grounded"""
    joined = [(a if a not in second else "ground", b if b not in second else "ground", r) for a, b, r in elements]
    joined = [(a if a not in first else "source", b if b not in first else "source", r) for a, b, r in joined]
    joined = [(a, b, r) for a, b, r in joined if a != b]
    return solve(joined, {"source": 1.0}, "ground")["source"]


# MAIN
gds = setting("gds")
out = setting("out")
units_expected = setting("units")
corner = setting("corner") or "typical"
rules = setting("rules")
if not rules and os.environ.get("PDK_ROOT"):
    rules = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2-extract.tech")
if not rules:
    fail("PDK_ROOT is not set and no extraction rules were given with rules=FILE")
if not out:
    fail("give the output file with out=FILE")
if units_expected is None or not re.match(r"^[1-9]\d*$", units_expected):
    fail("give the number of output units the caller expects with units=N, got %r" % units_expected)
units_expected = int(units_expected)
sheets, cut_values = read_rules(rules, corner)
layout, top = read_layout(gds)
drawing = Drawing(layout, top)
dbu = drawing.dbu

# UNITS AND THEIR RESISTORS
units = find_units(drawing)
outputs = ["Q%d" % k for k in range(units_expected)]
if "QR" not in units:
    fail("no emitter window on net ER, the reference QR")
found_outputs = sorted(name for name in units if name != "QR")
if found_outputs != sorted(outputs):
    fail("%d output units (%s) in the layout, the caller expects %d (Q0 to Q%d)"
         % (len(found_outputs), " ".join(sorted(found_outputs, key=lambda n: int(n[1:]))), units_expected,
            units_expected - 1))
em_net = drawing.net_of("EM")
ground_net = drawing.net_of("GND")
segments = find_segments(drawing)

groups = []
far_heads = []
for name in outputs + ["QR"]:
    unit = units[name]
    on_emitter = [(segment, head) for segment in segments for head in segment["heads"]
                  if head.cluster == unit["net"]]
    if name != "QR" and len(on_emitter) != 1:
        fail("%s: %d rppd heads on its emitter net, expected one" % (name, len(on_emitter)))
    if name == "QR" and len(on_emitter) != 2:
        fail("QR: %d rppd heads on its emitter net ER, expected the two of its first pair" % len(on_emitter))
    group = Group(name)
    for index in range(len(METALS)):
        group.add(index, drawing.shapes(drawing.l2n, unit["net"], "metal", index))
    for index in range(len(VIAS)):
        group.add(len(METALS) + index, drawing.shapes(drawing.l2n, unit["net"], "via", index))
    group.port(name + ".emitter", 1, unit["window"])
    on_emitter.sort(key=lambda pair: pair[1].box.center().x)
    for letter, (segment, head) in zip("ab", on_emitter):
        head_name = name + ".head" if name != "QR" else "QR.%s.head" % letter
        group.port(head_name, 0, head.port)
        other = [h for h in segment["heads"] if h is not head][0]
        segment["name"] = name if name != "QR" else "QR." + letter
        segment["emitter_head"] = head
        segment["other"] = other
    groups.append(group)
    unit["segments"] = [segment for segment, _ in on_emitter]

# QR's middle: EM holds the other heads of the first pair and one head of each segment of the second
first_pair = units["QR"]["segments"]
for segment in first_pair:
    if segment["other"].cluster != em_net:
        fail("the other head of QR's resistor %s is not on net EM" % segment["name"])
second_pair = [segment for segment in segments if segment not in first_pair
               and any(head.cluster == em_net for head in segment["heads"])]
if len(second_pair) != 2:
    fail("%d rppd segments join EM to another net, expected QR's second pair of two" % len(second_pair))
middle = Group("EM")
for index in range(len(METALS)):
    middle.add(index, drawing.shapes(drawing.l2n, em_net, "metal", index))
for index in range(len(VIAS)):
    middle.add(len(METALS) + index, drawing.shapes(drawing.l2n, em_net, "via", index))
for segment in first_pair:
    middle.port(segment["name"] + ".middle", 0, segment["other"].port)
second_pair.sort(key=lambda segment: segment["heads"][0].box.center().x)
for letter, segment in zip("cd", second_pair):
    segment["name"] = "QR." + letter
    on_em = [head for head in segment["heads"] if head.cluster == em_net]
    if len(on_em) != 1:
        fail("QR's resistor %s has %d heads on EM" % (segment["name"], len(on_em)))
    segment["other"] = [head for head in segment["heads"] if head is not on_em[0]][0]
    middle.port(segment["name"] + ".middle", 0, on_em[0].port)
groups.append(middle)

# RETURN
# The far heads' metal below Metal5 must be one piece that meets Metal5 through Via4 at one place, the tap.
far = [(name, units[name]["segments"][0]["other"]) for name in outputs]
far += [(segment["name"], segment["other"]) for segment in second_pair]
returns = set()
for name, head in far:
    if head.cluster != ground_net or head.return_net is None:
        fail("the far head of %s's resistor is not on net GND" % name)
    returns.add(head.return_net.cluster_id)
if len(returns) != 1:
    fail("the far heads lie on %d pieces of ground metal below Metal5, expected one return" % len(returns))
return_net = returns.pop()
ground = Group("GND")
for index in range(METAL5):
    ground.add(index, drawing.shapes(drawing.below_metal5, return_net, "metal", index))
for index in range(METAL5 - 1):
    ground.add(len(METALS) + index, drawing.shapes(drawing.below_metal5, return_net, "via", index))
via4 = drawing.vias[METAL5 - 1].inside(ground.geometry[METAL5 - 1])
if via4.is_empty():
    fail("the return never meets Metal5: no Via4 cut lies on its Metal4")
tap_places = ground.geometry[METAL5 - 1].merged().interacting(via4)
if tap_places.count() != 1:
    fail("the return meets Metal5 at %d places, expected one star point" % tap_places.count())
tap_box = via4.bbox()
tap_metal = drawing.metals[METAL5] & pya.Region(tap_box)
if tap_metal.is_empty() or not (pya.Region(tap_box) - drawing.metals[METAL5]).is_empty():
    fail("the Via4 cuts of the star at %s are not all under Metal5" % drawing.where(tap_box.center()))
ground.add(len(METALS) + METAL5 - 1, via4)
ground.add(METAL5, pya.Region(tap_box))
ground.port("tap", METAL5, pya.Polygon(tap_box))
for name, head in far:
    ground.port(name + ".far", 0, head.port)
groups.append(ground)

for group in groups:
    extract(group, sheets, cut_values, dbu)

# FIGURES
# A unit's path: emitter to head (QR: to both heads of its first pair, joined). QR's middle: the first pair's
# heads to the second's. The return: every far head at 1 mA a unit (QR's two at 0.5 mA each) into the tap.
by_name = dict((group.name, group) for group in groups)
paths = {}
for name in outputs:
    paths[name] = resistance_between(by_name[name].elements, {name + ".emitter"}, {name + ".head"})
paths["QR"] = resistance_between(by_name["QR"].elements, {"QR.emitter"}, {"QR.a.head", "QR.b.head"})
em_path = resistance_between(middle.elements, {"QR.a.middle", "QR.b.middle"}, {"QR.c.middle", "QR.d.middle"})
currents = dict((name + ".far", UNIT_CURRENT) for name in outputs)
currents.update({"QR.c.far": UNIT_CURRENT / 2, "QR.d.far": UNIT_CURRENT / 2})
return_voltages = solve(ground.elements, currents, "tap")
own_return = {}
for name in outputs:
    own_return[name] = resistance_between(ground.elements, {name + ".far"}, {"tap"})
own_return["QR"] = resistance_between(ground.elements, {"QR.c.far", "QR.d.far"}, {"tap"})

rows = []
drops = {}
for name in outputs + ["QR"]:
    if name == "QR":
        return_drop = (return_voltages["QR.c.far"] + return_voltages["QR.d.far"]) / 2
        wiring = paths["QR"] + em_path
    else:
        return_drop = return_voltages[name + ".far"]
        wiring = paths[name]
    drops[name] = wiring * UNIT_CURRENT + return_drop
    rows.append("%-4s %8.4f %8.4f %8.4f %8.4f %8.4f" % (name, wiring, own_return[name], 1e3 * wiring * UNIT_CURRENT,
                                                        1e3 * return_drop, 1e3 * drops[name]))
mean = sum(drops[name] for name in outputs) / len(outputs)
offset = drops["QR"] - mean

print("emitter_return: %s, %s resistances, %d output units and QR, tap at (%s, %s) um"
      % (gds, corner, len(outputs), um(tap_box.center().x, dbu), um(tap_box.center().y, dbu)))
print("unit   path_ohm return_ohm path_mV return_mV total_mV   (at 1 mA a unit, QR's path includes EM)")
for row in rows:
    print(row)
print("emitter_return: QR's middle EM %.4f ohm; outputs' mean total %.4f mV, QR %.4f mV, QR above the mean by %+.4f mV"
      % (em_path, 1e3 * mean, 1e3 * drops["QR"], 1e3 * offset))

# NETWORK FILE
lines = ["# written by %s from %s at the kit's %s resistances; bench/emitter_copy.tcl reads it" % (SCRIPT, gds, corner),
         "# R GROUP NODE NODE OHM. Ports: UNIT.emitter, UNIT.head, UNIT.far, QR.a.head to QR.d.far, tap"]
for group in groups:
    for a, b, resistance in group.elements:
        lines.append("R %s %s %s %.6g" % (group.name, a, b, resistance))
for name in outputs + ["QR"]:
    lines.append("path %s %.6g %.6g" % (name, paths[name], own_return[name]))
lines.append("path EM %.6g" % em_path)
try:
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
except OSError as error:
    fail("cannot write %s: %s" % (out, error))
