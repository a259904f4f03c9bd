import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")


class RecordError(Exception):
    pass


# INPUTS

def read_limits(config):
    """{row: (about, min, max, unit)} of the [[spec]] rows of a configuration."""
    path = Path(config)
    if not path.is_file():
        raise RecordError(f"no configuration {path}")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}") from None
    if not rows:
        raise RecordError(f"{path} has no [[spec]] rows")
    return {row["name"]: (row.get("about", row["name"]), row.get("min"), row.get("max"), row.get("unit", ""))
            for row in rows}


def read_values(paths, case=""):
    """[(where, row, value, netlist)] from signoff's values.csv files, with the case added to each place."""
    values = []
    for path in map(Path, paths):
        if not path.is_file():
            raise RecordError(f"no values file {path}")
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if tuple(reader.fieldnames or ()) != COLUMNS:
                raise RecordError(f"{path} does not have the columns {', '.join(COLUMNS)}")
            for number, line in enumerate(reader, start=2):
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise RecordError(f"{path} line {number}: {line['value']!r} is not a number") from None
                if not math.isfinite(value):
                    raise RecordError(f"{path} line {number}: {line['row']} is {value}")
                where = " ".join(part for part in (line["where"], case) if part)
                values.append((where, line["row"], value, line["netlist"]))
    if not values:
        raise RecordError("the values files hold no figures")
    return values


# TABLE

def meets(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(low, high):
    return " and ".join(([f"at least {low:g}"] if low is not None else []) +
                        ([f"at most {high:g}"] if high is not None else []))


def netlists(config):
    """A line that names the cells simulated from their layouts and those simulated as schematics."""
    settings = tomllib.loads(Path(config).read_text())
    cells = settings.get("library", {}).get("cells", [])
    drawn = [cell["name"] for cell in settings.get("cell", []) if cell.get("layout")]
    if not cells:
        raise RecordError(f"{config} lists no cells")
    schematic = [cell for cell in cells if cell not in drawn]
    parts = ([f"{' and '.join(drawn)} extracted from their layouts"] if drawn else []) + \
            ([f"{' and '.join(schematic)} as schematics"] if schematic else [])
    return "Netlists: " + ", ".join(parts) + "."


def table(values, limits, rows):
    """Markdown: one line a place, one column a row, each cell marked where it misses its limit."""
    unknown = [row for row in rows if row not in limits]
    if unknown:
        raise RecordError(f"no limit for {', '.join(unknown)}")
    places, cells = [], {}
    for where, row, value, _ in values:
        if row not in rows:
            continue
        if where not in places:
            places.append(where)
        if (where, row) in cells:
            raise RecordError(f"{row} at {where} appears twice")
        cells[where, row] = value
    missing = [f"{row} at {where}" for where in places for row in rows if (where, row) not in cells]
    if not places or missing:
        raise RecordError(f"no figure for {', '.join(missing[:3]) or ', '.join(rows)}")

    lines = ["| Where | " + " | ".join(row + (f" ({limits[row][3]})" if limits[row][3] else "") for row in rows)
             + " |",
             "|---" * (len(rows) + 1) + "|",
             "| Limit | " + " | ".join(limit_text(*limits[row][1:3]) for row in rows) + " |"]
    misses = 0
    for where in places:
        texts = []
        for row in rows:
            value = cells[where, row]
            ok = meets(value, limits[row][1], limits[row][2])
            misses += not ok
            texts.append(f"{value:.4g}" if ok else f"**{value:.4g} (missed)**")
        lines.append(f"| {where} | " + " | ".join(texts) + " |")
    return "\n".join(lines) + "\n", misses


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m impadine.records",
                                     description="Table of recorded runs from the values.csv files of signoff sim.")
    parser.add_argument("config", help="the configuration whose [[spec]] rows give the limits")
    parser.add_argument("rows", help="rows to tabulate, comma separated, in order")
    parser.add_argument("--title", default="", help="a line printed above the table")
    parser.add_argument("--values", nargs=2, action="append", required=True, metavar=("CASE", "CSV"),
                        help="a values.csv file and the case that its runs had ('-' for none); may repeat")
    options = parser.parse_args(arguments)
    try:
        values = []
        for case, path in options.values:
            values += read_values([path], "" if case == "-" else case)
        text, misses = table(values, read_limits(options.config), options.rows.split(","))
        names = netlists(options.config)
    except RecordError as error:
        sys.exit(f"records: {error}")
    if options.title:
        print(options.title + "\n")
    print(names + "\n")
    sys.stdout.write(text)
    print(f"\n{misses} of the cells miss their limit.")


if __name__ == "__main__":
    main()
