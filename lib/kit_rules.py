# The resist and contact lines of the ngspice style in the kit's Magic extraction rules, shared by
# lib/rf_parasitics.py and lib/emitter_return.py, which run it from their own folder.
import re

CORNERS = {"typical": "()", "high": "(hrhc)", "low": "(lrhc)"}
NUMBER = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")


class RulesError(Exception):
    pass


def read_extraction_rules(path, corner, metal_rules, via_rules):
    """Sheet resistance of each metal rule and resistance of one cut of each via rule at the corner, in ohm"""
    if corner not in CORNERS:
        raise RulesError("corner must be one of %s, got %r" % (", ".join(sorted(CORNERS)), corner))
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise RulesError("cannot read the kit's extraction rules %s: %s" % (path, error))

    # The ngspice style's lines until the next style; a variants line names the corners that the lines below hold for
    wanted = CORNERS[corner]
    found = {}
    in_style = False
    active = True
    for line in lines:
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "style":
            in_style = len(words) > 1 and words[1] == "ngspice"
            active = True
            continue
        if not in_style:
            continue
        if words[0] == "variants":
            active = wanted in "".join(words[1:]).split(",")
            continue
        if active and words[0] in ("resist", "contact") and len(words) == 3:
            key = (words[0], words[1])
            if key in found:
                raise RulesError("extraction rules %s give %s %s twice for the %s corner" % (path, words[0], words[1], corner))
            if not NUMBER.match(words[2]) or float(words[2]) <= 0:
                raise RulesError("extraction rules %s: %s %s is not a positive number: %r" % (path, words[0], words[1], words[2]))
            found[key] = float(words[2]) / 1000.0

    sheets, cuts = [], []
    for rule in metal_rules:
        if ("resist", rule) not in found:
            raise RulesError("extraction rules %s give no resist %s for the %s corner" % (path, rule, corner))
        sheets.append(found[("resist", rule)])
    for rule in via_rules:
        if ("contact", rule) not in found:
            raise RulesError("extraction rules %s give no contact %s for the %s corner" % (path, rule, corner))
        cuts.append(found[("contact", rule)])
    return sheets, cuts
