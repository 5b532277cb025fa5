"""The frame of the doc's SVG plots: the plot box, the value axis with its grid and the dashed limits of a row."""


def frame(script, source, box, span, ticks, limits, label):
    """Returns the opening SVG parts and y(value). box is (width, height, left, right, top, bottom), span (low, high)."""
    width, height, left, right, top, bottom = box
    low, high = span

    def y(value):
        return top + (high - value) / (high - low) * (height - top - bottom)

    middle = (top + height - bottom) / 2
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" font-size="11">',
             f"<!-- drawn by {script} from {source} -->",
             f'<rect x="{left}" y="{top}" width="{width - left - right}" height="{height - top - bottom}" fill="none" stroke="#888"/>']
    for value in ticks:
        parts.append(f'<text x="{left - 6}" y="{y(value) + 4:.1f}" text-anchor="end">{value}</text>')
        parts.append(f'<line x1="{left}" x2="{width - right}" y1="{y(value):.1f}" y2="{y(value):.1f}" stroke="#eee"/>')
    for limit in limits:
        parts.append(f'<line x1="{left}" x2="{width - right}" y1="{y(limit):.1f}" y2="{y(limit):.1f}" stroke="#888" stroke-dasharray="4 3"/>')
    parts.append(f'<text x="14" y="{middle:.1f}" transform="rotate(-90 14 {middle:.1f})" text-anchor="middle">{label}</text>')
    return parts, y
