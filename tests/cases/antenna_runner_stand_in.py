# A stand-in for the kit's run_drc.py in the tests of lib/antenna_check.py. It takes the runner's options, copies
# the report in ANKERBIAS_STAND_IN_REPORT (if set) to where the runner writes its report, sleeps
# ANKERBIAS_STAND_IN_SLEEP seconds in a child process (so that a time limit must end the group) and exits with
# ANKERBIAS_STAND_IN_STATUS (default 0).
import os
import shutil
import subprocess
import sys

options = dict(argument[2:].split("=", 1) for argument in sys.argv[1:] if "=" in argument)
if "--antenna_only" not in sys.argv[1:]:
    sys.exit("stand-in runner: no --antenna_only")
report = os.environ.get("ANKERBIAS_STAND_IN_REPORT")
if report:
    stem = os.path.splitext(os.path.basename(options["path"]))[0]
    shutil.copy(report, os.path.join(options["run_dir"], f"{stem}_{options['topcell']}_antenna.lyrdb"))
seconds = os.environ.get("ANKERBIAS_STAND_IN_SLEEP")
if seconds:
    subprocess.run(["sleep", seconds])
sys.exit(int(os.environ.get("ANKERBIAS_STAND_IN_STATUS", "0")))
