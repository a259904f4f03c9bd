import re
import sys
from collections import defaultdict
from pathlib import Path

from impadine.heads import logical_lines

DIODE = re.compile(r"sky130_fd_pr__diode_\w+$")
VALUE = re.compile(r"(?i)\b(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s'{]+)")
TOLERANCE = 0.01


class DiodeError(Exception):
    pass


def is_diode(line):
    words = line.split()
    return len(words) > 3 and words[0][0] in "Xx" and bool(DIODE.match(words[3]))


def parse(line):
    """(model, anode, cathode), and the instance's parameters, of a diode line."""
    name, anode, cathode, model, *_ = line.split()
    values = {key.lower(): value for key, value in VALUE.findall(line)}
    try:
        sizes = float(values["area"]), float(values["perim"])
    except (KeyError, ValueError):
        raise DiodeError(f"no area and perim in {line.strip()!r}") from None
    return name, (model, anode, cathode), sizes, values.get("rs_int")


def schematic_diodes(text):
    """{kind: rs_int} of the schematic's diodes, and {kind: [area, perim]} summed over each kind."""
    series, sizes = {}, defaultdict(lambda: [0.0, 0.0])
    for line in filter(is_diode, logical_lines(text)):
        name, kind, (area, perim), rs_int = parse(line)
        if rs_int is None:
            raise DiodeError(f"the schematic's {name} has no rs_int")
        if series.setdefault(kind, rs_int) != rs_int:
            raise DiodeError(f"two schematic diodes {' '.join(kind)} have different rs_int")
        sizes[kind][0] += area
        sizes[kind][1] += perim
    if not series:
        raise DiodeError("the schematic has no kit diode")
    return series, dict(sizes)


def add_series(extracted, schematic):
    """The extracted netlist with rs_int written onto each diode.

    rs_int is in ohm um^2, which the card divides by the area, so every stripe that Magic extracts as a diode
    of its own between the same two nets carries the schematic's value, and their sizes must add up to it.
    """
    series, wanted = schematic_diodes(schematic)
    lines, sizes = [], defaultdict(lambda: [0.0, 0.0])
    for line in logical_lines(extracted):
        if is_diode(line):
            name, kind, (area, perim), rs_int = parse(line)
            if kind not in series:
                raise DiodeError(f"the extracted {name} ({' '.join(kind)}) has no match in the schematic")
            if rs_int is not None:
                raise DiodeError(f"the extracted {name} already has an rs_int")
            line = f"{line.rstrip()} rs_int={series[kind]}"
            sizes[kind][0] += area
            sizes[kind][1] += perim
        lines.append(line)
    for kind, (area, perim) in wanted.items():
        drawn_area, drawn_perim = sizes.get(kind, (0.0, 0.0))
        if abs(drawn_area - area) > TOLERANCE * area or abs(drawn_perim - perim) > TOLERANCE * perim:
            raise DiodeError(f"the extraction has {' '.join(kind)} of area {drawn_area:g} and perim {drawn_perim:g} "
                             f"where the schematic has {area:g} and {perim:g}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m impadine.diodes EXTRACTED SCHEMATIC OUTPUT", file=sys.stderr)
        return 2
    extracted, schematic, output = map(Path, arguments)
    try:
        for path in (extracted, schematic):
            if not path.is_file():
                raise DiodeError(f"no netlist {path}")
        text = add_series(extracted.read_text(), schematic.read_text())
    except DiodeError as error:
        print(f"diodes: {error}", file=sys.stderr)
        return 1
    output.write_text(f"* {extracted.name} with the series resistance of its diodes, written by impadine.diodes\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
