"""Third-order intercept from the two-tone bench, by Fourier over whole common periods of both tones."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from impadine import records, tone

TONES = {"low": 2.13e9, "high": 2.15e9}
PRODUCTS = {"low": 2.11e9, "high": 2.17e9}  # 2 f_low - f_high and 2 f_high - f_low, beside their tones
COMMON_PERIOD = 100e-9  # 1 / 10 MHz, the greatest common divisor of all four
SETTLE = tone.SETTLE
SOURCE_OHM = 50.0
LOAD_OHM = 50.0
OUTPUT = "v(rfout)"
SOURCE = "v(source_open)"
SIDES = ("low", "high")


class TwoToneError(Exception):
    pass


def dbm(watts):
    if watts <= 0:
        raise TwoToneError("a tone has no power")
    return 10 * math.log10(watts / 1e-3)


# ONE RUN

def line_amplitude(time, values, frequency):
    """Peak amplitude at one frequency over the last common period, which holds a whole number of its cycles."""
    start = time[-1] - COMMON_PERIOD
    if start < SETTLE * (1 - 1e-9):
        raise TwoToneError(f"the record ends at {time[-1] * 1e9:.4g} ns, short of one common period of "
                           f"{COMMON_PERIOD * 1e9:g} ns after {SETTLE * 1e9:g} ns of settling")
    cycles = round(frequency * COMMON_PERIOD)
    try:
        amplitude, _ = tone.amplitude(time, values, frequency, settle=start, min_cycles=cycles)
    except tone.ToneError as error:
        raise TwoToneError(str(error)) from None
    return amplitude


def measure(path):
    """Available power of each tone, output power of each tone and of each third-order product, in dBm."""
    try:
        record = tone.read_record(path)
    except tone.ToneError as error:
        raise TwoToneError(str(error)) from None
    for name in (OUTPUT, SOURCE):
        if name not in record:
            raise TwoToneError(f"{path} has no column {name}")
    time = record["time"]
    figures = {}
    for side in SIDES:
        source = line_amplitude(time, record[SOURCE], TONES[side])
        figures[f"p_{side}_dbm"] = dbm(source ** 2 / (8 * SOURCE_OHM))
    for side in SIDES:
        output = line_amplitude(time, record[OUTPUT], TONES[side])
        figures[f"out_{side}_dbm"] = dbm(output ** 2 / (2 * LOAD_OHM))
    for side in SIDES:
        product = line_amplitude(time, record[OUTPUT], PRODUCTS[side])
        figures[f"im3_{side}_dbm"] = dbm(product ** 2 / (2 * LOAD_OHM))
    for side in SIDES:
        # Intercept at this power alone, for lines of slope 1 and 3 through the point.
        figures[f"iip3_{side}_dbm"] = (figures[f"p_{side}_dbm"]
                                       + (figures[f"out_{side}_dbm"] - figures[f"im3_{side}_dbm"]) / 2)
    return figures


# RECORD OF A POWER SWEEP

ROWS = tuple(f"{kind}_{side}" for kind in ("p", "out", "im3") for side in SIDES)
STEP_PARAMETER = "steps_per_cycle"
FUNDAMENTAL_SLOPE = (0.95, 1.05)
IM3_SLOPE = (2.8, 3.2)
POWER_TOLERANCE_DB = 0.05  # measured against set tone power; the step's interpolation loses 0.007 dB
STEP_TOLERANCE_DB = 0.5  # each product level, the bench's step against the finer one
MIN_POINTS = 3
LABELS = {"low": "2.11 GHz, with the 2.13 GHz tone", "high": "2.17 GHz, with the 2.15 GHz tone"}


def read_runs(path):
    """{where: {row: value}} of every run in signoff's values.csv."""
    try:
        values = records.read_values([path])
    except records.RecordError as error:
        raise TwoToneError(str(error)) from None
    runs = {}
    for where, row, value, _ in values:
        if row not in ROWS:
            continue
        run = runs.setdefault(where, {})
        if row in run:
            raise TwoToneError(f"{row} at {where} appears twice")
        run[row] = value
    for where, run in runs.items():
        missing = [row for row in ROWS if row not in run]
        if missing:
            raise TwoToneError(f"no {', '.join(missing)} at {where}")
    if not runs:
        raise TwoToneError(f"{path} holds no two-tone figures")
    return runs


def setting(where, name):
    """The value of NAME=VALUE in a place such as 'tt p_tone_dbm=-30.0 steps_per_cycle=64.0'."""
    for token in where.split()[1:]:
        key, _, value = token.partition("=")
        if key == name:
            try:
                return float(value)
            except ValueError:
                raise TwoToneError(f"{name} in {where!r} is not a number") from None
    raise TwoToneError(f"{where!r} does not give {name}")


