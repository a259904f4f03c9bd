import re
import sys
from collections import Counter
from pathlib import Path

DEVICE = "sky130_fd_pr__res_generic_po"
SIZE = re.compile(r"(?i)\b([wl])\s*=\s*([-+0-9.e]+)")
HEAD = re.compile(r"(?i)\br\s*=\s*('[^']*'|\{[^}]*\}|\S+)")


class HeadError(Exception):
    pass


def logical_lines(text):
    """Lines with SPICE continuations ('+') joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def size(line):
    found = {key.lower(): value for key, value in SIZE.findall(line)}
    try:
        return round(float(found["w"]), 4), round(float(found["l"]), 4)
    except (KeyError, ValueError):
        raise HeadError(f"no w and l in {line.strip()!r}") from None


def is_device(line):
    return not line.lstrip().startswith("*") and DEVICE in line.split()


def schematic_heads(text):
    """{(w, l): r} of the schematic's res_generic_po, with the count of each size."""
    heads, counts = {}, Counter()
    for line in filter(is_device, logical_lines(text)):
        key = size(line)
        found = HEAD.search(line)
        if not found:
            raise HeadError(f"the schematic's {line.split()[0]} has no r for its heads")
        if heads.setdefault(key, found[1]) != found[1]:
            raise HeadError(f"two schematic resistors of {key[0]:g} by {key[1]:g} um have different heads")
        counts[key] += 1
    if not heads:
        raise HeadError(f"the schematic has no {DEVICE}")
    return heads, counts


def add_heads(extracted, schematic):
    """The extracted netlist with r written onto each res_generic_po.

    The card is the body alone and the extraction keeps only w and l, so the heads that the schematic
    carries in r go onto each drawn resistor that LVS matches to it by size.
    """
    heads, wanted = schematic_heads(schematic)
    lines, counts = [], Counter()
    for line in logical_lines(extracted):
        if is_device(line):
            key = size(line)
            if key not in heads:
                raise HeadError(f"the extracted {line.split()[0]} of {key[0]:g} by {key[1]:g} um has no match in the schematic")
            if HEAD.search(line):
                raise HeadError(f"the extracted {line.split()[0]} already has an r")
            line = f"{line.rstrip()} r={heads[key]}"
            counts[key] += 1
        lines.append(line)
    if counts != wanted:
        raise HeadError(f"the extraction has resistors {dict(counts)} where the schematic has {dict(wanted)}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m impadine.heads EXTRACTED SCHEMATIC OUTPUT", file=sys.stderr)
        return 2
    extracted, schematic, output = map(Path, arguments)
    try:
        for path in (extracted, schematic):
            if not path.is_file():
                raise HeadError(f"no netlist {path}")
        text = add_heads(extracted.read_text(), schematic.read_text())
    except HeadError as error:
        print(f"heads: {error}", file=sys.stderr)
        return 1
    output.write_text(f"* {extracted.name} with the heads of its res_generic_po, written by impadine.heads\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
