import math
import sys
import tomllib
from pathlib import Path

if len(sys.argv) != 4:
    sys.exit("usage: plot_noise_fit.py NOISE_FIT.toml RUNS PICTURE.svg")
fit_path, runs, picture = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])

BOLTZMANN = 1.380649e-23
COLOURS = ["#1b6ca8", "#2a9d5b", "#d08c1a", "#c0392b"]
PANEL_WIDTH, PANEL_HEIGHT = 300, 240
MARGIN_LEFT, MARGIN_TOP, MARGIN_BOTTOM = 60, 34, 44
COLUMNS = 3
F_LOW, F_HIGH = 0, 10


def fail(message):
    sys.exit(f"plot_noise_fit.py: {message}")


def measured(name):
    path = runs / name / "spectrum.txt"
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        fail(f"{path}: {error}")
    if lines[0].split() != ["frequency", "onoise_spectrum", "inoise_spectrum"]:
        fail(f"{path}: the columns are `{lines[0].strip()}`")
    rows = []
    for line in lines[1:]:
        if line.strip():
            try:
                frequency, noise, _ = (float(word) for word in line.split())
            except ValueError:
                fail(f"{path}: the spectrum holds `{line.strip()}`")
            rows.append((frequency, noise))
    return rows


def fitted(point, cox, temperature, frequency):
    area = point["w"] * point["l"] * 1e-12
    flicker = point["kf"] / (cox * area * frequency ** point["ef"])
    white = 4 * BOLTZMANN * temperature * point["gamma"] / point["gm"]
    return math.sqrt(flicker + white + point["rise"] * frequency**2)


def main():
    try:
        fit = tomllib.loads(fit_path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"{fit_path}: {error}")
    temperature = fit["temperature"]

    panels = []
    for device in fit["device"]:
        # 1 um, or the longest length of a device that stops short of it
        length = min(device["lengths"], key=lambda l: (abs(l - 1.0), -l))
        points = [p for p in fit["point"] if p["model"] == device["model"] and p["l"] == length]
        if not points:
            fail(f"{fit_path}: no point of {device['model']} at L {length}")
        panels.append((device, length, points))

    curves = []
    for device, length, points in panels:
        traces = []
        for point in points:
            rows = measured(point["name"])
            dots = [(f, noise / point["gm"]) for f, noise in rows[::3]]
            line = [(f, fitted(point, device["cox"], temperature, f)) for f, _ in rows]
            traces.append((point, dots, line))
        curves.append((device, length, traces))

    values = [v for _, _, traces in curves for _, dots, line in traces for _, v in dots + line]
    y_low = math.floor(math.log10(min(values)))
    y_high = math.ceil(math.log10(max(values)))

    rows_of_panels = math.ceil(len(curves) / COLUMNS)
    cell_width = MARGIN_LEFT + PANEL_WIDTH + 20
    cell_height = MARGIN_TOP + PANEL_HEIGHT + MARGIN_BOTTOM
    width = COLUMNS * cell_width
    height = rows_of_panels * cell_height + 40
    svg = [
        f"<!-- drawn by doc/plot_noise_fit.py from {fit_path.name} and the runs of wairn fit -->",
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
        f'font-family="sans-serif" font-size="11">',
        f'<rect width="{width}" height="{height}" fill="white"/>',
    ]

    for index, (device, length, traces) in enumerate(curves):
        left = (index % COLUMNS) * cell_width + MARGIN_LEFT
        top = (index // COLUMNS) * cell_height + MARGIN_TOP

        def x(frequency):
            return left + PANEL_WIDTH * (math.log10(frequency) - F_LOW) / (F_HIGH - F_LOW)

        def y(value):
            return top + PANEL_HEIGHT * (y_high - math.log10(value)) / (y_high - y_low)

        name = device["model"].removeprefix("sky130_fd_pr__")
        svg.append(f'<text x="{left + PANEL_WIDTH / 2}" y="{top - 10}" text-anchor="middle" '
                   f'font-size="12">{name}, W {traces[0][0]["w"]:g} um, L {length} um, {device["supply"]} V</text>')
        for decade in range(F_LOW, F_HIGH + 1):
            position = x(10**decade)
            svg.append(f'<line x1="{position:.1f}" y1="{top}" x2="{position:.1f}" '
                       f'y2="{top + PANEL_HEIGHT}" stroke="#e4e4e4"/>')
            if decade % 2 == 0:
                svg.append(f'<text x="{position:.1f}" y="{top + PANEL_HEIGHT + 14}" '
                           f'text-anchor="middle">1e{decade}</text>')
        for decade in range(y_low, y_high + 1):
            position = y(10**decade)
            svg.append(f'<line x1="{left}" y1="{position:.1f}" x2="{left + PANEL_WIDTH}" '
                       f'y2="{position:.1f}" stroke="#e4e4e4"/>')
            svg.append(f'<text x="{left - 4}" y="{position + 4:.1f}" text-anchor="end">1e{decade}</text>')
        svg.append(f'<rect x="{left}" y="{top}" width="{PANEL_WIDTH}" height="{PANEL_HEIGHT}" '
                   f'fill="none" stroke="black"/>')
        svg.append(f'<text x="{left + PANEL_WIDTH / 2}" y="{top + PANEL_HEIGHT + 30}" '
                   f'text-anchor="middle">frequency (Hz)</text>')
        svg.append(f'<text transform="translate({left - 44},{top + PANEL_HEIGHT / 2}) rotate(-90)" '
                   f'text-anchor="middle">gate-referred noise (V/rtHz)</text>')
        for colour, (point, dots, line) in zip(COLOURS, traces):
            path = " L ".join(f"{x(f):.1f} {y(v):.1f}" for f, v in line)
            svg.append(f'<path d="M {path}" fill="none" stroke="{colour}" stroke-width="1.2"/>')
            for f, v in dots:
                svg.append(f'<circle cx="{x(f):.1f}" cy="{y(v):.1f}" r="2" fill="{colour}"/>')

    legend_top = rows_of_panels * cell_height + 14
    for slot, (colour, point) in enumerate(zip(COLOURS, curves[0][2])):
        left = MARGIN_LEFT + slot * 190
        label = f'{point[0]["density"] * 1e9:.0f} nA per square'
        svg.append(f'<circle cx="{left}" cy="{legend_top}" r="3" fill="{colour}"/>')
        svg.append(f'<line x1="{left + 8}" y1="{legend_top}" x2="{left + 28}" y2="{legend_top}" '
                   f'stroke="{colour}" stroke-width="1.2"/>')
        svg.append(f'<text x="{left + 34}" y="{legend_top + 4}">{label}</text>')
    svg.append(f'<text x="{MARGIN_LEFT + 4 * 190}" y="{legend_top + 4}">dots: ngspice, lines: fit</text>')
    svg.append("</svg>")
    picture.write_text("\n".join(svg) + "\n")
    print(f"wrote {picture}")


if __name__ == "__main__":
    main()
