"""Draws doc/ground_sheet.svg, |h21| of npn_mirror_degen with and without the stitches over |h21| with the halves grounded
at their plates, from 40 to 120 GHz, from the sweeps that make test leaves in build/tests."""
import os
import sys

from svg_frame import frame

folder = sys.argv[1] if len(sys.argv) > 1 else "build/tests"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/ground_sheet.svg"

CURVES = [("stitched", 1, "#1f77b4", "solid"), ("stitched", 2, "#1f77b4", "6 3"), ("stitched", 3, "#1f77b4", "2 2"),
          ("unstitched", 1, "#d62728", "solid"), ("unstitched", 2, "#d62728", "6 3"), ("unstitched", 3, "#d62728", "2 2")]


# READ
def sweep(copy, scale):
    path = os.path.join(folder, f"degen_{copy}_{scale}", "h21.dat")
    points = []
    try:
        with open(path) as handle:
            for line in handle:
                if line.strip():
                    frequency, value = (float(field) for field in line.split())
                    points.append((frequency / 1e9, value))
    except (OSError, ValueError) as error:
        sys.exit(f"plot_ground_sheet: {path}: {error}")
    if len(points) < 3:
        sys.exit(f"plot_ground_sheet: {path} holds {len(points)} points")
    return points


ratios = {}
for copy, scale, _, _ in CURVES:
    grounded = sweep("grounded", scale)
    points = sweep(copy, scale)
    if [point[0] for point in points] != [point[0] for point in grounded]:
        sys.exit(f"plot_ground_sheet: the {copy} and grounded sweeps at {scale} times differ in frequency")
    ratios[(copy, scale)] = [(f, 100.0 * value / other) for (f, value), (_, other) in zip(points, grounded)]

# AXES
width, height, left, right, top, bottom = 520, 300, 60, 170, 20, 45
def x(ghz):
    return left + (ghz - 40.0) / 80.0 * (width - left - right)

parts, y = frame("doc/plot_ground_sheet.py", folder, (width, height, left, right, top, bottom), (75.0, 105.0),
                 range(75, 106, 5), (), "|h21| over the grounded halves' (%)")
for ghz in range(40, 121, 20):
    parts.append(f'<text x="{x(ghz):.1f}" y="{height - bottom + 16}" text-anchor="middle">{ghz}</text>')
for ghz in (60, 100):
    parts.append(f'<line x1="{x(ghz):.1f}" x2="{x(ghz):.1f}" y1="{top}" y2="{height - bottom}" stroke="#888" stroke-dasharray="4 3"/>')
parts.append(f'<text x="{(left + width - right) / 2:.1f}" y="{height - 8}" text-anchor="middle">Frequency (GHz)</text>')

# CURVES
for index, (copy, scale, colour, dash) in enumerate(CURVES):
    points = " ".join(f"{x(f):.1f},{y(max(75.0, min(105.0, ratio))):.1f}" for f, ratio in ratios[(copy, scale)])
    style = "" if dash == "solid" else f' stroke-dasharray="{dash}"'
    parts.append(f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="1.5"{style}/>')
    legend_y = top + 14 + 16 * index
    parts.append(f'<line x1="{width - right + 10}" x2="{width - right + 30}" y1="{legend_y - 4}" y2="{legend_y - 4}" stroke="{colour}" stroke-width="1.5"{style}/>')
    parts.append(f'<text x="{width - right + 36}" y="{legend_y}" fill="{colour}">{copy}, {scale} x rule</text>')
parts.append("</svg>")

with open(target, "w") as handle:
    handle.write("\n".join(parts) + "\n")
