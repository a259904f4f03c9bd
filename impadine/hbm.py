import argparse
import ast
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

DECK = "run.sp"
RECORD = "hbm_oxides.csv"
WAVEFORMS = "hbm_waveforms.npz"
RAW = re.compile(r"hbm_(\w+)\.raw")
DUT = "xlna"
PAD_CELLS = ("lna_padcap", "lna_outmatch")
# The zaps in the bench's order, each with its zapped pad, and the figure of each pad's worst pad diode. The
# rfin zaps and their ratio keep the names they had before rfout was zapped.
ZAPS = {f"{prefix}{sign}_{reference}": pad for pad, prefix in (("rfin", ""), ("rfout", "rfout_"))
        for reference in ("vdd", "vss_in", "vss_out") for sign in ("positive", "negative")}
RATIOS = {"rfin": "diode_reverse_ratio", "rfout": "diode_reverse_ratio_rfout"}
GROUND = {"0", "gnd"}

MOS = re.compile(r"(?i)sky130_fd_pr__(special_|esd_)?[np]fet_\w+")
DIODE = re.compile(r"(?i)sky130_fd_pr__diode_\w+")
KIT = re.compile(r"(?i)sky130_\w+")
PAIRS = (("gate", "drain", 1, 0), ("gate", "source", 1, 2), ("gate", "body", 1, 3))


class HbmError(Exception):
    pass


# NETLIST

def uncommented(line):
    line = line.split(";", 1)[0]
    return re.split(r"\s\$\s", line, maxsplit=1)[0].rstrip()


