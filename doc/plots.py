"""Datasheet figures, drawn from the files that the benches and the layout flow write."""

import argparse
import io
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

WIDTH_IN = 6.4
HEIGHT_IN = 4.0
DPI = 100
CORNERS = ("tt", "ss", "ff")
CORNER_COLOURS = {"tt": "tab:blue", "ss": "tab:green", "ff": "tab:red"}
MODEL_ROWS = 7
STARTUP_END_US = 12.0
LAYOUT_OVERSAMPLE = 3  # the layout is rendered at three times the figure's pixels, then shrunk
KIT_LYP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
CELL_LABELS = {
    "ring": "ring",
    "level_shifter": "LS",
    "sg13g2_dlygate4sd3_1": "delay",
    "pin_load": "load",
    "sampler": "sampler",
}


class PlotError(Exception):
    pass


# INPUT FILES

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no file {path}")
    try:
        return path.read_text()
    except UnicodeDecodeError:
        raise PlotError(f"{path} is not text") from None


def read_csv(path, columns, min_rows):
    """Rows of a CSV file with exactly the given header, every field a finite number."""
    lines = [line.strip() for line in read_text(path).splitlines()]
    lines = [line for line in lines if line]
    if not lines or [name.strip() for name in lines[0].split(",")] != list(columns):
        raise PlotError(f"{path}: header is not {','.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split(",")]
        except ValueError:
            values = []
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}, line {number}: unparsed line {line!r}")
        rows.append(values)
    if len(rows) < min_rows:
        raise PlotError(f"{path} holds {len(rows)} rows, fewer than {min_rows}")
    table = np.array(rows)
    return table[np.argsort(table[:, 0])]


def log_figures(path):
    """Every 'name = number' line of a run log, the last value of each name."""
    figures = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def figure_from(figures, name, path):
    if name not in figures or not math.isfinite(figures[name]):
        raise PlotError(f"{path} prints no {name}")
    return figures[name]


def run_folder(out, bench, corner):
    folder = Path(out) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}")
    return folder


