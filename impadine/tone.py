import math
import os
import sys
from pathlib import Path

import numpy as np

FREQUENCY = 2.14e9
SETTLE = 10e-9  # input network and output tank settled
MIN_CYCLES = 20
POINTS_PER_CYCLE = 128
MIN_STEPS_PER_CYCLE = 20  # coarser steps lose the fundamental to interpolation
SOURCE_OHM = 50.0
LOAD_OHM = 50.0
OUTPUT = "v(rfout)"
SOURCE = "v(source_open)"


class ToneError(Exception):
    pass


# RECORD

def read_record(path, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name.

    The first column is the analysis' scale: time for a transient, frequency for ac, sp or noise.
    """
    path = Path(path)
    if not path.is_file():
        raise ToneError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise ToneError(f"{path} holds no samples")
    names = [name.lower() for name in lines[0]]
    if names[0] != scale or len(set(names)) != len(names):
        raise ToneError(f"{path} does not start with a header of {scale} and vector names")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ToneError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ToneError(f"{path} line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ToneError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ToneError(f"{path} has {scale} that does not rise")
    return {name: data[:, column] for column, name in enumerate(names)}


# FOURIER OVER WHOLE CYCLES

def window(time, frequency=FREQUENCY, settle=SETTLE, min_cycles=MIN_CYCLES):
    """Start, end and number of the whole cycles that end at the last sample and begin after the settling time."""
    period = 1 / frequency
    start_limit = max(settle, time[0])
    cycles = math.floor((time[-1] - start_limit) / period * (1 + 1e-9))
    if cycles < min_cycles:
        raise ToneError(f"the record from {start_limit * 1e9:.3g} to {time[-1] * 1e9:.3g} ns holds {max(cycles, 0)} "
                        f"whole cycles after settling, fewer than {min_cycles}")
    end = time[-1]
    return end - cycles * period, end, cycles


def amplitude(time, values, frequency=FREQUENCY, settle=SETTLE, min_cycles=MIN_CYCLES):
    """Peak amplitude and phase of the fundamental, as A sin(2 pi f t + phase) with t from zero."""
    start, end, cycles = window(time, frequency, settle, min_cycles)
    steps = np.diff(time[np.searchsorted(time, start, side="right") - 1:])
    if steps.max() > 1 / (frequency * MIN_STEPS_PER_CYCLE) * (1 + 1e-6):
        raise ToneError(f"time steps up to {steps.max() * 1e12:.3g} ps are too coarse for {frequency / 1e9:g} GHz")

    # Resample onto a uniform grid of whole cycles, so that the DC level and every harmonic fall in other bins.
    count = cycles * POINTS_PER_CYCLE
    index = np.arange(count)
    samples = np.interp(start + (end - start) * index / count, time, values)
    phasor = 2 / count * np.sum(samples * np.exp(-2j * np.pi * cycles * index / count))
    phasor *= np.exp(-2j * np.pi * frequency * start)
    return abs(phasor), float(np.angle(1j * phasor))


def gain_db(output_amplitude, source_amplitude, load_ohm=LOAD_OHM, source_ohm=SOURCE_OHM):
    """Power into the load over the power available from the source."""
    if source_amplitude <= 0 or output_amplitude <= 0:
        raise ToneError("a fundamental amplitude is zero")
    load_power = output_amplitude ** 2 / (2 * load_ohm)
    available_power = source_amplitude ** 2 / (8 * source_ohm)
    return 10 * math.log10(load_power / available_power)


# FIGURES

def measure(path):
    record = read_record(path)
    for name in (OUTPUT, SOURCE):
        if name not in record:
            raise ToneError(f"{path} has no column {name}")
    output, _ = amplitude(record["time"], record[OUTPUT])
    source, _ = amplitude(record["time"], record[SOURCE])
    return {
        "gain_db": gain_db(output, source),
        "vout_amplitude_mv": output * 1e3,
        "p_available_dbm": 10 * math.log10(source ** 2 / (8 * SOURCE_OHM) / 1e-3),
    }


def post_main(arguments, measure_file, record, program, errors):
    """Run a post script on a waveform file, given or in signoff's run folder, and print its figures."""
    if arguments:
        path = Path(arguments[0])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / record
    else:
        print(f"{program}: give a waveform file or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = measure_file(path)
    except errors as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(arguments):
    return post_main(arguments, measure, "tone.dat", "tone", ToneError)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
