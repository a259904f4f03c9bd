import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from impadine import compression, noiseparams, tone, twoport
from impadine.noiseparams import MeasurementError, corner_parameters, read_figures, simulate

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "lna.osdi"
PROJECT_SPICE = noiseparams.PROJECT_SPICE

FREQUENCY = 2.14e9
FIT_START, FIT_STOP, FIT_POINTS = 1.9e9, 2.4e9, 51
SOURCE_OHM = 50.0
# Dense where the cubic is fitted, below about -22 dBm, and coarse up through compression
SWEEP_DBM = (-40, -36, -33, -31, -29, -27, -26, -25, -24, -23, -22, -21, -20, -18, -16, -14, -12, -10, -8, -6, -4)
STEPS_PER_CYCLE = 64
SWEEP_STOP = 30e-9
FIT_STARTS = 6  # seeded starts of the small-signal fit
NO_LIMIT = 1.0  # A, i_limit where the limiter stays out of every sweep
SOFT_MOST, SOFT_LEAST = 0.5, 0.02  # exponents of the saturating form, 0.84 dB and about 16 dB past the cubic's P1dB

# Small-signal parameters, with the start of the fit. tau is fitted in ps, the rest on a log scale.
START = {"c_pad": 150e-15, "r_in": 70.0, "l_in": 3e-9, "c_in": 320e-15, "gm": 25e-3, "tau": 0.0,
         "r_out": 400.0, "l_out": 5e-9, "r_l": 1.0, "c_out": 200e-15, "c_series": 1.2e-12, "c_shunt": 1.5e-12}


# DECKS

def supply_lines():
    """Board network, supply, reference current and enable, as in the project's benches."""
    return ["vsupply vdd_supply 0 {vdd}", "xboard src rfin vdd_supply vdd vss_in vss_out lna_board",
            "iref vdd_supply iref 100u", "ven en_drive 0 {vdd}", "ren en_drive en 1k"]


def model_supply():
    """The board network for the model, whose supply and grounds carry no current."""
    return ["vsupply vdd_supply 0 1.8", "xboard src rfin vdd_supply vdd vss_in vss_out lna_board"]


