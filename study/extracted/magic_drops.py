# Magic's own resistance of the array's emitter paths in the block's extracted netlist, at 1 mA a unit, for the
# comparison with lib/emitter_return.py (doc/stage_bias.rst, section Emitter return). Run as:
#   $PYTHON_EXE study/extracted/magic_drops.py EXTRACTED NODES
# NODES is the file that bench/emitter_copy.tcl writes with --nodes. Each unit's path is the wiring between its
# transistor's emitter and its resistor's head, QR's to the heads of its first pair joined, EM's between the pairs'
# middle heads, and the return drop that of each far head over GND with 1 mA into every output's far head and
# 0.5 mA into each of QR's two, nothing else on GND. Magic's heads are the poly beyond the contacts, so its figures
# hold the heads' contacts, which the copy leaves to the rppd model.
import re
import sys

import numpy

UNIT_CURRENT = 1e-3


def fail(message):
    sys.stderr.write("magic_drops.py: %s\n" % message)
    sys.exit(1)


def base(node):
    return re.sub(r"__.*$", "", node).lower()


if len(sys.argv) != 3:
    fail("usage: magic_drops.py EXTRACTED NODES")
try:
    lines = open(sys.argv[1], encoding="utf-8").read().split("\n")
    rows = [line.split() for line in open(sys.argv[2], encoding="utf-8") if line.strip() and not line.startswith("#")]
except OSError as error:
    fail(str(error))

resistors = []
rppd = []
for line in lines:
    fields = line.split()
    if not fields:
        continue
    if re.match(r"^Rw", fields[0], re.I):
        resistors.append((fields[1], fields[2], float(fields[3])))
    elif fields[0][0] in "Xx" and "rppd" in [field.lower() for field in fields]:
        rppd.append(fields[1:3])


def solve(net, injections, grounds):
    """Voltages over the wiring of the nets in net, grounds held at 0 V"""
    elements = [(a, b, r) for a, b, r in resistors if base(a) in net]
    names = sorted(set(name for a, b, _ in elements for name in (a, b)) - set(grounds))
    index = dict((name, number) for number, name in enumerate(names))
    matrix = numpy.zeros((len(names), len(names)))
    for a, b, resistance in elements:
        for node, other in ((a, b), (b, a)):
            if node in index:
                matrix[index[node], index[node]] += 1.0 / resistance
                if other in index:
                    matrix[index[node], index[other]] -= 1.0 / resistance
    currents = numpy.zeros(len(names))
    for node, current in injections.items():
        if node not in index:
            fail("no Magic wiring reaches %s" % node)
        currents[index[node]] += current
    voltages = numpy.linalg.solve(matrix, currents)
    return dict((name, voltages[index[name]]) for name in names)


def between(net, first, second):
    """Resistance from first to the nodes of second, joined and grounded"""
    return solve(net, {first: 1.0}, second)[first]


units = dict((row[0], row) for row in rows)
if "QR" not in units:
    fail("%s lists no QR" % sys.argv[2])
qr_emitter = units["QR"][1]
first_pair = [pair for pair in rppd if base(pair[0]) == base(qr_emitter)]
middle = base(first_pair[0][1])
second_pair = [pair for pair in rppd if base(pair[1]) == middle and base(pair[0]) == "gnd"]
if len(first_pair) != 2 or len(second_pair) != 2:
    fail("QR's pairs are not two segments each")

injections = {}
for name, emitter, head, far, _ in rows:
    if name != "QR":
        injections[far] = injections.get(far, 0.0) + UNIT_CURRENT
for pair in second_pair:
    injections[pair[0]] = injections.get(pair[0], 0.0) + UNIT_CURRENT / 2
ground = solve({"gnd"}, injections, {"GND"})
print("unit   path_ohm return_mV   (Magic's wiring at 1 mA a unit, heads' contacts included)")
for name, emitter, head, far, _ in rows:
    if name == "QR":
        # The two heads of the first pair carry 0.5 mA each
        path = solve({base(emitter)}, {emitter: UNIT_CURRENT}, {pair[0] for pair in first_pair})[emitter] / UNIT_CURRENT
        drop = sum(ground[pair[0]] for pair in second_pair) / 2
    else:
        path = between({base(emitter)}, emitter, {head})
        drop = ground[far]
    print("%-4s %10.4f %9.4f" % (name, path, 1e3 * drop))
em = solve({middle}, dict((pair[1], UNIT_CURRENT / 2) for pair in first_pair), {pair[1] for pair in second_pair})
print("EM   %10.4f" % (sum(em[pair[1]] for pair in first_pair) / 2 / UNIT_CURRENT))
