import math
import os
import re
import sys
from collections import Counter
from pathlib import Path

RECORD = "noise_vectors.raw"
DECK = "run.sp"
TOTAL = "onoise_spectrum"
CELL = "lna_bias"
PATH = "xlna.xbias"
PORT = "vg"
# Extraction renumbers R_bias and may give it as several segments, so it is found by its kind: the
# res_high_po of lna_bias, which must form one series chain from the port vg to an inner node. Each has a
# head and a body resistor, directly or inside the kit's fixed-width wrapper.
RESISTOR = re.compile(r"(?i)sky130_fd_pr__res_high_po(_\dp\d+)?")


class ShareError(Exception):
    pass


def read_raw(path):
    """{name: value} of a one-point ASCII raw file as ngspice's write makes it."""
    path = Path(path)
    if not path.is_file():
        raise ShareError(f"no noise record {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise ShareError(f"{path} is not an ASCII raw file") from None
    if points != 1:
        raise ShareError(f"{path} holds {points} points, not one")
    names = [line.split()[1] for line in lines[start:start + count] if len(line.split()) >= 2]
    fields = " ".join(lines[values_at + 1:]).split()
    if len(names) != count or len(fields) != count + 1 or fields[0] != "0":
        raise ShareError(f"{path} has {len(names)} names and {len(fields) - 1} values for {count} variables")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError:
        raise ShareError(f"{path} holds a value that is not a number") from None
    if len(set(names)) != count or not all(map(math.isfinite, values)):
        raise ShareError(f"{path} repeats a name or holds a value that is not finite")
    return dict(zip(names, values))


def bias_resistors(netlist):
    """Instance names of the res_high_po in lna_bias, checked to be one chain from the port vg."""
    lines, inside, ports = [], False, []
    for line in netlist.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == CELL:
            if ports:
                raise ShareError(f"the netlist defines {CELL} twice")
            inside, ports = True, [word.lower() for word in words[2:]]
        elif inside and words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0] in "Xx":
            lines.append(words)
    if not ports:
        raise ShareError(f"the netlist has no subcircuit {CELL}")
    if PORT not in ports:
        raise ShareError(f"{CELL} has no port {PORT}")
    resistors = {}
    for words in lines:
        model = next((word for word in words[1:] if RESISTOR.fullmatch(word)), None)
        if model:
            resistors[words[0].lower()] = [node.lower() for node in words[1:3]]
    if not resistors:
        raise ShareError(f"no res_high_po found in {CELL}")
    ends = Counter(node for nodes in resistors.values() for node in nodes)
    if any(nodes[0] == nodes[1] for nodes in resistors.values()) or max(ends.values()) > 2 or \
            sorted(ends.values()).count(1) != 2 or ends[PORT] != 1 or \
            len(ends) != len(resistors) + 1 or any(ends[port] for port in ports if port != PORT):
        raise ShareError(f"the res_high_po of {CELL} ({', '.join(sorted(resistors))}) are not one chain from {PORT}")
    return sorted(resistors)


def rbias_share_db(densities, resistors):
    """Noise figure that R_bias adds, from its share of the output noise density."""
    power = 0.0
    for name in resistors:
        for part in ("rbody", "rhead"):
            found = [value for key, value in densities.items()
                     if re.fullmatch(rf"onoise_r\.{re.escape(PATH)}\.{re.escape(name)}(\.x0)?\.{part}", key)]
            if len(found) != 1:
                raise ShareError(f"{len(found)} densities for the {part} of {PATH}.{name}, not one")
            power += found[0] ** 2
    total = densities.get(TOTAL)
    if total is None or not total > 0:
        raise ShareError(f"the total output noise density is {total}")
    fraction = power / total ** 2
    if not 0 <= fraction < 1:
        raise ShareError(f"R_bias makes {fraction:.3g} of the output noise")
    return -10 * math.log10(1 - fraction)


def run_netlist(deck):
    """The project's netlists that a run deck includes, the kit's model files left out."""
    deck = Path(deck)
    if not deck.is_file():
        raise ShareError(f"no run deck {deck}")
    texts = []
    for line in deck.read_text().splitlines():
        words = line.split(maxsplit=1)
        if len(words) == 2 and words[0].lower() == ".include":
            path = deck.parent / words[1].strip().strip('"')
            if "/libs.tech/" in path.as_posix():
                continue
            if not path.is_file():
                raise ShareError(f"{deck.name} includes {path}, which is missing")
            texts.append(path.read_text())
    return "\n".join(texts)


def main(arguments):
    if len(arguments) == 2:
        record, netlist = Path(arguments[0]), arguments[1]
    elif not arguments and "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        record, netlist = folder / RECORD, None
    else:
        print("noiseshare: give a noise record and its netlist, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        if netlist is None:
            text = run_netlist(folder / DECK)
        elif Path(netlist).is_file():
            text = Path(netlist).read_text()
        else:
            raise ShareError(f"no netlist {netlist}")
        resistors = bias_resistors(text)
        share = rbias_share_db(read_raw(record), resistors)
    except ShareError as error:
        print(f"noiseshare: {error}", file=sys.stderr)
        return 1
    print(f"R_bias is {', '.join(f'{PATH}.{name}' for name in resistors)}")
    print(f"rbias_share_db = {share:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