def transistor_head(corner, title):
    lines = [title, f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    lines += [f'.include "{path}"' for path in PROJECT_SPICE]
    return lines + corner_parameters(corner)


def model_head(corner, title, parameters):
    return [title, f'.include "{PROJECT_SPICE[1]}"', f".temp {corner.celsius:g}", model_card(parameters)]


def model_card(parameters):
    values = " ".join(f"{name}={value:.10g}" for name, value in parameters.items())
    return f".model lna_fit lna_model {values}"


def device_line(model):
    if model:
        return "nlna rfin rfout 0 lna_fit"
    return "xlna rfin rfout iref en vdd vss_in vss_out lna"


def control_head(model):
    lines = [".control"]
    if model:
        lines.append(f"pre_osdi {OSDI}")
    return lines + ["set num_threads=1", "set numdgt=10", "set wr_singlescale", "set wr_vecnames"]


def sparameter_deck(corner, parameters=None):
    """S-parameters from the 50 ohm source through the board network to the 50 ohm load, and the board alone."""
    model = parameters is not None
    head = (model_head(corner, f"Model S-parameters at {corner.name}", parameters) if model else
            transistor_head(corner, f"Transistor S-parameters at {corner.name}"))
    circuit = model_supply() if model else supply_lines()
    circuit += ["vin src 0 dc 0 ac 0 portnum 1 z0 50", "vout rfout 0 dc 0 ac 0 portnum 2 z0 50", device_line(model),
                "vboard_probe board_probe 0 dc 0 ac 1", "rboard_probe board_probe board_src 500",
                "xboard_series board_src 0 0 board_vdd board_vss_in board_vss_out lna_board"]
    control = control_head(model) + [
        f"sp lin {FIT_POINTS} {FIT_START:g} {FIT_STOP:g}",
        "wrdata sparameters.dat real(s_1_1) imag(s_1_1) real(s_2_1) imag(s_2_1) real(s_1_2) imag(s_1_2) "
        "real(s_2_2) imag(s_2_2)",
        f"ac lin {FIT_POINTS} {FIT_START:g} {FIT_STOP:g}",
        "wrdata board.dat real(v(board_src)) imag(v(board_src))", ".endc", ".end"]
    return "\n".join(head + circuit + control) + "\n"


def sweep_deck(corner, parameters=None, powers=SWEEP_DBM):
    """One tone at 2.14 GHz through the board network, a transient for each available power."""
    model = parameters is not None
    head = (model_head(corner, f"Model power sweep at {corner.name}", parameters) if model else
            transistor_head(corner, f"Transistor power sweep at {corner.name}"))
    circuit = model_supply() if model else supply_lines()
    circuit += [".param p_available_dbm=-40",
                f"vsource source_open 0 dc 0 sin(0 {{sqrt(8*{SOURCE_OHM:g}*1e-3*pow(10, p_available_dbm/10))}} "
                f"{FREQUENCY:g} 0 0 0)", f"rsource source_open src {SOURCE_OHM:g}", "rload rfout 0 50",
                device_line(model)]
    step = 1 / (STEPS_PER_CYCLE * FREQUENCY)
    # The gain moves by parts in 1e4 at the lowest powers, below the default reltol. At the default charge and
    # voltage tolerances the transistors' pad also drifts under drive, as charge leaks onto it behind R_bias.
    # abstol stays at its default, because 1e-14 stops the transient at -25 dBm in its first step and moves
    # neither the pad nor the products of the two-tone deck.
    control = [".options reltol=1e-4 vntol=1e-8 chgtol=1e-18"] + control_head(model) + ["save v(rfout) v(source_open)"]
    for index, power in enumerate(powers):
        control += [f"alterparam p_available_dbm = {power:g}", "reset", f"tran {step:.6g} {SWEEP_STOP:g} 0 {step:.6g}",
                    f"wrdata {sweep_file(index)} v(rfout) v(source_open)", "destroy all"]
    return "\n".join(head + circuit + control + [".endc", ".end"]) + "\n"


def sweep_file(index):
    return f"sweep_{index:02d}.dat"


def noise_deck(corner, parameters):
    """The model in the noise bench's network: 50 ohm source at 290 K, board network, noiseless load."""
    circuit = model_supply() + ["vsource source_open 0 dc 0 ac 1", "rsource source_open src 50", "rload rfout 0 50 noisy=0",
               device_line(True)]
    control = control_head(True) + [
        "op", "let source_dtemp = 16.85 - @rsource[temp]", "alter rsource dtemp = $&source_dtemp",
        f"noise v(rfout) vsource lin 1 {FREQUENCY:g} {FREQUENCY:g} 1", "setplot noise1",
        "let model_factor = inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)",
        "let model_nf_db = 10 * log10(model_factor)", "print model_nf_db", ".endc", ".end"]
    return "\n".join(model_head(corner, f"Model noise figure at {corner.name}", parameters) + circuit + control) + "\n"


# RECORDS

def read_spectrum(path):
    """Columns of a wrdata file of an ac or sp analysis, by name."""
    return tone.read_record(path, "frequency")


def read_columns(path, names, reader=tone.read_record):
    record = reader(path)
    missing = [name for name in names if name not in record]
    if missing:
        raise MeasurementError(f"{path} has no column {missing[0]}")
    return record


def read_sparameters(folder):
    """(frequencies, S as 2 x 2 x N, board series impedance) from the S-parameter deck's files."""
    names = [f"{part}(s_{row}_{column})" for row, column in ("11", "21", "12", "22") for part in ("real", "imag")]
    record = read_columns(folder / "sparameters.dat", names, read_spectrum)
    frequency = record["frequency"]
    if len(frequency) != FIT_POINTS:
        raise MeasurementError(f"{folder / 'sparameters.dat'} holds {len(frequency)} frequencies, not {FIT_POINTS}")
    s = np.zeros((2, 2, len(frequency)), dtype=complex)
    for row, column in ("11", "21", "12", "22"):
        s[int(row) - 1, int(column) - 1] = (record[f"real(s_{row}_{column})"]
                                            + 1j * record[f"imag(s_{row}_{column})"])
    board = read_columns(folder / "board.dat", ["real(v(board_src))", "imag(v(board_src))"], read_spectrum)
    if not np.allclose(board["frequency"], frequency, rtol=1e-9):
        raise MeasurementError("the board network's frequencies are not those of the S-parameters")
    transfer = board["real(v(board_src))"] + 1j * board["imag(v(board_src))"]
    return frequency, s, 500 * transfer / (1 - transfer)


def read_sweep(folder, powers=SWEEP_DBM):
    """Complex gain, open-circuit source to load voltage, at each power of the sweep."""
    gains = []
    for index in range(len(powers)):
        record = read_columns(folder / sweep_file(index), ["v(rfout)", "v(source_open)"])
        output, output_phase = tone.amplitude(record["time"], record["v(rfout)"])
        source, source_phase = tone.amplitude(record["time"], record["v(source_open)"])
        gains.append(output / source * np.exp(1j * (output_phase - source_phase)))
    return np.array(gains)


def transducer_db(gain):
    """Power into 50 ohm over the power available from 50 ohm, for a load over open-circuit source voltage."""
    return 20 * np.log10(np.abs(gain)) + 10 * math.log10(4 * SOURCE_OHM / 50)


# SMALL-SIGNAL MODEL

def model_admittance(parameters, frequency):
    """Y of the model as 2 x 2 x N, and the transfer from v(rfin) to the controlling voltage."""
    p = parameters
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    series = p["r_in"] + s * p["l_in"] + 1 / (s * p["c_in"])
    control = 1 / (s * p["c_in"]) / series
    drain = 1 / p["r_out"] + s * p["c_out"] + 1 / (p["r_l"] + s * p["l_out"])
    tap, shunt = s * p["c_series"], s * p["c_shunt"]
    y = np.zeros((2, 2, len(s)), dtype=complex)
    y[0, 0] = s * p["c_pad"] + 1 / series
    y[1, 0] = tap * p["gm"] * (1 + s * p["tau"]) * control / (drain + tap)
    y[1, 1] = tap + shunt - tap ** 2 / (drain + tap)
    return y, control


def y_to_s(y, z0=twoport.Z0):
    s = np.zeros_like(y)
    identity = np.eye(2)
    for index in range(y.shape[2]):
        normalised = y[:, :, index] * z0
        s[:, :, index] = np.linalg.solve(identity + normalised, identity - normalised)
    return s


def behind_board(s, board):
    out = np.zeros_like(s)
    for index in range(s.shape[2]):
        out[:, :, index] = twoport.abcd_to_s(twoport.series(board[index]) @ twoport.s_to_abcd(s[:, :, index]))
    return out


def model_sparameters(parameters, frequency, board):
    return behind_board(y_to_s(model_admittance(parameters, frequency)[0]), board)


FREE = [name for name in START]


def unpack(x):
    parameters = dict(START)
    for name, value in zip(FREE, x):
        parameters[name] = value * 1e-12 if name == "tau" else START[name] * math.exp(min(max(value, -30), 30))
    return parameters


def misfit(parameters, frequency, measured, board):
    """S11, S21 relative to its size, and S22, through the board network."""
    fitted = model_sparameters(parameters, frequency, board)
    parts = [fitted[0, 0] - measured[0, 0], (fitted[1, 0] - measured[1, 0]) / np.abs(measured[1, 0]),
             fitted[1, 1] - measured[1, 1]]
    return np.concatenate(parts)


def fit_small_signal(frequency, measured, board):
    """Small-signal parameters fitted to S11, S21 and S22 over 1.9 to 2.4 GHz, from seeded starts."""
    def residual(x):
        error = misfit(unpack(x), frequency, measured, board)
        return np.concatenate([error.real, error.imag])

    best = None
    for seed in range(FIT_STARTS):
        start = np.random.default_rng(seed).normal(0, 0.3, len(FREE))
        with np.errstate(all="ignore"):
            solution = least_squares(residual, start, method="lm", max_nfev=20000)
        if np.all(np.isfinite(solution.fun)) and (best is None or solution.cost < best.cost):
            best = solution
    if best is None:
        raise MeasurementError("the small-signal fit found no finite solution")
    parameters = unpack(best.x)
    worst = float(np.max(np.abs(misfit(parameters, frequency, measured, board))))
    return parameters, worst


# NOISE

def noise_parameters(corner, sources=noiseparams.CORE_SOURCES):
    """(rn, gu, g_cor, b_cor) of the chip at rfin, with the noise bench's figure, by the noise-parameter functions."""
    pad_dc, nf_bench_db = noiseparams.bench(corner)
    measurement = noiseparams.measure(corner, pad_dc, sources)
    shunt = noiseparams.front_networks(measurement)[1]
    chip = twoport.behind(shunt, measurement.core_noise)
    fmin, rn, yopt = twoport.parameters(chip)
    correlation = chip[1, 0] / rn
    values = {"rn": rn, "gu": (chip[1, 1] - rn * abs(correlation) ** 2).real,
              "g_cor": correlation.real, "b_cor": correlation.imag, "f_noise": FREQUENCY}
    return values, {"chip_fmin_db": twoport.decibels(fmin), "chip_rn_ohm": rn,
                    "chip_zopt_real_ohm": (1 / yopt).real, "chip_zopt_imag_ohm": (1 / yopt).imag}, nf_bench_db


# LARGE SIGNAL

def control_transfer(parameters, board):
    """v(gate) over the open-circuit source amplitude at 2.14 GHz, through 50 ohm and the board network."""
    y, control = model_admittance(parameters, [FREQUENCY])
    impedance = 1 / y[0, 0, 0]
    return impedance / (impedance + SOURCE_OHM + board) * control[0]


def shaped(voltage, a3, soft=0.0):
    """The model's cubic, held at its peak beyond it when compressive, or its saturating form."""
    voltage = np.asarray(voltage, dtype=float)
    if a3 < 0 and soft > 0:
        return voltage / (1 - a3 * voltage ** 2 / soft) ** soft
    out = voltage + a3 * voltage ** 3
    if a3 < 0:
        peak = math.sqrt(-1 / (3 * a3))
        out = np.where(np.abs(voltage) > peak, np.sign(voltage) * 2 * peak / 3, out)
    return out


def limited(current, limit):
    ratio = current / limit
    return limit * ratio / (1 + ratio ** 4) ** 0.25


def fundamental_ratio(amplitude, parameters, points=512):
    """Fundamental of the output current over its small-signal value, for a gate amplitude."""
    angle = 2 * np.pi * (np.arange(points) + 0.5) / points
    gate = amplitude * np.cos(angle)
    current = limited(parameters["gm"] * shaped(gate, parameters["a3"], parameters.get("soft", 0.0)),
                      parameters["i_limit"])
    fundamental = 2 * np.mean(current * np.cos(angle))
    linear = parameters["gm"] * amplitude
    phase = 2j * np.pi * FREQUENCY * parameters["tau"]
    return abs(fundamental + phase * linear) / abs(linear * (1 + phase))


def model_p1db_dbm(parameters, transfer):
    """Input P1dB of the model from its own describing function, by bisection on the source power.

    A model that does not compress by 1 dB below 30 dBm has an infinite P1dB.
    """
    def drop(dbm):
        source = math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))
        return -20 * math.log10(fundamental_ratio(source * abs(transfer), parameters))

    low, high = -60.0, 30.0
    if drop(high) < 1:
        return math.inf
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if drop(middle) < 1 else (low, middle)
    return (low + high) / 2


