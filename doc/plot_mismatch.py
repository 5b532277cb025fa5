"""Draws doc/mismatch_study.svg, the 40 samples of ratio_dev_pct of each attempt, from the runs of make study-mismatch."""
import glob
import math
import re
import sys

from svg_frame import frame

study = sys.argv[1] if len(sys.argv) > 1 else "build/study"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/mismatch_study.svg"

ATTEMPTS = [("none", "no degeneration"), ("plain", "A plain"), ("bypassed", "B bypassed"), ("shared", "C shared"),
            ("strip", "D strip")]

# READ
samples = {}
for attempt, _ in ATTEMPTS:
    values = []
    logs = sorted(glob.glob(f"{study}/{attempt}/dc/spec/dc/tt_sample_*/run.log"))
    for log in logs:
        with open(log) as handle:
            found = re.findall(r"^ratio_dev_pct = (\S+)$", handle.read(), re.M)
        if len(found) != 1:
            sys.exit(f"plot_mismatch: {log} holds {len(found)} values of ratio_dev_pct")
        values.append(float(found[0]))
    if len(values) != 40:
        sys.exit(f"plot_mismatch: {study}/{attempt} holds {len(values)} samples, not 40")
    samples[attempt] = values

# AXES
width, height, left, right, top, bottom = 480, 300, 50, 20, 20, 45
def x(index):
    return left + (index + 0.5) / len(ATTEMPTS) * (width - left - right)

parts, y = frame("doc/plot_mismatch.py", study, (width, height, left, right, top, bottom), (-25.0, 30.0), range(-20, 31, 10),
                 (-8, 8), "ratio_dev_pct (%)")

# SAMPLES AND 3 SIGMA
for index, (attempt, label) in enumerate(ATTEMPTS):
    values = samples[attempt]
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    centre = x(index)
    for number, value in enumerate(values):
        offset = (number % 8 - 3.5) * 3
        parts.append(f'<circle cx="{centre + offset:.1f}" cy="{y(value):.1f}" r="2" fill="#1f77b4" fill-opacity="0.6"/>')
    for edge in (mean - 3 * sigma, mean + 3 * sigma):
        parts.append(f'<line x1="{centre - 22:.1f}" x2="{centre + 22:.1f}" y1="{y(edge):.1f}" y2="{y(edge):.1f}" stroke="#d62728"/>')
    parts.append(f'<line x1="{centre - 22:.1f}" x2="{centre + 22:.1f}" y1="{y(mean):.1f}" y2="{y(mean):.1f}" stroke="#000"/>')
    parts.append(f'<text x="{centre:.1f}" y="{height - bottom + 16}" text-anchor="middle">{label}</text>')
parts.append(f'<text x="{width - right}" y="{height - 8}" text-anchor="end">40 samples, tt, 27 C, 3.3 V. Red: mean and 3 sigma. Dashed: the 8 % row</text>')
parts.append("</svg>")

with open(target, "w") as handle:
    handle.write("\n".join(parts) + "\n")
