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
PAD = "v(rfin)"
SIDES = ("low", "high")
PAD_SPAN = 10e-9
NO_TONE = 1e-6  # V open-circuit, far below the 11 mV of a tone at -35 dBm


class TwoToneError(Exception):
    pass


def dbm(watts):
    if watts <= 0:
        raise TwoToneError("a tone has no power")
    return 10 * math.log10(watts / 1e-3)


# ONE RUN

def window_start(time):
    """Start of the last common period, which must begin after the settling time."""
    start = time[-1] - COMMON_PERIOD
    if start < SETTLE * (1 - 1e-9):
        raise TwoToneError(f"the record ends at {time[-1] * 1e9:.4g} ns, short of one common period of "
                           f"{COMMON_PERIOD * 1e9:g} ns after {SETTLE * 1e9:g} ns of settling")
    return start


def line_amplitude(time, values, frequency):
    """Peak amplitude at one frequency over the last common period, which holds a whole number of its cycles."""
    cycles = round(frequency * COMMON_PERIOD)
    try:
        amplitude, _ = tone.amplitude(time, values, frequency, settle=window_start(time), min_cycles=cycles)
    except tone.ToneError as error:
        raise TwoToneError(str(error)) from None
    return amplitude


def pad_average(time, values, start):
    """Hann-weighted average over PAD_SPAN from start.

    A plain average over 10 ns keeps up to 3% of a tone, because the span holds no whole number of its
    cycles. The window brings that below 1e-4, a few microvolts on the pad at the highest tone power.
    """
    count = 1024
    position = (np.arange(count) + 0.5) / count
    weights = 0.5 - 0.5 * np.cos(2 * np.pi * position)
    samples = np.interp(start + PAD_SPAN * position, time, values)
    return float(np.sum(weights * samples) / np.sum(weights))


def intercept(power, fundamental, im3):
    """Input power where lines of slope 1 and 3 through one point cross, all in dBm."""
    return power + (fundamental - im3) / 2


def measure(path):
    """Pad DC at the start and end of the window, and, where the tones are on, the available power of each
    tone and the output power of each tone and of each third-order product, in dBm."""
    try:
        record = tone.read_record(path)
    except tone.ToneError as error:
        raise TwoToneError(str(error)) from None
    for name in (OUTPUT, SOURCE, PAD):
        if name not in record:
            raise TwoToneError(f"{path} has no column {name}")
    time = record["time"]
    pad_start = pad_average(time, record[PAD], window_start(time))
    pad_end = pad_average(time, record[PAD], time[-1] - PAD_SPAN)
    figures = {"pad_start_mv": pad_start * 1e3, "pad_end_mv": pad_end * 1e3,
               "pad_drift_uv": (pad_end - pad_start) * 1e6}

    sources = {side: line_amplitude(time, record[SOURCE], TONES[side]) for side in SIDES}
    off = [side for side in SIDES if sources[side] < NO_TONE]
    if len(off) == len(SIDES):
        return figures
    if off:
        raise TwoToneError(f"the {off[0]} tone is off and the other is on")
    for side in SIDES:
        figures[f"p_{side}_dbm"] = dbm(sources[side] ** 2 / (8 * SOURCE_OHM))
    for side in SIDES:
        output = line_amplitude(time, record[OUTPUT], TONES[side])
        figures[f"out_{side}_dbm"] = dbm(output ** 2 / (2 * LOAD_OHM))
    for side in SIDES:
        product = line_amplitude(time, record[OUTPUT], PRODUCTS[side])
        figures[f"im3_{side}_dbm"] = dbm(product ** 2 / (2 * LOAD_OHM))
    for side in SIDES:
        figures[f"iip3_{side}_dbm"] = intercept(figures[f"p_{side}_dbm"], figures[f"out_{side}_dbm"],
                                                figures[f"im3_{side}_dbm"])
    return figures


# RECORD OF A POWER SWEEP

ROWS = tuple(f"{kind}_{side}" for kind in ("p", "out", "im3") for side in SIDES) + ("pad_drift",)
PAD_ROWS = ("pad_start", "pad_end", "pad_drift")
STEP_PARAMETER = "steps_per_cycle"
FUNDAMENTAL_SLOPE = (0.95, 1.05)
IM3_SLOPE = (2.8, 3.2)
POWER_TOLERANCE_DB = 0.05  # measured against set tone power; the step's interpolation loses 0.007 dB
STEP_TOLERANCE_DB = 0.5  # each product level, the bench's step against the finer one
PAD_DRIFT_LIMIT_UV = 50.0  # with no tone, over the window
MIN_POINTS = 3
LABELS = {"low": "2.11 GHz, with the 2.13 GHz tone", "high": "2.17 GHz, with the 2.15 GHz tone"}


