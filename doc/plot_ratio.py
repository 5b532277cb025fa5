"""Draws doc/stage_bias_ratio.svg, the npn ratio error over temperature at 3.3 V, from the output of make char-stage_bias."""
import re
import sys

from svg_frame import frame

source = sys.argv[1] if len(sys.argv) > 1 else "build/char/stage_bias_dc.txt"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/stage_bias_ratio.svg"

CORNERS = ["tt", "ss_wcs", "ff_bcs", "ss_bcs", "ff_wcs", "sf_wcs", "fs_bcs"]
COLOURS = ["#000000", "#d62728", "#1f77b4", "#ff7f0e", "#2ca02c", "#9467bd", "#8c564b"]
TEMPS = [-40, 27, 125]

# READ
ratio = {}
with open(source) as handle:
    for line in handle:
        match = re.match(r"dc (\S+) temp=(\S+) vdd=3\.3: (.*)$", line.strip())
        if match:
            figures = dict(pair.split("=") for pair in match.group(3).split(", "))
            ratio[(match.group(1), int(float(match.group(2))))] = float(figures["ratio_dev_pct"])
missing = [(corner, temp) for corner in CORNERS for temp in TEMPS if (corner, temp) not in ratio]
if missing:
    sys.exit(f"plot_ratio: {source} lacks ratio_dev_pct at 3.3 V for {missing}")

# AXES
width, height, left, right, top, bottom = 480, 300, 60, 110, 20, 45
def x(temp):
    return left + (temp + 40) / 165.0 * (width - left - right)

parts, y = frame("doc/plot_ratio.py", source, (width, height, left, right, top, bottom), (-4.0, 6.0), range(-4, 7, 2),
                 (-3, 3), "ratio_dev_pct (%)")
for temp in TEMPS:
    parts.append(f'<text x="{x(temp):.1f}" y="{height - bottom + 16}" text-anchor="middle">{temp}</text>')
parts.append(f'<text x="{(left + width - right) / 2:.1f}" y="{height - 8}" text-anchor="middle">Temperature (C)</text>')

# CURVES
for index, (corner, colour) in enumerate(zip(CORNERS, COLOURS)):
    points = " ".join(f"{x(temp):.1f},{y(ratio[(corner, temp)]):.1f}" for temp in TEMPS)
    parts.append(f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="1.5"/>')
    parts.append(f'<text x="{width - right + 10}" y="{top + 14 + 15 * index}" fill="{colour}">{corner}</text>')
parts.append("</svg>")

with open(target, "w") as handle:
    handle.write("\n".join(parts) + "\n")