def sweep(runs, steps, powers):
    """[{row: value}] of the runs at one step, one for each set tone power, in order of power."""
    points = sorted((run for where, run in runs.items() if setting(where, STEP_PARAMETER) == steps),
                    key=lambda run: run["p_low"])
    if len(points) != len(powers):
        raise TwoToneError(f"{len(points)} runs at {steps:g} steps a cycle for {len(powers)} tone powers")
    for point, power in zip(points, sorted(powers)):
        for side in SIDES:
            if abs(point[f"p_{side}"] - power) > POWER_TOLERANCE_DB:
                raise TwoToneError(f"the {side} tone of the run at {power:g} dBm and {steps:g} steps a cycle "
                                   f"measured {point[f'p_{side}']:.3f} dBm")
    return points


def fit_line(x, y):
    """Slope and intercept by least squares."""
    slope, intercept = np.polyfit(np.asarray(x, float), np.asarray(y, float), 1)
    return float(slope), float(intercept)


def intercepts(points):
    """{side: fit} with both slopes, the input power where the fitted lines cross, and any failure."""
    if len(points) < MIN_POINTS:
        raise TwoToneError(f"{len(points)} tone powers, fewer than {MIN_POINTS}")
    if len({round(point["p_low"], 3) for point in points}) != len(points):
        raise TwoToneError("two runs have the same tone power")
    fits = {}
    for side in SIDES:
        power = [point[f"p_{side}"] for point in points]
        fundamental_slope, fundamental_at_zero = fit_line(power, [point[f"out_{side}"] for point in points])
        im3_slope, im3_at_zero = fit_line(power, [point[f"im3_{side}"] for point in points])
        failures = []
        if not FUNDAMENTAL_SLOPE[0] <= fundamental_slope <= FUNDAMENTAL_SLOPE[1]:
            failures.append(f"fundamental slope {fundamental_slope:.3f} outside {FUNDAMENTAL_SLOPE[0]:g} to "
                            f"{FUNDAMENTAL_SLOPE[1]:g}")
        if not IM3_SLOPE[0] <= im3_slope <= IM3_SLOPE[1]:
            failures.append(f"IM3 slope {im3_slope:.3f} outside {IM3_SLOPE[0]:g} to {IM3_SLOPE[1]:g}")
        iip3 = None
        if im3_slope > fundamental_slope:
            iip3 = (fundamental_at_zero - im3_at_zero) / (im3_slope - fundamental_slope)
        else:
            failures.append("the fitted lines do not cross above the fundamental")
        fits[side] = {"fundamental_slope": fundamental_slope, "im3_slope": im3_slope, "iip3_dbm": iip3,
                      "failures": failures}
    return fits


def lowest_side(fits):
    """The side with the lower intercept, the first one on a tie, or None where a side has none."""
    if any(fits[side]["iip3_dbm"] is None for side in SIDES):
        return None
    return min(SIDES, key=lambda side: fits[side]["iip3_dbm"])


def step_changes(points, finer):
    """Largest change of a product level from the bench's step to the finer one, in dB, and where."""
    changes = [(abs(fine[f"im3_{side}"] - point[f"im3_{side}"]), side, point["p_low"])
               for point, fine in zip(points, finer) for side in SIDES]
    return max(changes)


def read_model_iip3(path):
    """figures.iip3_dbm of a model.json, or None with the reason where it can't be read."""
    path = Path(path)
    if not path.is_file():
        return None, f"no model figures {path}"
    try:
        value = json.loads(path.read_text())["figures"]["iip3_dbm"]
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError):
        return None, f"{path} holds no figures.iip3_dbm"
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return None, f"{path} gives iip3_dbm as {value!r}"
    return float(value), ""


def text(value, digits=2):
    return "missing" if value is None else f"{value:.{digits}f}"