def fitted_soft(fitted, transfer, p1db_target_dbm):
    """Exponent of the saturating form that puts the model's P1dB at the target, by bisection.

    The form v / (1 - a3 v^2 / soft)^soft has the cubic's a3, and compresses later as soft falls. From
    SOFT_MOST it reaches 1 dB 0.84 dB past the cubic, so a nearer target keeps the cubic or that form,
    whichever lands closer.
    """
    def p1db(soft):
        return model_p1db_dbm(dict(fitted, soft=soft), transfer)

    cubic_only, softest = p1db(0.0), p1db(SOFT_MOST)
    if softest >= p1db_target_dbm:
        return 0.0 if p1db_target_dbm - cubic_only <= softest - p1db_target_dbm else SOFT_MOST
    if p1db(SOFT_LEAST) < p1db_target_dbm:
        raise compression.CompressionError(f"the transistors' P1dB of {p1db_target_dbm:.3g} dBm lies beyond the "
                                           f"saturating form's reach from the cubic's {cubic_only:.3g} dBm")
    low, high = math.log(SOFT_LEAST), math.log(SOFT_MOST)
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if p1db(math.exp(middle)) >= p1db_target_dbm else (low, middle)
    return math.exp((low + high) / 2)


def large_signal(parameters, cubic, p1db_target_dbm, board):
    """a3 from the fitted cubic, then soft or i_limit so that the model's P1dB is the transistors'.

    The cubic's relative gain change c per mW of source power is 3/4 a3 |H|^2 / (1 + j w tau), with H the
    transfer to the controlling voltage and P = A^2 / (8 R) for an open-circuit amplitude A. The limiter can
    only compress more, so it stays out where the cubic alone already compresses at or below the transistors,
    and there the saturating form with the same a3 moves P1dB later instead.
    """
    transfer = control_transfer(parameters, board)
    per_volt_squared = abs(cubic.coefficient) / (8 * SOURCE_OHM * 1e-3)
    tilt = abs(1 + 2j * np.pi * FREQUENCY * parameters["tau"])
    sign = 1.0 if cubic.expanding else -1.0
    fitted = dict(parameters, a3=sign * 4 / 3 * per_volt_squared * tilt / abs(transfer) ** 2, soft=0.0,
                  i_limit=NO_LIMIT)
    cubic_only = model_p1db_dbm(fitted, transfer)
    if cubic_only <= p1db_target_dbm:
        if fitted["a3"] < 0:
            fitted["soft"] = fitted_soft(fitted, transfer, p1db_target_dbm)
        return fitted, cubic_only

    low, high = math.log(1e-6), math.log(NO_LIMIT)
    for _ in range(60):
        middle = (low + high) / 2
        trial = dict(fitted, i_limit=math.exp(middle))
        low, high = (middle, high) if model_p1db_dbm(trial, transfer) < p1db_target_dbm else (low, middle)
    fitted["i_limit"] = math.exp((low + high) / 2)
    return fitted, cubic_only