def read_rows(path, names):
    """{where: {row: value}} of the named rows in signoff's values.csv, each place with all of them."""
    try:
        values = records.read_values([path])
    except records.RecordError as error:
        raise TwoToneError(str(error)) from None
    runs = {}
    for where, row, value, _ in values:
        if row not in names:
            continue
        run = runs.setdefault(where, {})
        if row in run:
            raise TwoToneError(f"{row} at {where} appears twice")
        run[row] = value
    for where, run in runs.items():
        missing = [row for row in names if row not in run]
        if missing:
            raise TwoToneError(f"no {', '.join(missing)} at {where}")
    return runs


def read_runs(path):
    """{where: {row: value}} of every two-tone run in signoff's values.csv."""
    runs = read_rows(path, ROWS)
    if not runs:
        raise TwoToneError(f"{path} holds no two-tone figures")
    return runs


def read_idle(path):
    """{row: value} of the pad's DC in the one run with no tone, or None with the reason where it can't be read."""
    try:
        runs = read_rows(path, PAD_ROWS)
    except TwoToneError as error:
        return None, str(error)
    if len(runs) != 1:
        return None, f"{path} holds {len(runs)} runs with the pad's DC, not one"
    (where, run), = runs.items()
    return run | {"where": where}, ""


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
    slope, intercept_at_zero = np.polyfit(np.asarray(x, float), np.asarray(y, float), 1)
    return float(slope), float(intercept_at_zero)


def customary(points):
    """{side: IIP3} from lines of slope 1 and 3 through the fundamental and the product at the lowest power.

    The fitted IM3 slopes of the transistors lie a little above 3, so the crossing of freely fitted lines
    moves with the powers chosen and with the time step, while this figure stays where the tones are smallest.
    """
    lowest = min(points, key=lambda point: point["p_low"])
    return {side: intercept(lowest[f"p_{side}"], lowest[f"out_{side}"], lowest[f"im3_{side}"]) for side in SIDES}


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


def worse_side(values):
    """The side with the lower intercept, the first one on a tie, or None where a side has none."""
    if any(values[side] is None for side in SIDES):
        return None
    return min(SIDES, key=lambda side: values[side])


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


def microvolts(value):
    """One decimal, without the sign of a drift that rounds to zero."""
    rounded = f"{value:.1f}"
    return "0.0" if rounded == "-0.0" else rounded


def short_label(side):
    return LABELS[side].split(",")[0]


