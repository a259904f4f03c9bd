import argparse
import json
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CHAIN = ("band_filter", "mixer")  # behind the LNA, in signal order
MODEL_FIGURES = ("gain_db", "nf_db", "iip3_dbm")
BENCH_NF = "nf_bench_db"  # the noise bench's own figure, which the model bench prints beside its own


class BudgetError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    name: str
    gain_db: float
    nf_db: float
    iip3_dbm: float  # inf for a linear stage
    source: str


def passive(name, loss_db, source):
    """A matched passive stage at 290 K, whose noise figure equals its loss and which adds no intermodulation."""
    return Stage(name, -loss_db, loss_db, math.inf, source)


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BudgetError(f"{what} is {value!r}, not a finite number")
    return float(value)


# CASCADE

def cascade(stages):
    """Gain, noise figure (Friis) and input intercept (in linear power) of stages in signal order."""
    if not stages:
        raise BudgetError("the chain has no stages")
    gain = 1.0
    factor = 1.0
    inverse_iip3 = 0.0  # 1/mW
    for index, stage in enumerate(stages):
        stage_factor = 10 ** (stage.nf_db / 10)
        factor = stage_factor if index == 0 else factor + (stage_factor - 1) / gain
        if not math.isinf(stage.iip3_dbm):
            inverse_iip3 += gain / 10 ** (stage.iip3_dbm / 10)
        gain *= 10 ** (stage.gain_db / 10)
    iip3_dbm = math.inf if inverse_iip3 == 0 else -10 * math.log10(inverse_iip3)
    return 10 * math.log10(gain), 10 * math.log10(factor), iip3_dbm


# INPUTS

def read_chain(path):
    """The stages behind the LNA and the receiver's targets, from the assumptions file."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"no assumptions file {path}")
    try:
        settings = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{path}: {error}") from None

    entries = settings.get("stage", [])
    names = [entry.get("name") for entry in entries]
    if tuple(names) != CHAIN:
        raise BudgetError(f"{path} gives the stages {', '.join(map(str, names)) or 'none'}, "
                          f"not {', '.join(CHAIN)} in that order")
    stages = []
    for entry in entries:
        name = entry["name"]
        source = entry.get("source")
        if not isinstance(source, str) or not source.strip():
            raise BudgetError(f"{path}: stage {name} has no source")
        keys = set(entry) - {"name", "source"}
        if keys == {"loss_db"}:
            stages.append(passive(name, number(entry["loss_db"], f"{name} loss_db"), source))
        elif keys == set(MODEL_FIGURES):
            stages.append(Stage(name, *(number(entry[key], f"{name} {key}") for key in MODEL_FIGURES), source))
        else:
            raise BudgetError(f"{path}: stage {name} must give loss_db alone or exactly "
                              f"{', '.join(MODEL_FIGURES)}, not {', '.join(sorted(keys)) or 'nothing'}")

    targets = settings.get("target", {})
    try:
        target = {key: (number(targets[key]["value"], f"target {key}"), targets[key]["source"])
                  for key in ("nf_db", "iip3_dbm")}
    except (KeyError, TypeError):
        raise BudgetError(f"{path} needs [target.nf_db] and [target.iip3_dbm], each with value and source") from None
    return stages, target


def read_model(path):
    """The corner, the LNA stage and the noise bench's noise figure from one model.json of the model bench."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"no model figures {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BudgetError(f"{path} is not JSON: {error}") from None
    corner = data.get("corner") if isinstance(data, dict) else None
    figures = data.get("figures") if isinstance(data, dict) else None
    if not isinstance(corner, str) or not corner.strip():
        raise BudgetError(f"{path} names no corner")
    if not isinstance(figures, dict):
        raise BudgetError(f"{path} holds no figures")
    missing = [name for name in (*MODEL_FIGURES, BENCH_NF) if name not in figures]
    if missing:
        raise BudgetError(f"{path} has no {', '.join(missing)}")
    values = [number(figures[name], f"{path} {name}") for name in MODEL_FIGURES]
    bench_nf = number(figures[BENCH_NF], f"{path} {BENCH_NF}")
    return corner, Stage("lna", *values, "the model bench at this corner"), bench_nf