def sweep_figures(gains, powers=SWEEP_DBM):
    cubic = compression.fit_cubic(powers, gains)
    small_signal_db = float(transducer_db(cubic.small_signal))
    p1db = compression.p1db_dbm(powers, transducer_db(gains), small_signal_db)
    return cubic, small_signal_db, p1db


def sweep_record(gains, powers=SWEEP_DBM):
    return {"p_available_dbm": list(map(float, powers)), "gain_db": list(map(float, transducer_db(gains))),
            "phase_deg": list(map(float, np.degrees(np.angle(gains))))}


# BENCH

def run(corner):
    """Figures of the bench, and the reason why the large-signal part was refused, or None.

    The small-signal fit and the noise do not need the cubic, so a refused cubic or a sweep without P1dB
    leaves their figures standing and only the large-signal figures missing, which fails their rows.
    """
    folder = corner.folder
    if not OSDI.is_file():
        raise MeasurementError(f"{OSDI} is missing; run make model")

    # TRANSISTORS
    simulate(sparameter_deck(corner), folder / "transistor_sp.sp")
    frequency, measured, board = read_sparameters(folder)
    simulate(sweep_deck(corner), folder / "transistor_sweep.sp")
    transistor_gains = read_sweep(folder)
    noise, chip_figures, nf_bench_db = noise_parameters(corner)

    # SMALL SIGNAL
    small_signal, fit_error = fit_small_signal(frequency, measured, board)
    center = int(np.argmin(np.abs(frequency - FREQUENCY)))
    parameters = small_signal | {"a3": 0.0, "soft": 0.0, "i_limit": NO_LIMIT} | noise
    model_folder = folder / "model"
    simulate(sparameter_deck(corner, parameters), model_folder / "model_sp.sp")
    model_s = read_sparameters(model_folder)[1]
    model_nf = read_figures(simulate(noise_deck(corner, parameters), model_folder / "model_noise.sp"),
                            ["model_nf_db"])["model_nf_db"]
    transistor_s21_db = 20 * math.log10(abs(measured[1, 0, center]))
    model_s21_db = 20 * math.log10(abs(model_s[1, 0, center]))
    figures = {
        "gain_error_db": abs(model_s21_db - transistor_s21_db),
        "gain_db": model_s21_db,
        "nf_db": model_nf,
        "nf_bench_db": nf_bench_db,
        "nf_error_db": abs(model_nf - nf_bench_db),
        "transistor_gain_db": transistor_s21_db,
        "small_signal_fit_error": fit_error,
    } | chip_figures
    sweeps = {"transistor": sweep_record(transistor_gains)}

    # LARGE SIGNAL
    refusal = None
    try:
        cubic, transistor_gain_db, transistor_p1db = sweep_figures(transistor_gains)
        large, cubic_only_p1db = large_signal(small_signal, cubic, transistor_p1db, board[center])
        parameters = large | noise
        simulate(sweep_deck(corner, parameters), model_folder / "model_sweep.sp")
        model_gains = read_sweep(model_folder)
        model_cubic, model_gain_small_db, model_p1db = sweep_figures(model_gains)
    except compression.CompressionError as error:
        refusal = str(error)
    else:
        figures |= {
            "iip3_dbm": model_cubic.iip3_dbm,
            "p1db_in_dbm": model_p1db,
            "transistor_iip3_dbm": cubic.iip3_dbm,
            "transistor_iip3_half_dbm": cubic.iip3_half_dbm,
            "transistor_fit_top_dbm": cubic.top_dbm,
            "transistor_fit_residual": cubic.residual,
            "transistor_p1db_in_dbm": transistor_p1db,
            "p1db_error_db": abs(model_p1db - transistor_p1db),
            "cubic_only_p1db_dbm": cubic_only_p1db,
            "model_iip3_half_dbm": model_cubic.iip3_half_dbm,
            "transient_gain_db": transistor_gain_db,
            "model_transient_gain_db": model_gain_small_db,
        }
        sweeps["model"] = sweep_record(model_gains)

    record = {"corner": corner.name, "figures": figures, "parameters": parameters, "sweeps": sweeps,
              "refused": refusal}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    (folder / "lna_fit.model").write_text(model_card(parameters) + "\n")
    return figures, refusal


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m impadine.model",
        description="Fit the Verilog-A model to the transistors at the signoff corner and run it: S-parameters, "
                    "a single-tone power sweep, the chip's noise parameters at rfin, then the model's own sweep, "
                    "S-parameters and noise figure. Runs as signoff's command bench.")
    parser.parse_args(arguments)
    try:
        figures, refusal = run(noiseparams.corner_from_environment())
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is {value}")
    except (MeasurementError, compression.CompressionError, tone.ToneError, twoport.NoiseFitError, OSError) as error:
        sys.exit(f"model: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if refusal:
        print(f"model: no IIP3 or P1dB figures, because {refusal}", file=sys.stderr)


if __name__ == "__main__":
    main()
