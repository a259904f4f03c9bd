import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from impadine import twoport

ROOT = Path(__file__).resolve().parent.parent
NOISE_BENCH = ROOT / "benches" / "noise.sp"
PROJECT_SPICE = (ROOT / "spice" / "lna.spice", ROOT / "spice" / "board.spice")

FREQUENCY = 2.14e9
OMEGA = 2 * math.pi * FREQUENCY
BOLTZMANN = 1.380649e-23
NOISE_POWER = 4 * BOLTZMANN * twoport.T0  # per ohm or siemens, in one hertz
PAD_ESTIMATE = 75e-15  # input pad estimate of lna_pad_estimate at pad_scale 1

FEED_OHM = 1e6  # noiseless DC feed of the bare core's pad, removed from the fit again
PROBE_OHM = 500.0  # noiseless probe of the two one-ports
MIM_SIDES = (10.0, 30.0)  # um, two square cap_mim_m3_1 that give the kit's area capacitance and edge offset

# Source impedances of the core fit, in ohms. They surround Zopt of the bare core (near 95 + j210) at every corner.
CORE_SOURCES = tuple(complex(resistance, reactance) for resistance in (25, 75, 200) for reactance in (0, 150, 400))

FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|\berror:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such (vector|command)|unable to open|undefined parameter|too (few|many) parameters|is not a valid",
    re.I)

ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP",
               "SIGNOFF_PAD_SCALE", "SPICE_USERINIT_DIR")


class MeasurementError(RuntimeError):
    """A simulation failed, or gave a value that can't be used."""


@dataclass(frozen=True)
class Corner:
    name: str
    header: Path
    netlist: Path
    folder: Path
    celsius: float
    pad_scale: float


@dataclass(frozen=True)
class Measurement:
    core_noise: np.ndarray  # N of the bare core, normalised to 4 k T0
    shunt_admittance: complex  # lna_padcap, the pad estimate and lna_bias at the pad
    shunt_noise_conductance: float
    board_impedance: complex  # DC block and Lg
    board_noise_resistance: float
    lg: float
    lg_resistance: float
    cell_present: float  # lna_padcap at the pad, biased as in the noise bench
    mim_area_root: float  # square root of the kit's MIM capacitance per um^2
    mim_offset: float  # um that the kit adds to each side of a MIM
    core_admittance: complex = None  # input of the bare core at the pad, loaded by 50 ohm


# CORNER

def corner_from_environment(environment=os.environ):
    missing = [name for name in ENVIRONMENT if not environment.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set; run through signoff sim or signoff run")
    return Corner(environment["SIGNOFF_CORNER"], Path(environment["SIGNOFF_HEADER"]),
                  Path(environment["SIGNOFF_NETLIST"]), Path(environment["SIGNOFF_DIR"]),
                  number(environment["SIGNOFF_TEMP"], "SIGNOFF_TEMP"),
                  number(environment["SIGNOFF_PAD_SCALE"], "SIGNOFF_PAD_SCALE"))


def corner_from_run(folder):
    """The corner of a finished signoff run of this bench, read from the header that signoff left there."""
    folder = Path(folder).resolve()
    header, netlist = folder / "header.spice", folder / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"{path} is missing; give the folder of a signoff run of the noiseparams bench")
    text = header.read_text()
    temperature = re.search(r"(?mi)^\.temp\s+(\S+)", text)
    pad_scale = re.search(r"(?mi)^\.param\s+pad_scale\s*=\s*(\S+)", text)
    if not (temperature and pad_scale):
        raise MeasurementError(f"{header} gives no .temp or no pad_scale")
    return Corner(folder.name, header, netlist, folder / "design",
                  number(temperature[1], ".temp"), number(pad_scale[1], "pad_scale"))


def spice_init_folder(folder):
    """The folder of signoff's .spiceinit above a run folder. It sets the kit's compatibility mode."""
    for parent in Path(folder).parents:
        if (parent / "spice" / ".spiceinit").is_file():
            return parent / "spice"
    raise MeasurementError(f"no spice/.spiceinit above {folder}; set SPICE_USERINIT_DIR")