# TABLE

def worst(results, key, highest):
    """The corner whose figure is the highest (or the lowest) of all, the first one on a tie."""
    pick = max if highest else min
    return pick(results, key=lambda corner: results[corner][key])


def budget(models, stages):
    """{corner: figures} of the LNA alone and of the whole receiver."""
    results = {}
    for corner, lna, bench_nf in models:
        if corner in results:
            raise BudgetError(f"corner {corner} is given twice")
        gain, nf, iip3 = cascade([lna, *stages])
        results[corner] = {"lna_gain_db": lna.gain_db, "lna_nf_db": lna.nf_db, "lna_nf_bench_db": bench_nf,
                           "lna_iip3_dbm": lna.iip3_dbm, "gain_db": gain, "nf_db": nf, "iip3_dbm": iip3}
    if not results:
        raise BudgetError("no corner to budget")
    return results


def iip3_text(value):
    return "none, linear" if math.isinf(value) else f"{value:.1f}"


def report(results, stages, target, title=""):
    lines = [title, ""] if title else []
    lines += ["LNA figures come from the Verilog-A model at each corner (`signoff sim signoff/impadine.toml model`). "
              "The noise bench's figure on the transistors, from the same run, stands beside the model's, and the "
              "cascade uses the model's. The stages behind the LNA are the assumptions below.", "",
              "| Corner | LNA gain (dB) | LNA NF, model (dB) | LNA NF, noise bench (dB) | LNA IIP3 (dBm) "
              "| Receiver gain (dB) | Receiver NF (dB) | Receiver IIP3 (dBm) |",
              "|---|---|---|---|---|---|---|---|"]
    for corner, row in results.items():
        lines.append(f"| {corner} | {row['lna_gain_db']:.2f} | {row['lna_nf_db']:.2f} | {row['lna_nf_bench_db']:.2f} "
                     f"| {row['lna_iip3_dbm']:.2f} | {row['gain_db']:.2f} | {row['nf_db']:.2f} "
                     f"| {row['iip3_dbm']:.2f} |")

    lines += ["", "| Stage | Gain (dB) | NF (dB) | IIP3 (dBm) | Source |", "|---|---|---|---|---|"]
    for stage in stages:
        lines.append(f"| {stage.name} | {stage.gain_db:.1f} | {stage.nf_db:.1f} | {iip3_text(stage.iip3_dbm)} "
                     f"| {stage.source} |")

    lines += ["", "| Receiver figure | Worst | Where | Target | Target source |", "|---|---|---|---|---|"]
    misses = 0
    for key, label, highest, unit in (("nf_db", "Noise figure", True, "dB"), ("iip3_dbm", "IIP3", False, "dBm")):
        corner = worst(results, key, highest)
        value = results[corner][key]
        limit, source = target[key]
        met = value <= limit if highest else value >= limit
        misses += not met
        text = f"{value:.2f} {unit}" if met else f"**{value:.2f} {unit} (missed)**"
        lines.append(f"| {label} | {text} | {corner} | {'at most' if highest else 'at least'} {limit:g} {unit} "
                     f"| {source} |")
    lines += ["", f"{misses} of the receiver figures miss their target."]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m impadine.budget",
                                     description="Receiver noise figure and IIP3 at each corner from the model "
                                                 "bench's figures and the stages behind the LNA.")
    parser.add_argument("assumptions", help="the stages behind the LNA and the receiver targets (TOML)")
    parser.add_argument("models", nargs="+", help="model.json of the model bench, one a corner")
    parser.add_argument("--title", default="", help="a line printed above the tables")
    parser.add_argument("--output", help="also write the tables here, only when every input reads")
    options = parser.parse_args(arguments)
    try:
        stages, target = read_chain(options.assumptions)
        text = report(budget([read_model(path) for path in options.models], stages), stages, target, options.title)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    if options.output:
        Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