def spice_number(token, params):
    token = token.strip()
    if token.startswith("{") and token.endswith("}"):
        name = token[1:-1].strip().lower()
        if name not in params:
            raise PlotError(f"no .param {name}")
        return params[name]
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?\w*", token.lower())
    if not match:
        raise PlotError(f"unparsed number {token!r}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def source_pwl(deck, source):
    """Time and value points of a pwl voltage source in the deck as run, with its .param values."""
    text = read_text(deck)
    params = {}
    for match in re.finditer(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE):
        try:
            params[match.group(1).lower()] = spice_number(match.group(2), params)
        except PlotError:
            pass
    match = re.search(rf"^{source}\s+\S+\s+\S+\s+pwl\s*\(([^)]*)\)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise PlotError(f"{deck} has no pwl source {source}")
    tokens = re.findall(r"\{[^}]*\}|[^\s,]+", match.group(1))
    if len(tokens) < 4 or len(tokens) % 2:
        raise PlotError(f"{deck}: source {source} has an odd pwl list")
    try:
        values = np.array([spice_number(token, params) for token in tokens])
    except PlotError as error:
        raise PlotError(f"{deck}, source {source}: {error}") from None
    return values[0::2], values[1::2]


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = read_text(path).splitlines()
    header = lines[0].split() if lines else []
    if not header:
        raise PlotError(f"{path} is empty")
    try:
        values = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path} has an unparsed line: {error}") from None
    if values.shape[0] < 2 or values.shape[1] != len(header):
        raise PlotError(f"{path} holds {values.shape[1]} columns under {len(header)} names")
    return {name: values[:, index] for index, name in enumerate(header)}


def loop_tables(path):
    """The tone_mhz gain phase tables of the regulator deck, each with the tag of the figures after it."""
    lines = read_text(path).splitlines()
    tables = []
    index = 0
    while index < len(lines):
        if lines[index].split() != ["Index", "tone_mhz", "gain", "phase"]:
            index += 1
            continue
        index += 2
        rows = []
        while index < len(lines) and re.match(r"\s*\d+\s", lines[index]):
            fields = lines[index].split()
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                values = []
            if len(values) != 3 or not all(math.isfinite(value) for value in values):
                raise PlotError(f"{path}, line {index + 1}: unparsed row {lines[index]!r}")
            rows.append(values)
            index += 1
        tag = None
        for line in lines[index:]:
            match = re.match(r"\s*crossover_mhz_(\w+)\s*=", line)
            if match:
                tag = match.group(1)
                break
        if len(rows) < 2 or tag is None:
            raise PlotError(f"{path}, line {index}: loop gain table without rows or figures")
        table = np.array(rows)
        if np.any(table[:, 1] <= 0):
            raise PlotError(f"{path}: loop gain of tag {tag} is not a positive magnitude")
        tables.append((tag, table))
    if not tables:
        raise PlotError(f"{path} holds no tone_mhz gain phase table")
    return tables


# FIGURES

def new_figure():
    return plt.figure(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)


def save(figure, out, name):
    path = Path(out) / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def plot_corners(tables, columns, min_rows, style, ylabel, out, name, zero_line=False):
    """One curve a corner from each corner's table, the first column against the input."""
    figure = new_figure()
    axes = figure.add_subplot()
    for corner in CORNERS:
        table = read_csv(tables(corner), columns, min_rows)
        axes.plot(table[:, 0], table[:, 1], style, markersize=3, color=CORNER_COLOURS[corner], label=corner)
    if zero_line:
        axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlabel("input (V)")
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    save(figure, out, name)


def plot_frequency(model_out, out):
    plot_corners(lambda corner: run_folder(model_out, "model", corner) / "table.csv",
                 ("vin_v", "freq_mhz"), MODEL_ROWS, "o-", "ring frequency (MHz)", out,
                 "freq_vs_input.png")


def plot_inl(folder, out):
    plot_corners(lambda corner: Path(folder) / f"inl_{corner}.csv", ("vin_v", "inl_pct_fs"), 2, "-",
                 "INL after two-point trim (% of full scale)", out, "inl.png", zero_line=True)


def plot_loop_gain(regulator_out, out):
    log = run_folder(regulator_out, "regulator", "tt") / "run.log"
    tables = loop_tables(log)
    figures = log_figures(log)
    figure = new_figure()
    magnitude, phase = figure.subplots(2, 1, sharex=True)
    colours = iter(["tab:blue", "tab:orange", "tab:green", "tab:red"])
    for tag, table in tables:
        colour = next(colours, "tab:gray")
        crossover = figure_from(figures, f"crossover_mhz_{tag}", log)
        margin = figure_from(figures, f"phase_margin_deg_{tag}", log)
        label = f"input {int(tag) / 1000:g} V" if tag.isdigit() else tag
        if crossover > 0:
            label += f", {crossover:.2f} MHz, margin {margin:.1f} deg"
        else:
            label += ", no crossover among the tones"
        magnitude.semilogx(table[:, 0], 20 * np.log10(table[:, 1]), "o-", markersize=3, color=colour, label=label)
        phase.semilogx(table[:, 0], table[:, 2], "o-", markersize=3, color=colour)
        if crossover > 0:
            magnitude.axvline(crossover, color=colour, linestyle=":", linewidth=1)
            phase.axvline(crossover, color=colour, linestyle=":", linewidth=1)
            magnitude.plot([crossover], [0], "x", color=colour)
            phase.plot([crossover], [margin - 180], "x", color=colour)
    magnitude.axhline(0, color="black", linewidth=0.6)
    phase.axhline(-180, color="black", linewidth=0.6)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (MHz)")
    phase.set_ylim(min(-190, phase.get_ylim()[0]), max(-45, phase.get_ylim()[1]))
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    phase.xaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    phase.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    phase.set_xticks([0.5, 1, 2, 5])
    magnitude.legend(fontsize=8)
    figure.tight_layout()
    save(figure, out, "regulator_loop_gain.png")


def plot_startup(converter_out, out):
    folder = run_folder(converter_out, "converter", "tt")
    waves = read_wrdata(folder / "converter.dat")
    if "time" not in waves or "vring" not in waves:
        raise PlotError(f"{folder / 'converter.dat'} has no time or vring column")
    supply_time, supply = source_pwl(folder / "run.sp", "vdd")
    settle = figure_from(log_figures(folder / "post.log"), "rail_settle_us", folder / "post.log")

    time_us = waves["time"] * 1e6
    if time_us[-1] < STARTUP_END_US:
        raise PlotError(f"{folder / 'converter.dat'} ends at {time_us[-1]:.2f} us, before {STARTUP_END_US:g} us")
    shown = time_us <= STARTUP_END_US
    supply_us = np.append(supply_time * 1e6, STARTUP_END_US)
    supply = np.append(supply, supply[-1])

    figure = new_figure()
    axes = figure.add_subplot()
    axes.plot(supply_us, supply, color="tab:gray", label="vdd (bench source)")
    axes.plot(time_us[shown], waves["vring"][shown], color="tab:blue", linewidth=0.8, label="vring")
    axes.axvline(settle, color="tab:blue", linestyle=":", linewidth=1, label=f"vring settled, {settle:.2f} us")
    axes.set_xlim(0, STARTUP_END_US)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right")
    figure.tight_layout()
    save(figure, out, "startup.png")


def plot_layout(gds, lyp, out):
    try:
        import klayout.db as kdb
        import klayout.lay as klay
    except ImportError:
        raise PlotError("no klayout Python module (python3 -m pip install klayout)") from None
    import matplotlib.image

    gds, lyp = Path(gds), Path(lyp)
    for path in (gds, lyp):
        if not path.is_file():
            raise PlotError(f"no file {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PlotError(f"{gds} does not read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PlotError(f"{gds} has {len(tops)} top cells")
    top = tops[0]
    boxes = []
    for instance in top.each_inst():
        name = instance.cell.name
        if name in CELL_LABELS:
            boxes.append((name, instance.dbbox()))
    missing = sorted(set(CELL_LABELS) - {name for name, _ in boxes})
    if missing:
        raise PlotError(f"{gds}: no instance of {', '.join(missing)} in {top.name}")

    bounds = top.dbbox().enlarged(2.0, 2.0)
    figure = new_figure()
    axes = figure.add_subplot()
    axes.set_aspect("equal")
    axes.set_xlim(bounds.left, bounds.right)
    axes.set_ylim(bounds.bottom, bounds.top)
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    figure.tight_layout()
    figure.canvas.draw()
    corner = axes.get_window_extent()
    width = int(corner.width * LAYOUT_OVERSAMPLE)
    height = int(corner.height * LAYOUT_OVERSAMPLE)
    width = min(width, int(height * bounds.width() / bounds.height()))
    height = min(height, int(width * bounds.height() / bounds.width()))

    # Render exactly the bounds, so that the image maps onto the axes' micrometres.
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    if not view.load_layer_props(str(lyp)):
        raise PlotError(f"{lyp} does not load as layer properties")
    view.max_hier()
    pixels = view.get_pixels_with_options(width, height, 0, 0, 0, bounds)
    image = matplotlib.image.imread(io.BytesIO(pixels.to_png_data()), format="png")
    axes.imshow(image, extent=(bounds.left, bounds.right, bounds.bottom, bounds.top), interpolation="antialiased")

    for name, box in boxes:
        axes.add_patch(plt.Rectangle((box.left, box.bottom), box.width(), box.height(),
                                     fill=False, edgecolor="black", linestyle="--", linewidth=0.8))
        axes.annotate(CELL_LABELS[name], (box.center().x, box.center().y), ha="center", va="center",
                      fontsize=7, rotation=90 if box.height() > 2 * box.width() else 0,
                      bbox={"boxstyle": "round,pad=0.2", "facecolor": "white", "edgecolor": "none", "alpha": 0.8})
    save(figure, out, "core_layout.png")


# COMMAND LINE

def kit_lyp():
    root = os.environ.get("PDK_ROOT")
    return str(Path(root) / KIT_LYP) if root else None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", metavar="OUT", help="signoff --out folder of a model run at tt, ss and ff")
    parser.add_argument("--inl", metavar="DIR", help="folder of inl_CORNER.csv tables, vin_v,inl_pct_fs")
    parser.add_argument("--regulator", metavar="OUT", help="signoff --out folder of a regulator run at tt")
    parser.add_argument("--startup", metavar="OUT", help="signoff --out folder of a converter run at tt")
    parser.add_argument("--gds", help="drawn core")
    parser.add_argument("--lyp", default=kit_lyp(), help="KLayout layer properties (default: the kit's)")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    args = parser.parse_args(argv)

    jobs = []
    if args.model:
        jobs.append(lambda: plot_frequency(args.model, args.out))
    if args.inl:
        jobs.append(lambda: plot_inl(args.inl, args.out))
    if args.regulator:
        jobs.append(lambda: plot_loop_gain(args.regulator, args.out))
    if args.startup:
        jobs.append(lambda: plot_startup(args.startup, args.out))
    if args.gds:
        if not args.lyp:
            parser.error("--gds needs --lyp, or PDK_ROOT for the kit's layer properties")
        jobs.append(lambda: plot_layout(args.gds, args.lyp, args.out))
    if not jobs:
        parser.error("no input named, so nothing to plot")

    # Every plot is tried, so one bad input does not hide the state of the others.
    Path(args.out).mkdir(parents=True, exist_ok=True)
    status = 0
    for job in jobs:
        try:
            job()
        except PlotError as error:
            print(f"plots: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