def report(points, finer, steps, model_iip3, model_reason, idle=None, idle_reason="", title="", netlists=""):
    """Markdown of the sweep, the intercepts at both steps, the pad's DC with no tone, and the list of failures."""
    lines = []
    for heading in (title, netlists):
        if heading:
            lines += [heading, ""]
    lowest_power = (points[0]["p_low"] + points[0]["p_high"]) / 2
    lines += [f"Two equal tones at 2.13 and 2.15 GHz at tt, with the fundamentals and the third-order products "
              f"taken by Fourier over the last 100 ns common period of each run, after 10 ns of settling. "
              f"The bias that iref sets through R_bias has a time constant of 4.3 us, so a shift of the bias "
              f"by rectification has not built up within the run. The pad drift is the pad's average over the "
              f"last 10 ns of the window less that over its first 10 ns.", "",
              f"| Tone power (dBm) | 2.13 GHz out (dBm) | 2.15 GHz out (dBm) | IM3 at 2.11 GHz (dBm) "
              f"| IM3 at 2.17 GHz (dBm) | IIP3 at this power alone, 2.11 / 2.17 GHz (dBm) "
              f"| Pad drift, {steps[0]:g} / {steps[1]:g} steps a cycle (uV) |",
              "|---|---|---|---|---|---|---|"]
    for point, fine in zip(points, finer):
        alone = [intercept(point[f"p_{side}"], point[f"out_{side}"], point[f"im3_{side}"]) for side in SIDES]
        lines.append(f"| {(point['p_low'] + point['p_high']) / 2:.2f} | {point['out_low']:.2f} "
                     f"| {point['out_high']:.2f} | {point['im3_low']:.2f} | {point['im3_high']:.2f} "
                     f"| {alone[0]:.2f} / {alone[1]:.2f} | {microvolts(point['pad_drift'])} / "
                     f"{microvolts(fine['pad_drift'])} |")

    # HEADLINE
    headline, finer_headline = customary(points), customary(finer)
    fits, finer_fits = intercepts(points), intercepts(finer)
    lines += ["", f"The IIP3 is read from lines of slope 1 and 3 through the fundamental and the product at the "
              f"lowest tone power ({lowest_power:.2f} dBm), for each product. The crossing of freely fitted lines "
              f"is given beside it for comparison.", "",
              "| IIP3 (dBm) | Steps a cycle | 2.11 GHz product | 2.17 GHz product | Worse |", "|---|---|---|---|---|"]
    for label, pair in (("Slope 1 and 3 at the lowest power", (headline, finer_headline)),
                        ("Crossing of the fitted lines", ({side: fits[side]["iip3_dbm"] for side in SIDES},
                                                          {side: finer_fits[side]["iip3_dbm"] for side in SIDES}))):
        for count, values in zip(steps, pair):
            side = worse_side(values)
            worse = None if side is None else values[side]
            lines.append(f"| {label} | {count:g} | {text(values['low'])} | {text(values['high'])} | {text(worse)} |")

    lines += ["", "| Product | Steps a cycle | Fundamental slope | IM3 slope |", "|---|---|---|---|"]
    for side in SIDES:
        for count, fit in zip(steps, (fits[side], finer_fits[side])):
            lines.append(f"| {LABELS[side]} | {count:g} | {fit['fundamental_slope']:.3f} | {fit['im3_slope']:.3f} |")
    if any(fit[side]["im3_slope"] > 3 for fit in (fits, finer_fits) for side in SIDES):
        lines += ["", "An IM3 slope above 3 puts the crossing of the fitted lines below the intercept at the "
                  "lowest power."]

    # AGAINST THE MODEL
    side = worse_side(headline)
    two_tone = headline[side]
    difference = None if model_iip3 is None else two_tone - model_iip3
    lines += ["", "| Figure | Value (dBm) | Netlist |", "|---|---|---|",
              f"| IIP3 from the two tones, worse product ({short_label(side)}), {steps[0]:g} steps a cycle "
              f"| {text(two_tone)} | extracted cells |",
              f"| IIP3 from the model | {text(model_iip3)} | model |",
              f"| Two tones less model | {text(difference)} | |"]

    # TIME STEP
    failures = [f"{LABELS[side]}: {failure}" for side in SIDES for failure in fits[side]["failures"]]
    change, side, power = step_changes(points, finer)
    headline_change = max(abs(finer_headline[side] - headline[side]) for side in SIDES)
    lines += ["", f"The largest change of a product level from {steps[0]:g} to {steps[1]:g} steps a cycle is "
              f"{change:.2f} dB ({short_label(side)} at {power:.1f} dBm), and the IIP3 at the lowest power "
              f"moves {headline_change:.2f} dB."]
    if change > STEP_TOLERANCE_DB:
        failures.append(f"the product levels move {change:.2f} dB with the finer step, more than "
                        f"{STEP_TOLERANCE_DB:g} dB")

    # PAD DC WITH NO TONE
    if idle is not None:
        lines += ["", f"The same deck with both tones off (`{idle['where']}`) shows whether the pad's DC holds "
                  f"over the window without drive.", "",
                  "| Run | Pad average, first 10 ns (mV) | Pad average, last 10 ns (mV) | Drift (uV) |",
                  "|---|---|---|---|",
                  f"| No tone | {idle['pad_start']:.3f} | {idle['pad_end']:.3f} | {microvolts(idle['pad_drift'])} |"]
        if abs(idle["pad_drift"]) > PAD_DRIFT_LIMIT_UV:
            failures.append(f"with no tone the pad moves {idle['pad_drift']:.1f} uV over the window, more than "
                            f"{PAD_DRIFT_LIMIT_UV:g} uV")
    elif idle_reason:
        failures.append(f"pad DC with no tone missing: {idle_reason}")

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
    parser = argparse.ArgumentParser(prog="python3 -m impadine.twotone record",
                                     description="Write the two-tone record from signoff's values.csv.")
    parser.add_argument("values", help="values.csv of signoff sim on the two_tone bench")
    parser.add_argument("--powers", required=True, help="the tone powers that were set, dBm, comma separated")
    parser.add_argument("--steps", required=True, help="the bench's steps a cycle and the finer check, as 64,128")
    parser.add_argument("--model", required=True, help="model.json of the model bench at the same corner")
    parser.add_argument("--idle", help="values.csv of the same bench with both tones off")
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
        idle, idle_reason = read_idle(options.idle) if options.idle else (None, "")
        names = records.netlists(options.config) if options.config else ""
        text_out, failures = report(points, finer, steps, model_iip3, reason, idle, idle_reason, options.title,
                                    names)
    except (TwoToneError, records.RecordError) as error:
        # The record still names the failure, so that an old table never stands for a broken run.
        Path(options.output).write_text("\n\n".join(part for part in (options.title, f"No record: {error}.") if part)
                                        + "\n")
        print(f"twotone: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text_out)
    sys.stdout.write(text_out)
    if options.csv:
        write_points(options.csv, points, worse_side(customary(points)))
    return 1 if failures else 0


def main(arguments):
    if arguments and arguments[0] == "record":
        return record(arguments[1:])
    return tone.post_main(arguments, measure, "two_tone.dat", "twotone", TwoToneError)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
