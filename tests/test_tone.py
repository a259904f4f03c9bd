import math
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

from impadine import tone

ROOT = Path(__file__).resolve().parent.parent
# Waveforms are typed out afresh by each session from seeded steps, so none is stored.
RECORDS = Path(tempfile.mkdtemp(prefix="tone_records_"))
OMEGA = 2 * math.pi * tone.FREQUENCY
SOURCE_AMPLITUDE = 0.02  # -30 dBm available from 50 ohm


def steps(stop=21e-9, seed=1):
    """Uneven steps up to the bench's own, as ngspice takes them, and sparse ones well before settling."""
    largest = 1 / (64 * tone.FREQUENCY)
    dense_from = tone.SETTLE - 1e-9
    widths = np.random.default_rng(seed).uniform(0.5 * largest, largest, size=int(2 * (stop - dense_from) / largest))
    time = np.concatenate([np.arange(0, dense_from, 0.25e-9), dense_from + np.cumsum(widths)])
    return time[time <= stop]


def write_case(name, time, output, source=None):
    """A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    if source is None:
        source = SOURCE_AMPLITUDE * np.sin(OMEGA * time)
    RECORDS.mkdir(parents=True, exist_ok=True)
    path = RECORDS / name
    lines = [" time              v(rfout)          v(source_open)   "]
    lines += [f" {t: .9e} {o: .7e} {s: .7e}" for t, o, s in zip(time, output, source)]
    path.write_text("\n".join(lines) + "\n")
    return path


# KNOWN ANSWERS

def test_sine_of_known_amplitude_and_phase():
    time = steps()
    record = tone.read_record(write_case("tone_known_sine.dat", time, 0.0375 * np.sin(OMEGA * time + 0.7)))
    amplitude, phase = tone.amplitude(record["time"], record["v(rfout)"])
    assert amplitude == pytest.approx(0.0375, rel=2e-3)
    assert phase == pytest.approx(0.7, abs=0.01)


@pytest.mark.parametrize("gain", [14.0, -6.0])
def test_known_gain_and_its_sign(gain):
    time = steps()
    # A matched through line delivers half the open-circuit voltage, which is 0 dB.
    output = 0.5 * SOURCE_AMPLITUDE * 10 ** (gain / 20) * np.sin(OMEGA * time - 1.2)
    figures = tone.measure(write_case(f"tone_gain_{gain:+.0f}db.dat", time, output))
    assert figures["gain_db"] == pytest.approx(gain, abs=0.01)
    assert figures["p_available_dbm"] == pytest.approx(-30, abs=0.01)


def test_offset_and_harmonics_leave_the_fundamental():
    time = steps()
    output = 0.8 + 0.05 * np.sin(OMEGA * time) + 0.03 * np.sin(2 * OMEGA * time + 0.3) + 0.01 * np.cos(3 * OMEGA * time)
    record = tone.read_record(write_case("tone_offset_harmonics.dat", time, output))
    amplitude, _ = tone.amplitude(record["time"], record["v(rfout)"])
    assert amplitude == pytest.approx(0.05, rel=2e-3)


def test_only_cycles_after_settling_count():
    time = steps()
    envelope = np.where(time < tone.SETTLE, 2.0, 1.0)
    record = tone.read_record(write_case("tone_settling.dat", time, 0.05 * envelope * np.sin(OMEGA * time)))
    amplitude, _ = tone.amplitude(record["time"], record["v(rfout)"])
    assert amplitude == pytest.approx(0.05, rel=2e-3)


# BAD RECORDS

def test_missing_file_fails():
    missing = RECORDS / "tone_never_written.dat"
    missing.unlink(missing_ok=True)
    with pytest.raises(tone.ToneError, match="no waveform file"):
        tone.measure(missing)


@pytest.mark.parametrize("damage", ["word", "field", "header", "time"])
def test_garbled_file_fails(damage):
    time = steps()
    path = write_case(f"tone_garbled_{damage}.dat", time, 0.05 * np.sin(OMEGA * time))
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    if damage == "word":
        lines[middle] = lines[middle].replace("e-", "x-", 1)
    elif damage == "field":
        lines[middle] = " ".join(lines[middle].split()[:2])
    elif damage == "header":
        lines = lines[1:]
    else:
        lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tone.ToneError):
        tone.measure(path)


def test_too_few_whole_cycles_fail():
    time = steps(stop=tone.SETTLE + (tone.MIN_CYCLES - 0.5) / tone.FREQUENCY)
    path = write_case("tone_short.dat", time, 0.05 * np.sin(OMEGA * time))
    with pytest.raises(tone.ToneError, match="whole cycles"):
        tone.measure(path)


def test_coarse_steps_fail():
    time = np.arange(0, 21e-9, 1 / (8 * tone.FREQUENCY))
    path = write_case("tone_coarse.dat", time, 0.05 * np.sin(OMEGA * time))
    with pytest.raises(tone.ToneError, match="too coarse"):
        tone.measure(path)


def test_command_exits_non_zero_with_one_line():
    missing = RECORDS / "tone_never_written.dat"
    missing.unlink(missing_ok=True)
    done = subprocess.run([sys.executable, "-m", "impadine.tone", str(missing)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
