"""Draws doc/stage_bias_loop.svg, the reference loop's gain and phase with and without XCC at tt, 27 C, 3.3 V,
from the loop_gain.dat files that the loop test of tests/run.tcl leaves in build/tests/stage_bias_loop."""
import cmath
import math
import sys

folder = sys.argv[1] if len(sys.argv) > 1 else "build/tests/stage_bias_loop"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/stage_bias_loop.svg"
CASES = [("compensated", "with XCC", "#1f77b4"), ("uncompensated", "without XCC", "#d62728")]

# READ
curves = {}
for case, _, _ in CASES:
    path = f"{folder}/{case}/loop_gain.dat"
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                words = line.split()
                if len(words) != 3:
                    sys.exit(f"plot_loop: {path} line {number} has {len(words)} numbers, not 3")
                frequency, real, imaginary = (float(word) for word in words)
                rows.append((frequency, complex(real, imaginary)))
    except OSError as error:
        sys.exit(f"plot_loop: {error}")
    if len(rows) < 3:
        sys.exit(f"plot_loop: {path} holds fewer than 3 points")
    gain = [20 * math.log10(abs(t)) for _, t in rows]
    phase = []
    for _, t in rows:
        value = math.degrees(cmath.phase(t))
        if phase:
            while value - phase[-1] > 180:
                value -= 360
            while value - phase[-1] < -180:
                value += 360
        phase.append(value)
    curves[case] = ([f for f, _ in rows], gain, phase)

# AXES
width, panel, left, right, top, gap = 520, 170, 60, 120, 20, 40
height = top + 2 * panel + gap + 40
f_low, f_high = 1e3, 1e11
def x(frequency):
    return left + (math.log10(frequency) - 3) / 8 * (width - left - right)
def y(value, low, high, base):
    value = min(max(value, low), high)
    return base + (high - value) / (high - low) * panel

panels = [("Gain (dB)", -80, 80, 20, top, 1), ("Phase (degrees)", -270, 0, 45, top + panel + gap, 2)]
parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" font-size="11">',
         f"<!-- drawn by doc/plot_loop.py from {folder} -->"]
for label, low, high, step, base, _ in panels:
    parts.append(f'<rect x="{left}" y="{base}" width="{width - left - right}" height="{panel}" fill="none" stroke="#888"/>')
    value = low
    while value <= high:
        parts.append(f'<line x1="{left}" x2="{width - right}" y1="{y(value, low, high, base):.1f}" y2="{y(value, low, high, base):.1f}" stroke="#eee"/>')
        parts.append(f'<text x="{left - 6}" y="{y(value, low, high, base) + 4:.1f}" text-anchor="end">{value}</text>')
        value += step
    marker = 0 if low < 0 < high and label.startswith("Gain") else -180
    parts.append(f'<line x1="{left}" x2="{width - right}" y1="{y(marker, low, high, base):.1f}" y2="{y(marker, low, high, base):.1f}" stroke="#888" stroke-dasharray="4 3"/>')
    parts.append(f'<text x="14" y="{base + panel / 2:.1f}" transform="rotate(-90 14 {base + panel / 2:.1f})" text-anchor="middle">{label}</text>')
for exponent in range(3, 12):
    frequency = 10.0 ** exponent
    parts.append(f'<text x="{x(frequency):.1f}" y="{height - 24}" text-anchor="middle">1e{exponent}</text>')
parts.append(f'<text x="{(left + width - right) / 2:.1f}" y="{height - 6}" text-anchor="middle">Frequency (Hz)</text>')

# CURVES
for index, (case, name, colour) in enumerate(CASES):
    frequencies, gain, phase = curves[case]
    for label, low, high, step, base, column in panels:
        values = gain if column == 1 else phase
        points = " ".join(f"{x(f):.1f},{y(v, low, high, base):.1f}" for f, v in zip(frequencies, values) if f_low <= f <= f_high)
        parts.append(f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="1.5"/>')
    parts.append(f'<text x="{width - right + 10}" y="{top + 14 + 15 * index}" fill="{colour}">{name}</text>')
parts.append("</svg>")

with open(target, "w") as handle:
    handle.write("\n".join(parts) + "\n")