def number(text, name):
    if not NUMBER.fullmatch(text.strip()):
        raise MeasurementError(f"{name} is {text!r}, not a number")
    return float(text)


# DECKS

def corner_parameters(corner):
    return [line for line in corner.header.read_text().splitlines() if line.lower().startswith(".param")]


def measurement_deck(corner, pad_dc, sources=CORE_SOURCES):
    # The corner's parameters are given again after the project's files, as signoff does for its own decks.
    lines = [f"Noise parameters at {corner.name}", f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    lines += [f'.include "{path}"' for path in PROJECT_SPICE]
    lines += corner_parameters(corner)
    lines += [measurement_circuits(pad_dc), ".control", "set num_threads=1", "set numdgt=10", "op"]
    lines += sweep_lines(sources) + [""] + one_port_lines() + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bench_deck(corner, bench=NOISE_BENCH):
    """The noise bench's own deck behind the header and netlist, printing also the pad's DC voltage."""
    lines = bench.read_text().splitlines()[1:]
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[-1].strip().lower() != ".end":
        raise MeasurementError(f"{bench} does not end with .end")
    body = []
    for line in lines[:-1]:
        include = re.fullmatch(r"(?i)\s*\.include\s+\"?([^\"\s]+)\"?\s*", line)
        body.append(f'.include "{(bench.parent / include[1]).resolve()}"' if include else line)
    head = [f"Noise bench at {corner.name}", f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    tail = ["", ".control", "setplot op1", "let pad_dc = v(rfin)", "print pad_dc", ".endc", ".end"]
    return "\n".join(head + body + corner_parameters(corner) + tail) + "\n"


def measurement_circuits(pad_dc):
    return f"""
* BARE CORE
vcore_supply core_vdd_supply 0 {{vdd}}
xcore_board 0 0 core_vdd_supply core_vdd core_vss_in core_vss_out lna_board
vcore_source core_source_open 0 dc 0 ac 1
rcore_source core_source_open core_source 50
lcore_source core_source core_tune 1n
ccore_source core_tune core_pad 1u
rcore_feed core_pad core_feed {FEED_OHM:g} noisy=0
vcore_feed core_feed 0 {pad_dc:.10g}
rcore_load core_out 0 50 noisy=0
xcore_amp core_pad core_out core_vdd core_vss_in core_vss_out lna_amp

* PAD SHUNT, BIASED AS IN THE NOISE BENCH
vshunt_supply shunt_vdd_supply 0 {{vdd}}
xshunt_board 0 0 shunt_vdd_supply shunt_vdd shunt_vss_in shunt_vss_out lna_board
ishunt_ref shunt_vdd_supply shunt_iref 100u
vshunt_enable shunt_en_drive 0 {{vdd}}
rshunt_enable shunt_en_drive shunt_en 1k
vshunt_probe shunt_probe 0 dc {pad_dc:.10g} ac 1
rshunt_probe shunt_probe shunt_pad {PROBE_OHM:g} noisy=0
xshunt_pad shunt_pad shunt_vdd shunt_vss_in shunt_vss_out lna_padcap
xshunt_estimate shunt_pad shunt_vss_in shunt_vss_out lna_pad_estimate
xshunt_bias shunt_iref shunt_en shunt_pad shunt_vdd shunt_vss_in shunt_vss_out lna_bias

* BARE CORE INPUT
vamp_probe amp_probe 0 dc {pad_dc:.10g} ac 1
ramp_probe amp_probe amp_pad {PROBE_OHM:g} noisy=0
ramp_load amp_out 0 50 noisy=0
vamp_supply amp_vdd_supply 0 {{vdd}}
xamp_board 0 0 amp_vdd_supply amp_vdd amp_vss_in amp_vss_out lna_board
xamp amp_pad amp_out amp_vdd amp_vss_in amp_vss_out lna_amp

* BOARD SERIES NETWORK
* The far end is grounded, so Lg's loss makes noise at the corner temperature as in the noise bench.
vboard_probe board_probe 0 dc 0 ac 1
rboard_probe board_probe board_src {PROBE_OHM:g} noisy=0
xboard_series board_src 0 0 board_vdd board_vss_in board_vss_out lna_board

* PAD NETWORK ALONE, BIASED AS IN THE NOISE BENCH
vpadcap padcap 0 dc {pad_dc:.10g} ac 1
vpadcap_supply padcap_vdd 0 {{vdd}}
xpadcap padcap padcap_vdd 0 0 lna_padcap
vmim_small mim_small 0 dc 0 ac 1
xmim_small mim_small 0 sky130_fd_pr__cap_mim_m3_1 w={MIM_SIDES[0]:g} l={MIM_SIDES[0]:g}
vmim_large mim_large 0 dc 0 ac 1
xmim_large mim_large 0 sky130_fd_pr__cap_mim_m3_1 w={MIM_SIDES[1]:g} l={MIM_SIDES[1]:g}
"""


def sweep_lines(sources, source="core_source", output="core_out"):
    """Control lines that print the input noise of v(output) at each source impedance (core_inoise_N).

    The source is a resistor r<source> from v<source>, then l<source> and c<source> in series, and is held at
    290 K by dtemp.
    """
    lines = [f"let source_dtemp = 16.85 - @r{source}[temp]", f"alter r{source} dtemp = $&source_dtemp"]
    for index, (resistance, inductance, capacitance) in enumerate(map(source_elements, sources)):
        lines += [f"alter r{source} = {resistance:.12g}", f"alter l{source} = {inductance:.12g}",
                  f"alter c{source} = {capacitance:.12g}", noise_line(output, f"v{source}"),
                  f"let core_inoise_{index} = inoise_spectrum", f"print core_inoise_{index}"]
    return lines


def one_port_lines():
    lines = ["ac lin 1 2.14g 2.14g"]
    for name, vector in (("shunt", "v(shunt_pad)"), ("core_input", "v(amp_pad)"), ("board", "v(board_src)"), ("padcap", "-i(vpadcap)"),
                         ("mim_small", "-i(vmim_small)"), ("mim_large", "-i(vmim_large)")):
        lines += [f"let {name}_real = real({vector})", f"let {name}_imag = imag({vector})",
                  f"print {name}_real", f"print {name}_imag"]
    lines += [noise_line("shunt_pad", "vshunt_probe"), "let shunt_onoise = onoise_spectrum", "print shunt_onoise",
              noise_line("board_src", "vboard_probe"), "let board_onoise = onoise_spectrum", "print board_onoise"]
    for name, value in (("pad_estimate", "@c.xshunt_estimate.c_pad[capacitance]"),
                        ("lg_value", "@l.xboard_series.lg[inductance]"),
                        ("lg_resistance", "@r.xboard_series.rlg[resistance]")):
        lines += [f"let {name} = {value}", f"print {name}"]
    return lines


MEASURED_NAMES = [f"{name}_{part}" for name in ("shunt", "core_input", "board", "padcap", "mim_small", "mim_large")
                  for part in ("real", "imag")] + ["shunt_onoise", "board_onoise", "pad_estimate", "lg_value",
                                                    "lg_resistance"]


def noise_line(node, source):
    return f"noise v({node}) {source} lin 1 2.14g 2.14g 1"


def source_elements(impedance):
    """Resistance, series L and series C that make a source impedance at 2.14 GHz. L and C both stay positive."""
    if not impedance.real > 0:
        raise MeasurementError(f"a source impedance of {impedance} ohm has no positive resistance")
    capacitor_reactance = max(0.0, -impedance.imag) + 1.0
    return impedance.real, (impedance.imag + capacitor_reactance) / OMEGA, 1 / (OMEGA * capacitor_reactance)


def source_impedance(resistance, inductance, capacitance):
    return complex(resistance, OMEGA * inductance - 1 / (OMEGA * capacitance))


# NGSPICE

def simulate(text, path):
    """Run a deck in batch mode and return what it printed. Any failure raises MeasurementError."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    log, errors = path.with_suffix(".log"), path.with_suffix(".err")
    # Standard error goes to its own file, so that a message can't land inside a printed number.
    with log.open("w") as out, errors.open("w") as err:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=out, stderr=err)
    printed = log.read_text()
    check_log(printed + errors.read_text(), path.name)
    if done.returncode:
        raise MeasurementError(f"ngspice exited with {done.returncode} on {path.name} (see {log})")
    return printed


def check_log(text, name):
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if failures:
        raise MeasurementError(f"ngspice failed on {name}: {failures[0][:160]}")


def read_figures(text, names):
    """{name: value} of the lines 'name = number' for exactly the names asked. Each must appear once, as a number."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line)
        if not match or match[1].lower() not in wanted:
            continue
        name = match[1].lower()
        if name in found:
            raise MeasurementError(f"{name} is printed twice")
        if not NUMBER.fullmatch(match[2]):
            raise MeasurementError(f"{name} reads {match[2]!r}, not a number")
        found[name] = float(match[2])
    missing = sorted(wanted - set(found))
    if missing:
        raise MeasurementError(f"no value for {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    return found


def sweep_names(sources):
    return [f"core_inoise_{index}" for index in range(len(sources))]


# MEASUREMENT

def bench(corner):
    """(pad DC voltage, noise bench figure) from the noise bench's own deck."""
    figures = read_figures(simulate(bench_deck(corner), corner.folder / "bench.sp"), ["pad_dc", "nf_2g14_db"])
    return figures["pad_dc"], figures["nf_2g14_db"]


def measure(corner, pad_dc, sources=CORE_SOURCES):
    text = simulate(measurement_deck(corner, pad_dc, sources), corner.folder / "measure.sp")
    return interpret(read_figures(text, sweep_names(sources) + MEASURED_NAMES), corner, sources)


def sweep_noise(figures, sources):
    """N of the two-port behind the source, fitted to the printed input noise at each source impedance."""
    impedances = [source_impedance(*source_elements(impedance)) for impedance in sources]
    factors = [figures[name] ** 2 / (NOISE_POWER * impedance.real)
               for name, impedance in zip(sweep_names(sources), impedances)]
    return twoport.matrix_from_parameters(*twoport.fit([1 / impedance for impedance in impedances], factors))


def interpret(figures, corner, sources=CORE_SOURCES):
    pad_estimate = figures["pad_estimate"]
    if not math.isclose(pad_estimate, PAD_ESTIMATE * corner.pad_scale, rel_tol=1e-6):
        raise MeasurementError(f"the pad estimate simulated is {pad_estimate:.4g} F, not 75 fF times pad_scale "
                               f"{corner.pad_scale:g}")

    feed_removed = (twoport.shunt(-1 / FEED_OHM), np.zeros((2, 2), dtype=complex))
    core_noise = twoport.behind(feed_removed, sweep_noise(figures, sources))

    # pad shunt: v(pad) = G / (G + Y), and its noise current works into G + Y
    transfer = complex(figures["shunt_real"], figures["shunt_imag"])
    admittance = (1 / transfer - 1) / PROBE_OHM
    noise_conductance = figures["shunt_onoise"] ** 2 * abs(admittance + 1 / PROBE_OHM) ** 2 / NOISE_POWER

    transfer = complex(figures["core_input_real"], figures["core_input_imag"])
    core_admittance = (1 / transfer - 1) / PROBE_OHM

    # board: v(src) = Z / (Z + R), and its noise voltage works into Z + R
    transfer = complex(figures["board_real"], figures["board_imag"])
    impedance = PROBE_OHM * transfer / (1 - transfer)
    noise_resistance = (figures["board_onoise"] * abs(impedance + PROBE_OHM) / PROBE_OHM) ** 2 / NOISE_POWER
    expected = impedance.real * (corner.celsius + 273.15) / twoport.T0
    if not math.isclose(noise_resistance, expected, rel_tol=0.01):
        raise MeasurementError(f"the board network's noise ({noise_resistance:.4g} ohm) is not that of its loss "
                               f"at {corner.celsius:g} C ({expected:.4g} ohm)")

    # MIM: sqrt(C) = sqrt(area capacitance) (side + offset)
    roots = [math.sqrt(figures[f"mim_{size}_imag"] / OMEGA) for size in ("small", "large")]
    area_root = (roots[1] - roots[0]) / (MIM_SIDES[1] - MIM_SIDES[0])

    return Measurement(core_noise, admittance, noise_conductance, impedance, noise_resistance,
                       figures["lg_value"], figures["lg_resistance"], figures["padcap_imag"] / OMEGA,
                       area_root, roots[0] / area_root - MIM_SIDES[0], core_admittance)


# TRANSFORM

def front_networks(measurement, added_capacitance=0.0, lg=None):
    """(board, shunt) as (ABCD, N), with capacitance added at the pad and Lg changed at the same Q."""
    lg = measurement.lg if lg is None else lg
    extra_resistance = measurement.lg_resistance * (lg / measurement.lg - 1)
    impedance = measurement.board_impedance + 1j * OMEGA * (lg - measurement.lg) + extra_resistance
    noise_resistance = measurement.board_noise_resistance * impedance.real / measurement.board_impedance.real
    board = twoport.series_element(impedance, noise_resistance)
    shunt = twoport.shunt_element(measurement.shunt_admittance + 1j * OMEGA * added_capacitance,
                                  measurement.shunt_noise_conductance)
    return board, shunt


def input_noise(measurement, added_capacitance=0.0, lg=None):
    """N of the whole input, by C = A1 C2 A1^H + C1 for the board and then the pad shunt.

    This is the cascade of Pienkowski, "CMOS Low-Noise Amplifier Design for Reconfigurable Mobile Terminals",
    section 5.5, with the bare core as the back two-port.

    The pad shunt returns through vss_in, which also carries Ls's current, while the cascade takes it to ground.
    That makes the prediction read a few hundredths of a dB under the noise bench.
    """
    board, shunt = front_networks(measurement, added_capacitance, lg)
    return twoport.behind(board, twoport.behind(shunt, measurement.core_noise))


def input_impedance(measurement, added_capacitance=0.0, lg=None):
    """Impedance that the 50 ohm source sees: the board network, then the pad shunt and the bare core."""
    if measurement.core_admittance is None:
        raise MeasurementError("the bare core's input admittance was not measured")
    board, shunt = front_networks(measurement, added_capacitance, lg)
    return board[0][0, 1] + 1 / (shunt[0][1, 0] + measurement.core_admittance)


def reflection_db(impedance):
    return 20 * math.log10(max(abs((impedance - twoport.Z0) / (impedance + twoport.Z0)), 1e-15))


# DESIGN

def solve(error, start, iterations=50):
    """Newton steps on two unknowns (fF, nH) until error, in mS or ohms, is below 1e-9."""
    x = np.array(start, dtype=float)
    for _ in range(iterations):
        residual = error(x)
        if np.max(np.abs(residual)) < 1e-9:
            return x
        jacobian = np.column_stack([(error(x + step) - error(x - step)) / 2e-3 for step in np.eye(2) * 1e-3])
        x = x - np.linalg.solve(jacobian, residual)
    raise MeasurementError(f"the design did not converge in {iterations} steps")


def power_match(measurement):
    """(added pad capacitance, Lg) that make the input impedance 50 ohms, the match that S11 asks for."""
    def error(x):
        impedance = input_impedance(measurement, x[0] * 1e-15, x[1] * 1e-9) - twoport.Z0
        return np.array([impedance.real, impedance.imag])

    x = solve(error, [0.0, measurement.lg * 1e9])
    if not x[1] > 0:
        raise MeasurementError(f"the power match needs Lg = {x[1]:.3g} nH")
    return x[0] * 1e-15, x[1] * 1e-9


def lg_match(measurement, iterations=80):
    """Lg that gives the least S11 with the present pad capacitance, by golden-section search over 0.3 to 3 times Lg."""
    def reflection(lg):
        impedance = input_impedance(measurement, 0.0, lg)
        return abs((impedance - twoport.Z0) / (impedance + twoport.Z0))

    low, high = 0.3 * measurement.lg, 3 * measurement.lg
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(iterations):
        inner_low, inner_high = high - ratio * (high - low), low + ratio * (high - low)
        if reflection(inner_low) < reflection(inner_high):
            high = inner_high
        else:
            low = inner_low
    lg = (low + high) / 2
    if min(lg - 0.3 * measurement.lg, 3 * measurement.lg - lg) < 1e-3 * measurement.lg:
        raise MeasurementError(f"the least S11 lies at the edge of the search, Lg = {lg * 1e9:.3g} nH")
    return lg


def design(measurement, target=1 / twoport.Z0, iterations=50):
    """(added pad capacitance, Lg) that put Yopt of the whole input at target, as in Pienkowski, section 6.3.3."""
    # Start from the lossless answer: the shunt C turns Yopt to G + jB with G / (G^2 + B^2) = 1 / target,
    # and Lg then cancels the reactance of 1 / Yopt.
    shunt = front_networks(measurement)[1]
    behind_shunt = twoport.parameters(twoport.behind(shunt, measurement.core_noise))[2]
    conductance = behind_shunt.real
    if not 0 < conductance < target.real:
        raise MeasurementError(f"Gopt behind the pad shunt is {conductance * 1e3:.3g} mS, so no shunt C and series "
                               f"L bring Yopt to {target.real * 1e3:.3g} mS")
    susceptance = -math.sqrt(conductance * target.real - conductance ** 2)
    start_capacitance = (behind_shunt.imag - susceptance) / OMEGA
    reactance = (1 / complex(conductance, susceptance)).imag
    start_lg = measurement.lg + (reactance - measurement.board_impedance.imag) / OMEGA

    def error(x):  # fF and nH in, mS out
        yopt = twoport.parameters(input_noise(measurement, x[0] * 1e-15, x[1] * 1e-9))[2]
        return np.array([yopt.real - target.real, yopt.imag - target.imag]) * 1e3

    x = solve(error, [start_capacitance * 1e15, start_lg * 1e9], iterations)
    if not x[1] > 0:
        raise MeasurementError(f"the design needs Lg = {x[1]:.3g} nH")
    return x[0] * 1e-15, x[1] * 1e-9


# REPORT

def figures(measurement, nf_bench_db):
    fmin, rn_core, yopt_core = twoport.parameters(measurement.core_noise)
    noise = input_noise(measurement)
    fmin_in, rn_in, yopt_in = twoport.parameters(noise)
    nf_predicted_db = twoport.decibels(twoport.noise_factor(noise, 1 / twoport.Z0))
    return {
        "fmin_db": twoport.decibels(fmin),
        "rn_core_ohm": rn_core,
        "rn_in_ohm": rn_in,
        "rn_ratio": rn_in / rn_core,
        "fmin_in_db": twoport.decibels(fmin_in),
        "zopt_core_real_ohm": (1 / yopt_core).real,
        "zopt_core_imag_ohm": (1 / yopt_core).imag,
        "zopt_in_real_ohm": (1 / yopt_in).real,
        "zopt_in_imag_ohm": (1 / yopt_in).imag,
        "nf_predicted_db": nf_predicted_db,
        "nf_bench_db": nf_bench_db,
        "nf_error_db": abs(nf_predicted_db - nf_bench_db),
        "s11_predicted_db": reflection_db(input_impedance(measurement)),
    }


def design_figures(measurement, corner):
    rn_core = twoport.parameters(measurement.core_noise)[1]
    match = {}
    if measurement.core_admittance is not None:
        added, lg = power_match(measurement)
        noise = input_noise(measurement, added, lg)
        zopt = 1 / twoport.parameters(noise)[2]
        # A match MIM at or below zero means that the pad already holds more than the match wants, and no MIM
        # can give it back; the Lg-only pick below then keeps the present pad.
        match = {"match_pad_capacitance_ff": (measurement.shunt_admittance.imag / OMEGA + added) * 1e15,
                 "match_cell_ff": (measurement.cell_present + added) * 1e15,
                 "match_mim_ff": added * 1e15,
                 "match_lg_nh": lg * 1e9, "match_rn_ratio": twoport.parameters(noise)[1] / rn_core,
                 "match_zopt_real_ohm": zopt.real, "match_zopt_imag_ohm": zopt.imag,
                 "match_nf_db": twoport.decibels(twoport.noise_factor(noise, 1 / twoport.Z0))}
        lg = lg_match(measurement)
        noise = input_noise(measurement, 0.0, lg)
        match |= {"lg_only_nh": lg * 1e9, "lg_only_s11_db": reflection_db(input_impedance(measurement, 0.0, lg)),
                  "lg_only_rn_ratio": twoport.parameters(noise)[1] / rn_core,
                  "lg_only_nf_db": twoport.decibels(twoport.noise_factor(noise, 1 / twoport.Z0))}
    added, lg = design(measurement)
    noise = input_noise(measurement, added, lg)
    rn_in = twoport.parameters(noise)[1]
    if measurement.core_admittance is not None:
        match["design_s11_db"] = reflection_db(input_impedance(measurement, added, lg))
    pad = measurement.shunt_admittance.imag / OMEGA + added
    pad_estimate = PAD_ESTIMATE * corner.pad_scale
    return {
        "design_pad_capacitance_ff": pad * 1e15,
        "design_lg_nh": lg * 1e9,
        "design_rn_in_ohm": rn_in,
        "rn_core_ohm": rn_core,
        "design_rn_ratio": rn_in / rn_core,
        "design_nf_db": twoport.decibels(twoport.noise_factor(noise, 1 / twoport.Z0)),
        "pad_estimate_ff": pad_estimate * 1e15,
        "cell_capacitance_ff": measurement.cell_present * 1e15,
        "bias_capacitance_ff": (pad - pad_estimate - measurement.cell_present - added) * 1e15,
        "design_mim_ff": added * 1e15,
    } | ({"design_mim_side_um": math.sqrt(added) / measurement.mim_area_root - measurement.mim_offset} if added > 0 else {}) \
      | match


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m impadine.noiseparams",
        description="Fit the bare core's noise parameters at the signoff corner, carry them through the pad shunt "
                    "and the board network, and compare the predicted noise figure with the noise bench. Without "
                    "options it runs as signoff's command bench and reads " + ", ".join(ENVIRONMENT) + ".")
    parser.add_argument("--design", metavar="RUN_FOLDER",
                        help="pick the pad capacitance and Lg that put Yopt of the whole input at 50 ohms (design_*), "
                             "and those that make the input impedance 50 ohms (match_*), each with the other's figure, from a "
                             "finished run of this bench (for example build/signoff/impadine.sim.noiseparams/spec/"
                             "noiseparams/tt after 'signoff sim signoff/impadine.toml noiseparams --corner tt'). "
                             "Its header.spice and cells.spice are used, and the decks go to RUN_FOLDER/design.")
    options = parser.parse_args(arguments)
    try:
        if options.design:
            corner = corner_from_run(options.design)
            os.environ.setdefault("SPICE_USERINIT_DIR", str(spice_init_folder(corner.header)))
        else:
            corner = corner_from_environment()
        pad_dc, nf_bench_db = bench(corner)
        measurement = measure(corner, pad_dc)
        results = design_figures(measurement, corner) if options.design else figures(measurement, nf_bench_db)
        for name, value in results.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is {value}")
    except (MeasurementError, twoport.NoiseFitError, OSError) as error:
        sys.exit(f"noiseparams: {error}")

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    if options.design and "design_mim_side_um" in results:
        print(f"A square cap_mim_m3_1 of {results['design_mim_side_um']:.2f} um ({results['design_mim_ff']:.1f} fF) "
              f"added to lna_padcap ({results['cell_capacitance_ff']:.1f} fF now), beside the "
              f"{results['pad_estimate_ff']:.1f} fF pad estimate and {results['bias_capacitance_ff']:.1f} fF from "
              f"lna_bias, gives {results['design_pad_capacitance_ff']:.1f} fF at the pad.")


if __name__ == "__main__":
    main()
