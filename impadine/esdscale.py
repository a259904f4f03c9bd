import argparse
import re
import sys
from pathlib import Path

from impadine.diodes import is_diode
from impadine.heads import logical_lines

SIZE = re.compile(r"(?i)\b(area|perim)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
RS_INT = re.compile(r"(?i)\brs_int\s*=\s*'([^']*)'")
PAIR_NETS = {"vss", "sub"}  # the ground pair joins the cell's two grounds, in both directions


class ScaleError(Exception):
    pass


def scale_line(line, factor):
    """The diode line with its area and perimeter multiplied. rs_int is ohm um^2, so it stays."""
    found = {key.lower() for key, _ in SIZE.findall(line)}
    if found != {"area", "perim"}:
        raise ScaleError(f"no area and perim in {line.strip()!r}")

    def scaled(match):
        if not NUMBER.fullmatch(match[2]):
            raise ScaleError(f"{match[1]} is {match[2]!r}, not a number, in {line.strip()!r}")
        return f"{match[1]}={float(match[2]) * factor:.6g}"

    return SIZE.sub(scaled, line)


def in_pair(line):
    return {node.lower() for node in line.split()[1:3]} == PAIR_NETS


def scale(text, factor, pair=False):
    """The netlist with every kit diode scaled, or with pair set only those of the ground pair."""
    if not factor > 0:
        raise ScaleError(f"the factor is {factor}, not positive")
    lines, count = [], 0
    for line in logical_lines(text):
        if is_diode(line) and (not pair or in_pair(line)):
            line = scale_line(line, factor)
            count += 1
        lines.append(line)
    if not count:
        raise ScaleError("the netlist holds no kit diode between vss and sub" if pair else
                         "the netlist holds no kit diode")
    return "\n".join(lines) + "\n"


def add_series(text, additions):
    """The netlist with each named diode's series resistance raised by its expression in ohms. rs_int is
    ohm um^2, so the addition is multiplied by the diode's area."""
    lines, done = [], set()
    for line in logical_lines(text):
        name = line.split()[0].lower() if line.split() else ""
        if is_diode(line) and name in additions:
            sizes = {key.lower(): value for key, value in SIZE.findall(line)}
            if not NUMBER.fullmatch(sizes.get("area", "")):
                raise ScaleError(f"no numeric area in {line.strip()!r}")
            if len(RS_INT.findall(line)) != 1:
                raise ScaleError(f"no quoted rs_int in {line.strip()!r}")
            line = RS_INT.sub(lambda match: f"rs_int='{match[1]} + {sizes['area']}*({additions[name]})'", line)
            done.add(name)
        lines.append(line)
    missing = sorted(set(additions) - done)
    if missing:
        raise ScaleError(f"no kit diode named {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def parse_series(entries):
    additions = {}
    for entry in entries:
        name, equals, expression = entry.partition("=")
        if not equals or not name.strip() or not expression.strip():
            raise ScaleError(f"--series takes NAME=OHMS, not {entry!r}")
        additions[name.strip().lower()] = expression.strip()
    return additions


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m impadine.esdscale",
                                     description="Write a netlist with every kit diode's area and perimeter scaled.")
    parser.add_argument("netlist")
    parser.add_argument("factor", type=float)
    parser.add_argument("output")
    parser.add_argument("--pair", action="store_true", help="scale only the diodes between vss and sub")
    parser.add_argument("--series", action="append", default=[], metavar="NAME=OHMS",
                        help="add OHMS (a number or a SPICE expression) in series with the diode NAME")
    options = parser.parse_args(arguments)
    try:
        source = Path(options.netlist)
        if not source.is_file():
            raise ScaleError(f"no netlist {source}")
        text = scale(source.read_text(), options.factor, options.pair)
        if options.series:
            text = add_series(text, parse_series(options.series))
    except ScaleError as error:
        sys.exit(f"esdscale: {error}")
    Path(options.output).parent.mkdir(parents=True, exist_ok=True)
    which = "ground pair" if options.pair else "diodes"
    added = "".join(f", {entry} in series" for entry in options.series)
    Path(options.output).write_text(f"* {source.name} with its {which} scaled by {options.factor:g}{added}, written by "
                                    "impadine.esdscale\n" + text)


if __name__ == "__main__":
    main()