def read_lines(path, kit_root, kit_files, seen=()):
    """Logical lines of a netlist with the project's includes inlined; kit includes go to kit_files.

    The deck's first line is its title, so it is skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise HbmError(f"no netlist {path}")
    if path.resolve() in seen:
        raise HbmError(f"{path} includes itself")
    lines, control = [], False
    text = path.read_text(errors="replace").splitlines()
    for raw in text[0 if seen else 1:]:
        if raw.startswith("+"):
            if lines:
                lines[-1] += " " + uncommented(raw[1:]).strip()
            continue
        line = uncommented(raw).strip()
        lowered = line.lower()
        if lowered.startswith(".control"):
            control = True
        elif lowered.startswith(".endc"):
            control = False
        elif control or not line or line.startswith("*"):
            continue
        elif lowered.startswith(".include") or lowered.startswith(".inc "):
            words = line.split(None, 1)
            if len(words) < 2:
                raise HbmError(f"{path}: an include without a file")
            target = Path(words[1].strip().strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            if kit_root and target.resolve().is_relative_to(kit_root):
                kit_files.append(target)
            else:
                lines += read_lines(target, kit_root, kit_files, seen + (path.resolve(),))
        else:
            lines.append(line)
    return lines


def connections(words):
    """The nodes and the subcircuit or model of an instance line, before its first parameter."""
    positional = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        positional.append(word.lower())
    if len(positional) < 2:
        raise HbmError(f"no nodes and cell in {' '.join(words)!r}")
    return positional[:-1], positional[-1]


def parse_netlist(lines):
    """({cell: (ports, [(name, nodes, cell)])}, top-level instances, global nets)."""
    cells, top, nets = {}, [], set(GROUND)
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise HbmError(f"subcircuit {words[1]} opens inside {current}")
            if len(words) < 2:
                raise HbmError("a .subckt line without a name")
            current = words[1].lower()
            if current in cells:
                raise HbmError(f"subcircuit {current} is defined twice")
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            cells[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise HbmError(".ends without .subckt")
            current = None
        elif keyword == ".global":
            nets.update(word.lower() for word in words[1:])
        elif keyword[0] in "xm":
            nodes, cell = connections(words)
            if keyword[0] == "m":
                if len(nodes) < 4:
                    raise HbmError(f"MOS {words[0]} has fewer than four nodes")
                nodes, cell = nodes[:4], "mos:" + cell
            instance = (keyword, nodes, cell)
            (cells[current][1] if current else top).append(instance)
        elif keyword[0] == "d" and current in PAD_CELLS:
            raise HbmError(f"{words[0]} in {current} is a primitive diode with no kit card")
    if current is not None:
        raise HbmError(f"subcircuit {current} has no .ends")
    return cells, top, nets


def flatten(cells, top, nets):
    """[(path, nodes, cell, cells above)] of every kit device, nodes named as ngspice names them, and
    {path: cell} of every subcircuit instance."""
    devices, placed = [], {}

    def walk(instances, prefix, mapping, above):
        for name, nodes, cell in instances:
            path = prefix + (name,)
            where = [mapping.get(node) or (node if node in nets or not prefix else ".".join(prefix + (node,)))
                     for node in nodes]
            if cell.startswith("mos:") or KIT.match(cell):
                devices.append((".".join(path), where, cell.removeprefix("mos:"), above))
            elif cell in cells:
                ports, inner = cells[cell]
                if len(ports) != len(where):
                    raise HbmError(f"{'.'.join(path)} has {len(where)} nodes for the {len(ports)} ports of {cell}")
                placed[".".join(path)] = cell
                walk(inner, path, dict(zip(ports, where)), above + (cell,))
            else:
                raise HbmError(f"{'.'.join(path)} is an instance of {cell}, which the netlist does not define")

    walk(top, (), {}, ())
    return devices, placed


def devices_under(devices, placed, dut):
    """The MOS under dut, and the kit diodes of every pad cell under it."""
    inside = [(path, nodes, cell, above) for path, nodes, cell, above in devices if path.startswith(dut + ".")]
    mos = [(path, nodes, cell) for path, nodes, cell, _ in inside
           if MOS.fullmatch(cell) or path.split(".")[-1].startswith("m")]
    if not mos:
        raise HbmError(f"no MOS under {dut}")
    diodes = []
    for pad_cell in PAD_CELLS:
        if not any(path.startswith(dut + ".") and cell == pad_cell for path, cell in placed.items()):
            raise HbmError(f"no instance of {pad_cell} under {dut}")
        found = [(path, nodes, cell) for path, nodes, cell, above in inside
                 if pad_cell in above and DIODE.fullmatch(cell)]
        if not found:
            raise HbmError(f"no kit diode in {pad_cell}")
        diodes += found
    if any(len(nodes) != 4 for _, nodes, _ in mos) or any(len(nodes) != 2 for _, nodes, _ in diodes):
        raise HbmError("a MOS without four terminals or a diode without two")
    return mos, diodes


# KIT CARDS

NUMBER = re.compile(r"(?i)(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[fpnumkgt])?(?![\w.])")
SCALE = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3", "k": "e3", "meg": "e6", "g": "e9",
         "t": "e12"}
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*")
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs, "min": min, "max": max,
             "pow": math.pow, "pwr": math.pow}
# The kit's process draws are taken at their mean, which is the value of a run with MC_PR_SWITCH at 0.
RANDOM = {"gauss", "agauss"}


def assignments(text):
    """[(name, expression)] of a .param or .model body."""
    found = list(ASSIGNMENT.finditer(text))
    return [(match[1].lower(), text[match.end():following.start() if following else None].strip())
            for match, following in zip(found, found[1:] + [None])]


def evaluate(expression, parameters, stack=()):
    text = expression.replace("{", " ").replace("}", " ").replace("'", " ").replace("^", "**").strip()
    text = NUMBER.sub(lambda match: match[1] + (match[2] or "") + SCALE.get((match[3] or "").lower(), ""), text)
    try:
        tree = ast.parse(text.lower(), mode="eval")
    except SyntaxError:
        raise HbmError(f"can't read the expression {expression!r}") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.Name):
            return parameter(node.id, parameters, stack)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            arguments = [value(argument) for argument in node.args]
            if node.func.id in RANDOM and arguments:
                return arguments[0]
            if node.func.id in FUNCTIONS:
                return float(FUNCTIONS[node.func.id](*arguments))
        raise HbmError(f"can't evaluate {ast.unparse(node)!r} in {expression!r}")

    try:
        return value(tree)
    except (ZeroDivisionError, ValueError, TypeError, OverflowError):
        raise HbmError(f"{expression!r} has no value") from None


OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


def parameter(name, parameters, stack=()):
    if name in stack:
        raise HbmError(f"parameter {name} depends on itself")
    if name not in parameters:
        raise HbmError(f"parameter {name} is not defined in the deck or the kit's files")
    return evaluate(parameters[name], parameters, stack + (name,))


def read_kit(deck_lines, kit_files):
    """Global parameters of the deck and the kit, and the kit's subcircuits as lists of lines."""
    parameters, subcircuits, pending = {}, {}, list(kit_files)
    done = set()
    while pending:
        path = pending.pop(0)
        if path.resolve() in done:
            continue
        done.add(path.resolve())
        if not path.is_file():
            raise HbmError(f"no kit file {path}")
        lines = []
        for raw in path.read_text(errors="replace").splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + uncommented(raw[1:]).strip()
            elif raw.strip() and not raw.startswith("*"):
                lines.append(uncommented(raw).strip())
        current = None
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword in (".include", ".inc") and len(words) > 1:
                target = Path(line.split(None, 1)[1].strip().strip("'\""))
                pending.append(target if target.is_absolute() else path.parent / target)
            elif keyword == ".subckt" and len(words) > 1:
                current = words[1].lower()
                subcircuits[current] = []
            elif keyword == ".ends":
                current = None
            elif current:
                subcircuits[current].append(line)
            elif keyword == ".param":
                parameters.update(assignments(line[len(words[0]):]))
    depth = 0
    for line in deck_lines:
        keyword = line.split()[0].lower()
        depth += (keyword == ".subckt") - (keyword == ".ends")
        if keyword == ".param" and not depth:
            parameters.update(assignments(line[len(keyword):]))
    if "mc_pr_switch" in parameters and parameter("mc_pr_switch", parameters) != 0:
        raise HbmError("the run draws the kit's process variation, which the breakdown read takes at its mean")
    return parameters, subcircuits


