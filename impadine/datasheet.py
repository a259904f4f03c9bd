import argparse
import csv
import json
import math
import sys
from pathlib import Path

import numpy as np

from impadine import tone

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
BAND = (2.11e9, 2.17e9)
PLOTS = ("sp", "noise", "compression", "two_tone", "layout")
CELLS = ("lna_core", "lna_bias", "lna_padcap", "lna_outmatch")

SP_FILE = "curves_sp.dat"
SP_COLUMNS = ("s11_db", "s21_db", "s12_db", "s22_db")
NOISE_FILE = "curves_noise.dat"
NOISE_COLUMNS = ("nf_db",)
MODEL_FILE = "model.json"
MODEL_FIGURES = ("gain_db", "iip3_dbm", "p1db_in_dbm", "transistor_gain_db", "transistor_p1db_in_dbm")
SWEEPS = ("transistor", "model")
SWEEP_KEYS = ("p_available_dbm", "gain_db")
TWO_TONE_COLUMNS = ("p_tone_dbm", "fundamental_dbm", "im3_dbm")

# Drawing layers of the kit's GDS, bottom up; contacts and vias are left out because they only add dots.
LAYERS = (
    ("dnwell", (64, 18), "#c8b4e6"),
    ("nwell", (64, 20), "#e6dcb4"),
    ("diff", (65, 20), "#5aa05a"),
    ("tap", (65, 44), "#2d7d2d"),
    ("poly", (66, 20), "#d23c3c"),
    ("li1", (67, 20), "#8c64c8"),
    ("met1", (68, 20), "#3c78d2"),
    ("met2", (69, 20), "#d28c3c"),
    ("met3", (70, 20), "#3cb4b4"),
    ("capm", (89, 44), "#b43c8c"),
    ("met4", (71, 20), "#787878"),
    ("met5", (72, 20), "#505050"),
)
LABEL_LAYERS = ((67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (72, 5))

CORNER_COLOURS = {"tt": "black", "slow_hot": "tab:red", "slow_cold": "tab:blue", "fast_cold": "tab:green"}
SP_COLOURS = {"s11_db": "tab:blue", "s21_db": "tab:red", "s12_db": "tab:gray", "s22_db": "tab:green"}
SP_STYLES = {"tt": "-", "slow_hot": "--", "slow_cold": ":", "fast_cold": "-."}
FIGURE_SIZE = (6.4, 4.0)
DPI = 100


class DatasheetError(Exception):
    pass


# CURVES

def read_curves(path, columns):
    """Frequency and the named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no curve file {path}")
    try:
        record = tone.read_record(path, "frequency")
    except tone.ToneError as error:
        raise DatasheetError(str(error)) from None
    if len(record["frequency"]) < 2:
        raise DatasheetError(f"{path} holds fewer than two points")
    missing = [column for column in columns if column not in record]
    if missing:
        raise DatasheetError(f"{path} has no column {', '.join(missing)}")
    return {name: record[name] for name in ("frequency",) + tuple(columns)}


def read_corners(folder, file, columns, corners=CORNERS):
    """{corner: curves} from the run folders FOLDER/CORNER/FILE that signoff sim leaves."""
    return {corner: read_curves(Path(folder) / corner / file, columns) for corner in corners}


def band_worst(curves, column, worst, band=BAND):
    """Lowest ("min") or highest ("max") value of a column inside the band, and its frequency."""
    if worst not in ("min", "max"):
        raise DatasheetError(f"worst must be min or max, not {worst!r}")
    frequency = curves["frequency"]
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if not inside.any():
        raise DatasheetError(f"no point of {column} lies in the band")
    values = curves[column][inside]
    index = int(np.argmin(values) if worst == "min" else np.argmax(values))
    return float(values[index]), float(frequency[inside][index])


# MODEL BENCH

def finite(value, what, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{path}: {what} is {value!r}, not a finite number")
    return float(value)


def read_model(path, corner):
    """Figures and power sweeps of one corner's model.json, checked for shape."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no model record {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(record, dict) or record.get("corner") != corner:
        raise DatasheetError(f"{path} is not a model record of corner {corner}")
    figures, sweeps = record.get("figures"), record.get("sweeps")
    if not isinstance(figures, dict) or not isinstance(sweeps, dict):
        raise DatasheetError(f"{path} has no figures or no sweeps")
    result = {"corner": corner, "figures": {}, "sweeps": {}}
    for name in MODEL_FIGURES:
        result["figures"][name] = finite(figures.get(name), f"figure {name}", path)
    for sweep in SWEEPS:
        entry = sweeps.get(sweep)
        if not isinstance(entry, dict):
            raise DatasheetError(f"{path} has no {sweep} sweep")
        columns = {}
        for key in SWEEP_KEYS:
            values = entry.get(key)
            if not isinstance(values, list) or len(values) < 3:
                raise DatasheetError(f"{path}: the {sweep} sweep has no list {key} of three or more points")
            columns[key] = np.array([finite(value, f"{sweep} {key}", path) for value in values])
        if len(columns["p_available_dbm"]) != len(columns["gain_db"]):
            raise DatasheetError(f"{path}: the {sweep} sweep has {len(columns['p_available_dbm'])} powers and "
                                 f"{len(columns['gain_db'])} gains")
        if np.any(np.diff(columns["p_available_dbm"]) <= 0):
            raise DatasheetError(f"{path}: the {sweep} sweep has power that does not rise")
        result["sweeps"][sweep] = columns
    return result


def read_models(folder, corners):
    return {corner: read_model(Path(folder) / corner / MODEL_FILE, corner) for corner in corners}


# TWO-TONE RECORD

def read_two_tone(path):
    """Columns of the two-tone record: power of each input tone, output fundamental and output IM3, in dBm."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no two-tone record {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != TWO_TONE_COLUMNS:
            raise DatasheetError(f"{path} does not have the columns {', '.join(TWO_TONE_COLUMNS)}")
        rows = []
        for line_number, line in enumerate(reader, start=2):
            try:
                rows.append([float(line[column]) for column in TWO_TONE_COLUMNS])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path} line {line_number} is not numeric") from None
    if len(rows) < 2:
        raise DatasheetError(f"{path} holds fewer than two points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{path} has tone power that does not rise")
    return {column: data[:, index] for index, column in enumerate(TWO_TONE_COLUMNS)}


def model_tone_lines(p_tone_dbm, gain_db, iip3_dbm):
    """Output fundamental and IM3 of the model's straight lines, G + Pin and 3 Pin - 2 IIP3 + G."""
    p_tone_dbm = np.asarray(p_tone_dbm, dtype=float)
    return gain_db + p_tone_dbm, 3 * p_tone_dbm - 2 * iip3_dbm + gain_db


def tone_intercepts(points):
    """Input-referred IIP3 at each two-tone point, Pin + (fundamental - IM3) / 2."""
    return points["p_tone_dbm"] + (points["fundamental_dbm"] - points["im3_dbm"]) / 2


# DRAWN CELLS

def read_cell(path, cell):
    """Merged polygons of the main layers (in um), the port labels and the bounding box of a drawn cell."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not layout.has_cell(cell):
        raise DatasheetError(f"{path} has no cell {cell}")
    top = layout.cell(cell)
    scale = layout.dbu
    layers = {}
    for name, (layer, datatype), _ in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        polygons = []
        for polygon in region.each():
            points = [(point.x * scale, point.y * scale) for point in polygon.to_simple_polygon().each_point()]
            polygons.append(np.array(points))
        if polygons:
            layers[name] = polygons
    if not layers:
        raise DatasheetError(f"{cell} in {path} has no shapes on the main layers")
    labels = []
    for layer, datatype in LABEL_LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.append((shape.text.string, shape.text.x * scale, shape.text.y * scale))
    box = top.dbbox()
    return {"cell": cell, "layers": layers, "labels": sorted(set(labels)),
            "bbox": (box.left, box.bottom, box.right, box.top)}


def cell_size(cell):
    """Width, height and area of the bounding box, in um and um^2."""
    left, bottom, right, top = cell["bbox"]
    return right - left, top - bottom, (right - left) * (top - bottom)


# PLOTS

def figure(rows=1, columns=1, size=FIGURE_SIZE):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt.subplots(rows, columns, figsize=size, dpi=DPI, squeeze=False)


def save(fig, path, caption):
    fig.text(0.01, 0.01, caption, fontsize=7, color="dimgray", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    import matplotlib.pyplot as plt
    plt.close(fig)
    return path


def shade_band(axis):
    axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="gold", alpha=0.3, lw=0)


def plot_sp(curves, path, caption):
    fig, axes = figure()
    axis = axes[0][0]
    shade_band(axis)
    for corner, curve in curves.items():
        for column in SP_COLUMNS:
            label = column[:3].upper() if corner == next(iter(curves)) else None
            axis.plot(curve["frequency"] / 1e9, curve[column], SP_STYLES.get(corner, "-"),
                      color=SP_COLOURS[column], lw=1, label=label)
    for corner in curves:
        axis.plot([], [], SP_STYLES.get(corner, "-"), color="black", lw=1, label=corner)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_xlim(curves[next(iter(curves))]["frequency"][[0, -1]] / 1e9)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7, ncol=2, loc="lower right")
    axis.set_title("S-parameters", fontsize=10)
    return save(fig, path, caption)


def plot_noise(curves, path, caption):
    fig, axes = figure()
    axis = axes[0][0]
    shade_band(axis)
    for corner, curve in curves.items():
        axis.plot(curve["frequency"] / 1e9, curve["nf_db"], color=CORNER_COLOURS.get(corner), lw=1.2, label=corner)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Noise figure (dB)")
    axis.set_xlim(curves[next(iter(curves))]["frequency"][[0, -1]] / 1e9)
    axis.set_ylim(bottom=0)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Noise figure, 50 ohm source at 290 K", fontsize=10)
    return save(fig, path, caption)


def plot_compression(models, path, caption):
    count = len(models)
    columns = 1 if count == 1 else 2
    rows = math.ceil(count / columns)
    fig, axes = figure(rows, columns, FIGURE_SIZE if count == 1 else (7.6, 2.9 * rows + 0.4))
    for index, (corner, model) in enumerate(models.items()):
        axis = axes[index // columns][index % columns]
        for sweep, style in (("transistor", "-"), ("model", "--")):
            data = model["sweeps"][sweep]
            axis.plot(data["p_available_dbm"], data["gain_db"], style, color=CORNER_COLOURS.get(corner), lw=1.2,
                      label="transistors" if sweep == "transistor" else "model")
        figures = model["figures"]
        axis.axvline(figures["transistor_p1db_in_dbm"], color="gray", lw=0.8, ls="-")
        axis.axvline(figures["p1db_in_dbm"], color="gray", lw=0.8, ls="--")
        axis.set_title(f"{corner}: P1dB {figures['transistor_p1db_in_dbm']:.1f} dBm transistors, "
                       f"{figures['p1db_in_dbm']:.1f} dBm model", fontsize=8)
        axis.set_xlabel("Available input power (dBm)", fontsize=8)
        axis.set_ylabel("Gain (dB)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, lw=0.3)
        axis.legend(fontsize=7, loc="lower left")
    for index in range(count, rows * columns):
        axes[index // columns][index % columns].set_visible(False)
    return save(fig, path, caption)


def plot_two_tone(points, model, path, caption):
    fig, axes = figure()
    axis = axes[0][0]
    figures = model["figures"]
    power = np.linspace(points["p_tone_dbm"][0] - 5, max(figures["iip3_dbm"], points["p_tone_dbm"][-1]) + 2, 50)
    fundamental, im3 = model_tone_lines(power, figures["gain_db"], figures["iip3_dbm"])
    axis.plot(power, fundamental, "--", color="tab:blue", lw=1, label="model, fundamental")
    axis.plot(power, im3, "--", color="tab:red", lw=1, label=f"model, IM3 (IIP3 {figures['iip3_dbm']:.1f} dBm)")
    intercept = tone_intercepts(points)[0]
    axis.plot(points["p_tone_dbm"], points["fundamental_dbm"], "o", color="tab:blue", ms=4,
              label="transistors, fundamental")
    axis.plot(points["p_tone_dbm"], points["im3_dbm"], "s", color="tab:red", ms=4,
              label=f"transistors, IM3 (IIP3 {intercept:.1f} dBm at the lowest power)")
    axis.set_xlabel("Input power of each tone (dBm)")
    axis.set_ylabel("Output power (dBm)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7, loc="lower right")
    axis.set_title("Two tones at 2.13 and 2.15 GHz, tt", fontsize=10)
    return save(fig, path, caption)


def plot_layout(cell, path, caption):
    from matplotlib.collections import PolyCollection

    width, height, area = cell_size(cell)
    plot_width = min(5.0, 5.0 * width / height)
    plot_height = min(max(plot_width * height / width, 1.5), 5.0)
    fig, axes = figure(size=(plot_width + 1.4, plot_height + 1.1))
    axis = axes[0][0]
    colours = {name: colour for name, _, colour in LAYERS}
    for name, polygons in cell["layers"].items():
        axis.add_collection(PolyCollection(polygons, facecolors=colours[name], edgecolors="none", alpha=0.45,
                                           label=name))
    for text, x, y in cell["labels"]:
        axis.annotate(text, (x, y), fontsize=6, ha="center", va="center",
                      bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "none", "alpha": 0.8})
    left, bottom, right, top = cell["bbox"]
    axis.set_xlim(left, right)
    axis.set_ylim(bottom, top)
    axis.set_aspect("equal")
    axis.set_xlabel("um", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0), frameon=False)
    axis.set_title(f"{cell['cell']}: {width:.1f} by {height:.1f} um, {area:,.0f} um^2", fontsize=9)
    return save(fig, path, caption)


# COMMAND

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m impadine.datasheet",
                                     description="Datasheet plots from the curve benches, the model bench, the "
                                                 "two-tone record and the drawn cells.")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNG files")
    parser.add_argument("--plots", default=",".join(PLOTS), help=f"plots to make, comma separated, of {PLOTS}")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the curves")
    parser.add_argument("--sp", default="build/signoff/curves.sim.curves_sp/spec/curves_sp",
                        help="run folders of the S-parameter curves, one a corner")
    parser.add_argument("--noise", default="build/signoff/curves.sim.curves_noise/spec/curves_noise",
                        help="run folders of the noise-figure curves, one a corner")
    parser.add_argument("--curves-run", default="signoff sim records/curves.toml",
                        help="the command that made the curves, for the captions")
    parser.add_argument("--model", default="build/signoff/impadine.sim.model/spec/model",
                        help="run folders of the model bench, one a corner")
    parser.add_argument("--model-corners", default="tt", help="corners of the compression plot")
    parser.add_argument("--model-run", default="signoff sim signoff/impadine.toml model",
                        help="the command that made the model records, for the captions")
    parser.add_argument("--two-tone", default="build/records/two_tone.csv", help="the two-tone record")
    parser.add_argument("--two-tone-run", default="the extracted two-tone transient at tt",
                        help="what made the two-tone record, for the caption")
    parser.add_argument("--layout", default="build/layout", help="folder of the drawn cells' GDS files")
    options = parser.parse_args(arguments)

    plots = [plot for plot in options.plots.split(",") if plot]
    unknown = [plot for plot in plots if plot not in PLOTS]
    corners = [corner for corner in options.corners.split(",") if corner]
    model_corners = [corner for corner in options.model_corners.split(",") if corner]
    out = Path(options.out)
    extracted = "lna_core, lna_bias, lna_padcap and lna_outmatch extracted"
    try:
        if unknown or not plots:
            raise DatasheetError(f"unknown plot {', '.join(unknown)}" if unknown else "no plot asked for")
        if not corners or not model_corners:
            raise DatasheetError("no corner given")
        written = []
        if "sp" in plots:
            curves = read_corners(options.sp, SP_FILE, SP_COLUMNS, corners)
            written.append(plot_sp(curves, out / "s_parameters.png",
                                   f"{options.curves_run} curves_sp; {extracted}"))
            for corner, curve in curves.items():
                s21, f21 = band_worst(curve, "s21_db", "min")
                s11, f11 = band_worst(curve, "s11_db", "max")
                print(f"{corner}: S21 lowest in band {s21:.2f} dB at {f21 / 1e9:.3f} GHz, "
                      f"S11 highest {s11:.2f} dB at {f11 / 1e9:.3f} GHz")
        if "noise" in plots:
            curves = read_corners(options.noise, NOISE_FILE, NOISE_COLUMNS, corners)
            written.append(plot_noise(curves, out / "noise_figure.png",
                                      f"{options.curves_run} curves_noise; {extracted}"))
        if "compression" in plots:
            models = read_models(options.model, model_corners)
            written.append(plot_compression(models, out / "compression.png",
                                            f"{options.model_run}; model beside extracted transistors"))
        if "two_tone" in plots:
            model = read_model(Path(options.model) / "tt" / MODEL_FILE, "tt")
            points = read_two_tone(options.two_tone)
            written.append(plot_two_tone(points, model, out / "two_tone.png",
                                         f"points: {options.two_tone_run}; lines: {options.model_run}, tt"))
        if "layout" in plots:
            for name in CELLS:
                cell = read_cell(Path(options.layout) / f"{name}.gds", name)
                width, height, area = cell_size(cell)
                print(f"{name}: {width:.1f} by {height:.1f} um, {area:.0f} um^2")
                written.append(plot_layout(cell, out / f"{name}.png", f"make layout, {name}.gds"))
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
    for path in written:
        print(f"wrote {path} ({path.stat().st_size / 1024:.0f} kB)")


if __name__ == "__main__":
    main()