def report(points, finer, steps, model_iip3, model_reason, title="", netlists=""):
    """Markdown of the sweep, the fits at both steps and the intercepts, and the list of failures."""
    lines = []
    for heading in (title, netlists):
        if heading:
            lines += [heading, ""]
    lines += [f"Two equal tones at 2.13 and 2.15 GHz at tt, with the fundamentals and the third-order products "
              f"taken by Fourier over the last 100 ns common period of each run, after 10 ns of settling. "
              f"The bias that iref sets through R_bias has a time constant of 4.3 us, so a shift of the bias "
              f"by rectification has not built up within the run.", "",
              f"| Tone power (dBm) | 2.13 GHz out (dBm) | 2.15 GHz out (dBm) | IM3 at 2.11 GHz (dBm) "
              f"| IM3 at 2.17 GHz (dBm) | IIP3 at this power alone, 2.11 / 2.17 GHz (dBm) |",
              "|---|---|---|---|---|---|"]
    for point in points:
        alone = [point[f"p_{side}"] + (point[f"out_{side}"] - point[f"im3_{side}"]) / 2 for side in SIDES]
        lines.append(f"| {(point['p_low'] + point['p_high']) / 2:.2f} | {point['out_low']:.2f} "
                     f"| {point['out_high']:.2f} | {point['im3_low']:.2f} | {point['im3_high']:.2f} "
                     f"| {alone[0]:.2f} / {alone[1]:.2f} |")

    fits, finer_fits = intercepts(points), intercepts(finer)
    lines += ["", "| Product | Steps a cycle | Fundamental slope | IM3 slope | IIP3 where the fitted lines cross (dBm) |",
              "|---|---|---|---|---|"]
    for side in SIDES:
        for count, fit in zip(steps, (fits[side], finer_fits[side])):
            lines.append(f"| {LABELS[side]} | {count:g} | {fit['fundamental_slope']:.3f} | {fit['im3_slope']:.3f} "
                         f"| {text(fit['iip3_dbm'])} |")

    if any(fit[side]["im3_slope"] > 3 for fit in (fits, finer_fits) for side in SIDES):
        lines += ["", "An IM3 slope above 3 puts the crossing of the fitted lines below the intercepts "
                  "at each power alone."]

    side = lowest_side(fits)
    two_tone = None if side is None else fits[side]["iip3_dbm"]
    difference = None if two_tone is None or model_iip3 is None else two_tone - model_iip3
    lines += ["", "| Figure | Value (dBm) | Netlist |", "|---|---|---|",
              f"| IIP3 from the two tones, worse product, {steps[0]:g} steps a cycle | {text(two_tone)} "
              f"| extracted core and bias |",
              f"| IIP3 from the model | {text(model_iip3)} | model |",
              f"| Two tones less model | {text(difference)} | |"]

    failures = [f"{LABELS[side]}: {failure}" for side in SIDES for failure in fits[side]["failures"]]
    change, side, power = step_changes(points, finer)
    lines += ["", f"The largest change of a product level from {steps[0]:g} to {steps[1]:g} steps a cycle is "
              f"{change:.2f} dB ({LABELS[side].split(',')[0]} at {power:.1f} dBm)."]
    if change > STEP_TOLERANCE_DB:
        failures.append(f"the product levels move {change:.2f} dB with the finer step, more than "
                        f"{STEP_TOLERANCE_DB:g} dB")
    if model_iip3 is None:
        failures.append(f"model IIP3 missing: {model_reason}")
    lines += ["", f"{len(failures)} failure{'' if len(failures) == 1 else 's'}."]
    lines += [f"- {failure}" for failure in failures]
    return "\n".join(lines) + "\n", len(failures)


def write_points(path, points, side):
    """Tone power, output fundamental and output product of one side, in dBm, one line a run."""
    lines = ["p_tone_dbm,fundamental_dbm,im3_dbm"]
    lines += [f"{point[f'p_{side}']:.4f},{point[f'out_{side}']:.4f},{point[f'im3_{side}']:.4f}" for point in points]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def numbers(text_list, what):
    try:
        return [float(item) for item in text_list.split(",")]
    except ValueError:
        raise TwoToneError(f"{what} {text_list!r} are not numbers") from None


def record(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m impadine.twotone record", description=__doc__)
    parser.add_argument("values", help="values.csv of signoff sim on the two_tone bench")
    parser.add_argument("--powers", required=True, help="the tone powers that were set, dBm, comma separated")
    parser.add_argument("--steps", required=True, help="the bench's steps a cycle and the finer check, as 64,128")
    parser.add_argument("--model", required=True, help="model.json of the model bench at the same corner")
    parser.add_argument("--config", help="the configuration, to name the netlists")
    parser.add_argument("--title", default="", help="a line printed above the tables")
    parser.add_argument("--output", required=True, help="the record to write")
    parser.add_argument("--csv", help="also the points of the worse product at the bench's step, for plots")
    options = parser.parse_args(arguments)
    try:
        powers = numbers(options.powers, "tone powers")
        steps = numbers(options.steps, "steps a cycle")
        if len(steps) != 2 or steps[1] <= steps[0]:
            raise TwoToneError(f"steps a cycle {options.steps!r} must be the bench's and a finer one")
        runs = read_runs(options.values)
        points, finer = (sweep(runs, count, powers) for count in steps)
        model_iip3, reason = read_model_iip3(options.model)
        names = records.netlists(options.config) if options.config else ""
        text_out, failures = report(points, finer, steps, model_iip3, reason, options.title, names)
    except (TwoToneError, records.RecordError) as error:
        # The record still names the failure, so that an old table never stands for a broken run.
        Path(options.output).write_text("\n\n".join(part for part in (options.title, f"No record: {error}.") if part)
                                        + "\n")
        print(f"twotone: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text_out)
    sys.stdout.write(text_out)
    if options.csv:
        write_points(options.csv, points, lowest_side(intercepts(points)) or SIDES[0])
    return 1 if failures else 0


def main(arguments):
    if arguments and arguments[0] == "record":
        return record(arguments[1:])
    return tone.post_main(arguments, measure, "two_tone.dat", "twotone", TwoToneError)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