def breakdown(cell, parameters, subcircuits, depth=0):
    """The smallest bv of the junctions inside a kit diode's subcircuit, in volts."""
    if cell not in subcircuits or depth > 4:
        raise HbmError(f"the kit's files hold no subcircuit {cell}")
    lines = subcircuits[cell]
    models = {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".model" and len(words) > 2:
            models[words[1].lower()] = dict(assignments(line.split(None, 3)[3] if len(words) > 3 else ""))
    values = []
    for line in lines:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "d" and len(words) > 3:
            card = models.get(words[3].lower())
            if card is None or "bv" not in card:
                raise HbmError(f"{cell}'s junction {words[0]} has no card with a bv")
            values.append(parameter("bv", {**parameters, "bv": card["bv"]}))
        elif kind == "x":
            nodes, inner = connections(words)
            if DIODE.fullmatch(inner):
                values.append(breakdown(inner, parameters, subcircuits, depth + 1))
    if not values:
        raise HbmError(f"{cell} holds no junction")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise HbmError(f"{cell} has a breakdown of {min(values)} V")
    return min(values)


# WAVEFORMS

def read_raw(path):
    """{vector: array} of a transient raw file, ASCII or binary, as ngspice's write makes it."""
    path = Path(path)
    if not path.is_file():
        raise HbmError(f"no waveform file {path}")
    data = path.read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise HbmError(f"{path} ends inside its header")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key in ("values", "binary"):
            break
        if key == "variables":
            try:
                count = int(header["no. variables"])
            except (KeyError, ValueError):
                raise HbmError(f"{path} gives no count of variables") from None
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if end < 0 or len(fields) < 3 or fields[0] != str(len(names)):
                    raise HbmError(f"{path} has a garbled variable line {' '.join(fields)!r}")
                names.append(fields[1].lower())
        elif ":" in line:
            header[key] = line.split(":", 1)[1].strip()
    try:
        count, points = int(header["no. variables"]), int(header["no. points"])
    except (KeyError, ValueError):
        raise HbmError(f"{path} gives no count of variables and points") from None
    if "complex" in header.get("flags", "").lower():
        raise HbmError(f"{path} holds complex data, not a transient")
    if len(names) != count or len(set(names)) != count or count < 2 or points < 2:
        raise HbmError(f"{path} names {len(names)} distinct vectors for {count}, over {points} points")
    if key == "binary":
        body = data[position:]
        if len(body) != 8 * count * points:
            raise HbmError(f"{path} holds {len(body)} bytes of data for {count} vectors at {points} points")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        fields = data[position:].decode("ascii", errors="replace").split()
        if len(fields) != (count + 1) * points:
            raise HbmError(f"{path} holds {len(fields)} fields for {count} vectors at {points} points")
        rows = np.array(fields, dtype=object).reshape(points, count + 1)
        if any(rows[index, 0] != str(index) for index in range(points)):
            raise HbmError(f"{path} has its points out of order")
        try:
            table = rows[:, 1:].astype(float)
        except ValueError:
            raise HbmError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise HbmError(f"{path} holds a value that is not finite")
    return dict(zip(names, table.T))


def voltage(vectors, node, source):
    if node in GROUND:
        return 0.0
    name = f"v({node})"
    if name not in vectors:
        raise HbmError(f"{source} has no vector {name}")
    return vectors[name]


def oxides(vectors, mos, source):
    """[(peak, path, cell, gate terminal pair, gate net, other net)] of every MOS, highest first."""
    peaks = []
    for path, nodes, cell in mos:
        for gate, other, gate_at, other_at in PAIRS:
            across = np.abs(voltage(vectors, nodes[gate_at], source) - voltage(vectors, nodes[other_at], source))
            peaks.append((float(np.max(across)), path, cell, f"{gate} to {other}", nodes[gate_at], nodes[other_at]))
    return sorted(peaks, key=lambda peak: -peak[0])


def reverse(vectors, diodes, cards, source):
    """[(ratio, peak, bv, path, cell)] of every pad diode, cathode above anode, highest ratio first."""
    found = []
    for path, (anode, cathode), cell in diodes:
        across = voltage(vectors, cathode, source) - voltage(vectors, anode, source)
        peak = float(np.max(across))
        found.append((peak / cards[cell], peak, cards[cell], path, cell))
    return sorted(found, key=lambda entry: -entry[0])


# REPORT

def run(folder, kit_root):
    folder = Path(folder)
    kit_files = []
    lines = read_lines(folder / DECK, kit_root, kit_files)
    mos, diodes = devices_under(*flatten(*parse_netlist(lines)), DUT)
    parameters, subcircuits = read_kit(lines, kit_files)
    cards = {cell: breakdown(cell.lower(), parameters, subcircuits) for _, _, cell in diodes}
    found = {RAW.fullmatch(path.name)[1] for path in folder.iterdir() if RAW.fullmatch(path.name)}
    if not found:
        raise HbmError(f"no hbm_<zap>.raw in {folder}")
    if found != set(ZAPS):
        missing, unknown = [zap for zap in ZAPS if zap not in found], sorted(found - set(ZAPS))
        raise HbmError(f"{folder} lacks the raw files of {', '.join(missing) or 'no zap'}"
                       f" and holds those of {', '.join(unknown) or 'no other'}")
    zaps = list(ZAPS)

    results, kept = {}, {}
    nets = {node for _, nodes, _ in mos + diodes for node in nodes if node not in GROUND}
    for zap in zaps:
        source = f"hbm_{zap}.raw"
        vectors = read_raw(folder / source)
        results[zap] = oxides(vectors, mos, source), reverse(vectors, diodes, cards, source)
        kept |= {f"{zap}/{name}": vectors[name] for name in ["time"] + [f"v({net})" for net in sorted(nets)]}

    # A transient that stopped early still writes its raw file, so every zap must reach the same end.
    ends = {zap: float(kept[f"{zap}/time"][-1]) for zap in zaps}
    latest = max(ends.values())
    for zap, end in ends.items():
        if end < latest * (1 - 1e-9):
            raise HbmError(f"hbm_{zap}.raw ends at {end * 1e9:.4g} ns, before the {latest * 1e9:.4g} ns of another zap")

    # Each raw file holds every inner node of every MOS card (tens of megabytes a zap), so only the nets
    # read here are kept, and the raw files go once every zap has been read.
    np.savez_compressed(folder / WAVEFORMS, **kept)
    for zap in zaps:
        (folder / f"hbm_{zap}.raw").unlink()
    return results, len(mos), cards


def report(results, device_count, cards):
    lines, record = [], ["zap,peak_v,device,cell,terminals,gate_net,other_net"]
    for zap, (peaks, junctions) in results.items():
        worst, ratio = peaks[0], junctions[0]
        lines += [f"vgs_{zap} = {worst[0]:.5g}",
                  f"worst oxide in {zap}: {worst[3]} of {worst[1]} ({worst[2]}), nets {worst[4]} and {worst[5]}",
                  f"diode_reverse_{zap} = {ratio[1]:.5g}",
                  f"diode_reverse_ratio_{zap} = {ratio[0]:.5g}",
                  f"worst pad diode in {zap}: {ratio[3]} ({ratio[4]}, bv {ratio[2]:.4g} V)"]
        record += [f"{zap},{peak:.6g},{path},{cell},{pair},{gate},{other}"
                   for peak, path, cell, pair, gate, other in peaks]
    for pad, figure in RATIOS.items():
        zap = max((zap for zap in results if ZAPS[zap] == pad), key=lambda zap: results[zap][1][0][0])
        ratio = results[zap][1][0]
        lines += [f"{figure} = {ratio[0]:.5g}",
                  f"worst pad diode of the {pad} zaps: {ratio[3]} ({ratio[4]}, bv {ratio[2]:.4g} V) in {zap}"]
    lines.append(f"oxides read on {device_count} MOS, breakdown "
                 + ", ".join(f"{cell} {value:.4g} V" for cell, value in sorted(cards.items())))
    return lines, "\n".join(record) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m impadine.hbm",
                                     description="Peak gate-oxide and pad-diode voltages of each HBM zap.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(arguments)
    try:
        if not options.folder:
            raise HbmError("no run folder: give one or set SIGNOFF_DIR")
        if not os.environ.get("PDK_ROOT"):
            raise HbmError("PDK_ROOT is not set, so the kit's diode cards can't be read")
        kit_root = Path(os.environ["PDK_ROOT"]).resolve()
        lines, record = report(*run(options.folder, kit_root))
    except HbmError as error:
        sys.exit(f"hbm: {error}")
    (Path(options.folder) / RECORD).write_text(record)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
