# Run as:
#   python3 lib/antenna_check.py --gds build/gds/stage_bias.gds --top stage_bias --run-dir build/antenna
#   python3 lib/antenna_check.py --report FILE.lyrdb [--top CELL]
# A report that lacks any category of the kit's antenna deck fails, so that a run that checked nothing cannot pass.
import argparse
import os
import signal
import subprocess
import sys
import xml.etree.ElementTree as ET

# The categories that the kit's rule_decks/antenna.drc writes (IHP SG13G2 0.3.0): Ant.a and Ant.c on GatPoly and
# Cont, Ant.b (no diode) and Ant.e (with a diode) on the cumulative metal from Metal1 to each level, Ant.d and Ant.f
# on the cumulative vias, Ant.g to Ant.i on the diodes themselves.
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
RULES = (["Ant.a", "Ant.c"] + [f"Ant.{rule}_{metal}" for metal in METALS for rule in "be"]
         + [f"Ant.{rule}_{via}" for via in VIAS for rule in "df"] + ["Ant.g", "Ant.h", "Ant.i"])

RUNNER = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")


class Unreadable(Exception):
    pass


# Returns the report's top cell and a dict of category name to number of items, in the report's order.
def read_report(path):
    if not os.path.isfile(path):
        raise Unreadable(f"no report {path}")
    if os.path.getsize(path) == 0:
        raise Unreadable(f"empty report {path}")
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, UnicodeDecodeError, OSError) as error:
        raise Unreadable(f"unreadable report {path}: {error}")
    if root.tag != "report-database":
        raise Unreadable(f"{path} is no KLayout report: its root is <{root.tag}>")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise Unreadable(f"{path} has no <categories> or no <items>")
    counts = {}
    for category in categories.findall("category"):
        name = (category.findtext("name") or "").strip()
        if not name:
            raise Unreadable(f"{path} has a category without a name")
        counts[name] = 0
    for item in items.findall("item"):
        # An item names its category as 'Ant.a', and a sub-category as 'Ant.a'.'sub'
        reference = (item.findtext("category") or "").strip()
        name = reference.split("'.'")[0].strip("'")
        if name not in counts:
            raise Unreadable(f"{path} has an item of the unknown category \"{reference}\"")
        counts[name] += 1
    return (root.findtext("top-cell") or "").strip(), counts


# The verdict on a report, as (outcome, line), the outcome "pass", "violations" or "unread"
def verdict(path, top=None):
    label = f"antenna {top or os.path.basename(path)}"
    try:
        cell, counts = read_report(path)
    except Unreadable as error:
        return "unread", f"{label}: FAIL {error}"
    if top is not None and cell != top:
        return "unread", f"{label}: FAIL the report is of the top cell \"{cell}\", not {top}"
    missing = [rule for rule in RULES if rule not in counts]
    if len(missing) == len(RULES):
        return "unread", f"{label}: FAIL the report holds none of the {len(RULES)} categories of the kit's antenna deck"
    if missing:
        return "unread", (f"{label}: FAIL the report lacks {len(missing)} of the {len(RULES)} antenna categories "
                          f"({', '.join(missing)}), so the deck did not run them")
    found = {name: count for name, count in counts.items() if count}
    if found:
        total = sum(found.values())
        rest = len(counts) - len(found)
        return "violations", (f"{label}: FAIL {total} violation{'s' if total != 1 else ''}: "
                              + ", ".join(f"{name} {count}" for name, count in found.items())
                              + f"; 0 in the other {rest} of {len(counts)} rules")
    return "pass", f"{label}: pass, 0 violations in each of the {len(counts)} rules of the report"


# Runs the runner in its own process group, so that a time limit also ends the klayout that it starts. Returns
# its exit status, or None when it ran past the limit.
def run_runner(runner, gds, top, run_dir, timeout, threads):
    command = [sys.executable, runner, f"--path={gds}", f"--topcell={top}", "--antenna_only",
               f"--density_thr={threads}", f"--run_dir={run_dir}"]
    with open(os.path.join(run_dir, "runner.txt"), "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        process = subprocess.Popen(command, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            return process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            return None


def main():
    parser = argparse.ArgumentParser(description="The kit's antenna rules on a layout, and the reader of their report")
    parser.add_argument("--report", help="only read this report")
    parser.add_argument("--gds", help="run the kit's deck on this layout")
    parser.add_argument("--top", help="the layout's top cell, which the report must name")
    parser.add_argument("--run-dir", help="the run's folder")
    parser.add_argument("--timeout", type=float, default=600.0, help="seconds the runner may take (600)")
    parser.add_argument("--threads", type=int, default=2, help="KLayout's threads (2)")
    parser.add_argument("--runner", default=RUNNER, help="the kit's run_drc.py")
    args = parser.parse_args()

    if args.report:
        if args.gds or args.run_dir:
            parser.error("--report reads a report alone, without --gds or --run-dir")
        outcome, line = verdict(args.report, args.top)
        print(line)
        return 0 if outcome == "pass" else 1

    if not (args.gds and args.top and args.run_dir):
        parser.error("a run needs --gds, --top and --run-dir")
    os.makedirs(args.run_dir, exist_ok=True)
    # The runner names its report LAYOUT_TOP_antenna.lyrdb. One left from an earlier run must not pass.
    stem = os.path.splitext(os.path.basename(args.gds))[0]
    report = os.path.join(args.run_dir, f"{stem}_{args.top}_antenna.lyrdb")
    if os.path.exists(report):
        os.remove(report)
    status = run_runner(args.runner, args.gds, args.top, args.run_dir, args.timeout, args.threads)
    outcome, line = verdict(report, args.top)
    # The runner exits 1 on violations, which the report then shows. Any other status is the runner's failure.
    label = f"antenna {args.top}: "
    read = line[len(label):] if line.startswith(label) else line
    if status is None:
        outcome, line = "runner", f"{label}FAIL the runner ran past {args.timeout:g} s and was stopped; the report: {read}"
    elif status != 0 and not (status == 1 and outcome == "violations"):
        outcome, line = "runner", f"{label}FAIL the runner exited {status}; the report: {read}"
    if outcome in ("runner", "unread"):
        with open(os.path.join(args.run_dir, "runner.txt"), errors="replace") as log:
            sys.stdout.write("".join(log.readlines()[-15:]))
    print(line)
    return 0 if outcome == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
