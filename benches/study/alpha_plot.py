#!/usr/bin/env python3
"""SFDR of the input buffer against alpha, from the table of bolsiz study
benches/study/inbuf_alpha.sp, as a plain SVG."""

import argparse
import re
import sys

FIGURES = ("common_mode", "factor", "alpha_target_ms", "alpha_ms", "sfdr_db")
BUILT = "built_alpha_ms"
WIDTH, HEIGHT = 640, 420
LEFT, RIGHT, TOP, BOTTOM = 70, 170, 30, 60
COLOURS = ("#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b")


class TableError(Exception):
    pass


def read_table(text):
    """Columns by corner, each a dict of figure to its values in print order."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0].split("\t")[0] != "figure":
        raise TableError("the table has no header of figure and corners")
    corners = lines[0].split("\t")[1:]
    if not corners:
        raise TableError("the table has no corner")
    columns = {corner: {} for corner in corners}
    for line in lines[1:]:
        cells = line.split("\t")
        match = re.fullmatch(r"([A-Za-z_]\w*)(?:\[(\d+)\])?", cells[0])
        if not match or len(cells) != len(corners) + 1:
            raise TableError(f"garbled row: {line}")
        name = match.group(1)
        for corner, cell in zip(corners, cells[1:]):
            try:
                value = float(cell)
            except ValueError:
                raise TableError(f"row {cells[0]} has '{cell}' at {corner}") from None
            columns[corner].setdefault(name, []).append(value)
    return columns


def points(columns):
    """Per corner and common mode: alpha over the equation's alpha and SFDR,
    and the built copy's alpha on the same scale."""
    series = []
    for corner, figures in columns.items():
        for name in FIGURES + (BUILT,):
            if name not in figures:
                raise TableError(f"the table has no figure {name} at {corner}")
        count = len(figures["factor"])
        if any(len(figures[name]) != count for name in FIGURES):
            raise TableError(f"the figures of {corner} differ in count")
        modes = []
        for mode in figures["common_mode"]:
            if mode not in modes:
                modes.append(mode)
        if len(figures[BUILT]) != len(modes):
            raise TableError(f"{BUILT} has {len(figures[BUILT])} values for {len(modes)} common modes at {corner}")
        for mode, built in zip(modes, figures[BUILT]):
            rows = [i for i in range(count) if figures["common_mode"][i] == mode]
            design = [figures["alpha_target_ms"][i] for i in rows if figures["factor"][i] == 1]
            if len(design) != 1 or design[0] <= 0:
                raise TableError(f"no point at factor 1 for {corner} at {mode} V")
            line = sorted((figures["alpha_ms"][i] / design[0], figures["sfdr_db"][i]) for i in rows)
            series.append((f"{corner}, {mode:.2f} V", line, built / design[0]))
    return series


def svg(series):
    xs = [x for _, line, _ in series for x, _ in line] + [0.0, 1.0]
    ys = [y for _, line, _ in series for _, y in line]
    built = sum(x for _, _, x in series) / len(series)
    x_high = max(xs) * 1.05
    y_low, y_high = 5 * int(min(ys) // 5), 5 * (int(max(ys) // 5) + 1)
    plot_width = WIDTH - LEFT - RIGHT
    plot_height = HEIGHT - TOP - BOTTOM

    def place(x, y):
        return (LEFT + x / x_high * plot_width,
                TOP + (y_high - y) / (y_high - y_low) * plot_height)

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
             f'font-family="sans-serif" font-size="12">',
             f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
             f'<rect x="{LEFT}" y="{TOP}" width="{plot_width}" height="{plot_height}" '
             'fill="none" stroke="black"/>']

    # grid and ticks
    for y in range(y_low, y_high + 1, 5):
        _, top = place(0, y)
        parts.append(f'<line x1="{LEFT}" y1="{top:.1f}" x2="{LEFT + plot_width}" y2="{top:.1f}" stroke="#ddd"/>')
        parts.append(f'<text x="{LEFT - 8}" y="{top + 4:.1f}" text-anchor="end">{y}</text>')
    tick = 0.0
    while tick <= x_high:
        left, _ = place(tick, y_low)
        parts.append(f'<text x="{left:.1f}" y="{TOP + plot_height + 18}" text-anchor="middle">{tick:g}</text>')
        tick += 0.25

    # the equation's alpha and the built copy's, averaged over the lines
    for x, dash, label in ((1.0, "4 3", "equation"), (built, "1 3", "built")):
        left, _ = place(x, y_low)
        parts.append(f'<line x1="{left:.1f}" y1="{TOP}" x2="{left:.1f}" y2="{TOP + plot_height}" '
                     f'stroke="black" stroke-dasharray="{dash}"/>')
        parts.append(f'<text x="{left + 3:.1f}" y="{TOP + 12}">{label}</text>')
    parts.append(f'<text x="{LEFT + plot_width / 2}" y="{HEIGHT - 15}" text-anchor="middle">'
                 'alpha / (1/(2 R1)), alpha measured</text>')
    parts.append(f'<text x="18" y="{TOP + plot_height / 2}" text-anchor="middle" '
                 f'transform="rotate(-90 18 {TOP + plot_height / 2})">SFDR (dB)</text>')

    # one line a corner and common mode
    for number, (label, line, _) in enumerate(series):
        colour = COLOURS[(number // 2) % len(COLOURS)]
        dash = "" if number % 2 == 0 else ' stroke-dasharray="6 3"'
        path = " ".join("%.1f,%.1f" % place(x, y) for x, y in line)
        parts.append(f'<polyline points="{path}" fill="none" stroke="{colour}" stroke-width="2"{dash}/>')
        for x, y in line:
            cx, cy = place(x, y)
            parts.append(f'<circle cx="{cx:.1f}" cy="{cy:.1f}" r="3" fill="{colour}"/>')
        key = TOP + 10 + 20 * number
        parts.append(f'<line x1="{WIDTH - RIGHT + 15}" y1="{key}" x2="{WIDTH - RIGHT + 45}" y2="{key}" '
                     f'stroke="{colour}" stroke-width="2"{dash}/>')
        parts.append(f'<text x="{WIDTH - RIGHT + 52}" y="{key + 4}">{label}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("image")
    options = parser.parse_args(arguments)
    try:
        with open(options.table) as handle:
            series = points(read_table(handle.read()))
    except (OSError, TableError) as error:
        print(f"alpha plot: {error}", file=sys.stderr)
        return 1
    with open(options.image, "w") as handle:
        handle.write(svg(series))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
