import math
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

from impadine import twotone

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "twotone"
# Waveforms are typed out afresh by each session from seeded steps, so none is stored.
RECORDS = Path(tempfile.mkdtemp(prefix="twotone_records_"))
TONE_AMPLITUDE = 0.02  # -30 dBm available from 50 ohm
POWERS = "-35,-30,-25"


def steps(stop=110e-9, seed=1):
    """Uneven steps up to the bench's own, and sparse ones well before settling."""
    largest = 1 / (64 * 2.17e9)
    dense_from = twotone.SETTLE - 1e-9
    widths = np.random.default_rng(seed).uniform(0.5 * largest, largest, size=int(2 * (stop - dense_from) / largest))
    time = np.concatenate([np.arange(0, dense_from, 0.25e-9), dense_from + np.cumsum(widths)])
    time = time[time < stop]
    return np.append(time, stop)


def sine(time, amplitude, frequency, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


def pad_voltage(time, drift_per_second=0.0):
    """0.805 V of bias with 50 mV of each tone on it, and a steady drift."""
    return 0.805 + drift_per_second * time + sine(time, 0.05, 2.13e9, 0.7) + sine(time, 0.05, 2.15e9, 2.9)


def write_case(name, time, output, source=None, pad=None):
    """A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    if source is None:
        source = sine(time, TONE_AMPLITUDE, 2.13e9) + sine(time, TONE_AMPLITUDE, 2.15e9)
    if pad is None:
        pad = pad_voltage(time)
    path = RECORDS / name
    lines = [" time              v(rfout)          v(source_open)    v(rfin)"]
    lines += [f" {t: .12e} {o: .9e} {s: .9e} {v: .12e}" for t, o, s, v in zip(time, output, source, pad)]
    path.write_text("\n".join(lines) + "\n")
    return path


def two_tone_output(time, low_product, high_product):
    """0.06 V tones with their products, a bias level, a beat and second harmonics beside them."""
    return (0.9 + sine(time, 0.06, 2.13e9, 0.3) + sine(time, 0.06, 2.15e9, 1.1)
            + sine(time, low_product, 2.11e9, 2.0) + sine(time, high_product, 2.17e9, -0.4)
            + sine(time, 0.004, 20e6) + sine(time, 0.003, 4.26e9) + sine(time, 0.003, 4.30e9))


def dbm_into_50(amplitude):
    return 10 * math.log10(amplitude ** 2 / 100 / 1e-3)


# ONE RUN

@pytest.mark.parametrize("low_product, high_product", [(60e-6, 120e-6), (120e-6, 60e-6)])
def test_products_of_known_level_on_their_own_side(low_product, high_product):
    time = steps()
    path = write_case(f"two_tone_{low_product:.0e}_{high_product:.0e}.dat", time,
                      two_tone_output(time, low_product, high_product))
    figures = twotone.measure(path)
    assert figures["p_low_dbm"] == pytest.approx(-30, abs=0.01)
    assert figures["p_high_dbm"] == pytest.approx(-30, abs=0.01)
    assert figures["out_low_dbm"] == pytest.approx(dbm_into_50(0.06), abs=0.01)
    assert figures["im3_low_dbm"] == pytest.approx(dbm_into_50(low_product), abs=0.05)
    assert figures["im3_high_dbm"] == pytest.approx(dbm_into_50(high_product), abs=0.05)
    # -30 dBm in, 0.06 V out and products 60 dB down make an intercept 30 dB above the tones
    expected = -30 + (dbm_into_50(0.06) - dbm_into_50(low_product)) / 2
    assert figures["iip3_low_dbm"] == pytest.approx(expected, abs=0.03)


def test_the_last_common_period_is_read():
    time = steps(stop=210e-9)
    early = np.where(time < 110e-9, 1.0, 0.0)
    output = two_tone_output(time, 60e-6, 60e-6) + early * sine(time, 600e-6, 2.11e9)
    figures = twotone.measure(write_case("two_tone_two_periods.dat", time, output))
    assert figures["im3_low_dbm"] == pytest.approx(dbm_into_50(60e-6), abs=0.05)


@pytest.mark.parametrize("drift_uv", [90.0, -90.0])
def test_pad_drift_of_known_size_through_the_tones(drift_uv):
    # The two 10 ns spans are centred 90 ns apart, so 100 uV every 100 ns gives 90 uV.
    time = steps()
    slope = drift_uv * 1e-6 / 90e-9
    path = write_case(f"two_tone_pad_{drift_uv:+.0f}.dat", time, two_tone_output(time, 60e-6, 60e-6),
                      pad=pad_voltage(time, slope))
    figures = twotone.measure(path)
    assert figures["pad_drift_uv"] == pytest.approx(drift_uv, abs=2)
    assert figures["pad_start_mv"] == pytest.approx((0.805 + slope * 15e-9) * 1e3, abs=2e-3)


def test_no_tone_gives_the_pad_alone():
    time = steps()
    silent = np.zeros_like(time)
    path = write_case("two_tone_no_tone.dat", time, 0.9 + silent, source=silent, pad=0.805 + silent)
    figures = twotone.measure(path)
    assert set(figures) == {"pad_start_mv", "pad_end_mv", "pad_drift_uv"}
    assert figures["pad_start_mv"] == pytest.approx(805, abs=1e-6)
    assert figures["pad_drift_uv"] == pytest.approx(0, abs=1e-6)


def test_one_tone_off_fails():
    time = steps()
    path = write_case("two_tone_one_tone.dat", time, two_tone_output(time, 60e-6, 60e-6),
                      source=sine(time, TONE_AMPLITUDE, 2.13e9))
    with pytest.raises(twotone.TwoToneError, match="the high tone is off and the other is on"):
        twotone.measure(path)


def test_record_short_of_a_common_period_fails():
    time = steps(stop=105e-9)
    with pytest.raises(twotone.TwoToneError, match="short of one common period"):
        twotone.measure(write_case("two_tone_short.dat", time, two_tone_output(time, 60e-6, 60e-6)))


@pytest.mark.parametrize("damage", ["word", "field", "column", "pad"])
def test_garbled_record_fails(damage):
    time = steps()
    path = write_case(f"two_tone_garbled_{damage}.dat", time, two_tone_output(time, 60e-6, 60e-6))
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    if damage == "word":
        lines[middle] = lines[middle].replace("e-", "x-", 1)
    elif damage == "field":
        lines[middle] = " ".join(lines[middle].split()[:2])
    elif damage == "column":
        lines[0] = lines[0].replace("v(source_open)", "v(src)")
    else:
        lines[0] = lines[0].replace("v(rfin)", "v(pad)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(twotone.TwoToneError):
        twotone.measure(path)


def test_missing_record_fails_with_one_line():
    missing = RECORDS / "two_tone_never_written.dat"
    done = subprocess.run([sys.executable, "-m", "impadine.twotone", str(missing)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1


# FIT OF THE SWEEP

def sweep(case, steps=64, powers=(-35, -30, -25)):
    return twotone.sweep(twotone.read_runs(CASES / case), steps, powers)


@pytest.mark.parametrize("case, low, high, lower", [
    ("values_high_side_lower.csv", -3.0, -3.5, "high"),
    ("values_low_side_lower.csv", -4.0, -3.5, "low"),
])
def test_intercept_from_known_slopes(case, low, high, lower):
    fits = twotone.intercepts(sweep(case))
    assert fits["low"]["iip3_dbm"] == pytest.approx(low, abs=1e-3)
    assert fits["high"]["iip3_dbm"] == pytest.approx(high, abs=1e-3)
    assert fits["low"]["fundamental_slope"] == pytest.approx(1.0, abs=1e-3)
    assert fits["low"]["im3_slope"] == pytest.approx(3.0, abs=1e-3)
    assert twotone.worse_side({side: fits[side]["iip3_dbm"] for side in twotone.SIDES}) == lower
    assert not fits["low"]["failures"] and not fits["high"]["failures"]


@pytest.mark.parametrize("case, low, high, worse, crossing", [
    ("values_curved_high_worse.csv", -2.6605, -2.9405, "high", -5.3158),
    ("values_curved_low_worse.csv", -2.9105, -2.6905, "low", -5.2880),
])
def test_customary_intercept_at_the_lowest_power(case, low, high, worse, crossing):
    # Slopes of 0.99 and 3.15, the runs listed from the highest power down. In the first case the lines through
    # the points at -35.007 dBm cross at -35.007 + (-19.307 + 84.0) / 2 for 2.11 GHz and at
    # -35.007 + (-19.367 + 83.5) / 2 for 2.17 GHz, and the second swaps the products.
    points = sweep(case)
    headline = twotone.customary(points)
    assert headline["low"] == pytest.approx(low, abs=1e-3)
    assert headline["high"] == pytest.approx(high, abs=1e-3)
    assert twotone.worse_side(headline) == worse
    assert twotone.intercepts(points)[worse]["iip3_dbm"] == pytest.approx(crossing, abs=1e-3)


def test_slope_far_from_three_is_a_failure_and_kept():
    fits = twotone.intercepts(sweep("values_im3_slope_2p5.csv"))
    assert fits["low"]["im3_slope"] == pytest.approx(2.5, abs=1e-3)
    assert fits["low"]["iip3_dbm"] == pytest.approx(-3.0, abs=1e-3)
    assert any("IM3 slope 2.500" in failure for failure in fits["low"]["failures"])


def test_finer_step_is_compared_run_by_run():
    runs = twotone.read_runs(CASES / "values_step_moves.csv")
    points, finer = (twotone.sweep(runs, steps, [-35, -30, -25]) for steps in (64, 128))
    change, _, _ = twotone.step_changes(points, finer)
    assert change == pytest.approx(0.8, abs=1e-3)


@pytest.mark.parametrize("case, message", [
    ("values_never_written.csv", "no values file"),
    ("values_garbled.csv", "not a number"),
    ("values_missing_im3.csv", "no im3_high at tt p_tone_dbm=-30.0 steps_per_cycle=64.0"),
    ("values_idle.csv", "no p_low, p_high, out_low, out_high, im3_low, im3_high at tt tone_scale=0.0"),
])
def test_bad_values_fail(case, message):
    with pytest.raises(twotone.TwoToneError, match=message):
        twotone.read_runs(CASES / case)


def test_too_few_powers_fail():
    with pytest.raises(twotone.TwoToneError, match="2 runs at 64 steps a cycle for 3 tone powers"):
        sweep("values_two_powers.csv")
    with pytest.raises(twotone.TwoToneError, match="fewer than 3"):
        twotone.intercepts(sweep("values_two_powers.csv", powers=(-35, -30)))


def test_missing_finer_step_fails():
    with pytest.raises(twotone.TwoToneError, match="0 runs at 128 steps a cycle"):
        sweep("values_no_finer_step.csv", steps=128)


def test_run_at_another_power_fails():
    with pytest.raises(twotone.TwoToneError, match="measured -25.007 dBm"):
        sweep("values_high_side_lower.csv", powers=(-35, -30, -24))


# RECORD

@pytest.mark.parametrize("value, shown", [(-8.99e-8, "0.0"), (0.04, "0.0"), (-0.06, "-0.1"), (32.17, "32.2")])
def test_drift_in_microvolts(value, shown):
    assert twotone.microvolts(value) == shown


def record(values, model, output, *more):
    return subprocess.run([sys.executable, "-m", "impadine.twotone", "record", str(values), f"--powers={POWERS}",
                           "--steps=64,128", "--model", str(model), "--title", "Written by a test.",
                           "--output", str(output), *map(str, more)], cwd=ROOT, capture_output=True, text=True)


def test_record_beside_the_model(tmp_path):
    output = tmp_path / "two_tone.md"
    done = record(CASES / "values_high_side_lower.csv", CASES / "model_tt.json", output,
                  "--idle", CASES / "values_idle.csv", "--csv", tmp_path / "points.csv")
    assert done.returncode == 0, done.stderr
    points = (tmp_path / "points.csv").read_text().splitlines()
    assert points[0] == "p_tone_dbm,fundamental_dbm,im3_dbm"
    assert points[2] == "-30.0070,-14.3670,-67.3810"
    text = output.read_text()
    assert text.splitlines()[0] == "Written by a test."
    assert "| Slope 1 and 3 at the lowest power | 64 | -3.00 | -3.50 | -3.50 |" in text
    assert "| IIP3 from the two tones, worse product (2.17 GHz), 64 steps a cycle | -3.50 |" in text
    assert "| IIP3 from the model | -3.00 | model |" in text
    assert "| Two tones less model | -0.50 | |" in text
    assert "from 64 to 128 steps a cycle is 0.10 dB" in text
    assert "| No tone | 804.907 | 804.907 | 0.1 |" in text
    assert "| -30.01 | -14.31 | -14.37 | -68.32 | -67.38 | -3.00 / -3.50 | 1.5 / 1.2 |" in text
    assert "0 failures." in text


@pytest.mark.parametrize("case, lines", [
    ("values_curved_high_worse.csv", [
        "| Slope 1 and 3 at the lowest power | 64 | -2.66 | -2.94 | -2.94 |",
        "| Slope 1 and 3 at the lowest power | 128 | -2.61 | -2.89 | -2.89 |",
        "| Crossing of the fitted lines | 64 | -5.06 | -5.32 | -5.32 |",
        "| IIP3 from the two tones, worse product (2.17 GHz), 64 steps a cycle | -2.94 |",
        "| Two tones less model | 0.06 | |",
        "-35.0070,-19.3670,-83.5000"]),
    ("values_curved_low_worse.csv", [
        "| Slope 1 and 3 at the lowest power | 64 | -2.91 | -2.69 | -2.91 |",
        "| Crossing of the fitted lines | 64 | -5.29 | -5.08 | -5.29 |",
        "| IIP3 from the two tones, worse product (2.11 GHz), 64 steps a cycle | -2.91 |",
        "| Two tones less model | 0.09 | |",
        "-35.0070,-19.3070,-83.5000"]),
])
def test_record_headline_is_the_customary_figure(tmp_path, case, lines):
    output = tmp_path / "two_tone.md"
    done = record(CASES / case, CASES / "model_tt.json", output, "--csv", tmp_path / "points.csv")
    assert done.returncode == 0, done.stderr
    text = output.read_text() + (tmp_path / "points.csv").read_text()
    for line in lines:
        assert line in text
    assert "the IIP3 at the lowest power moves 0.05 dB" in text


def test_missing_model_is_written_and_fails(tmp_path):
    output = tmp_path / "two_tone.md"
    done = record(CASES / "values_high_side_lower.csv", CASES / "model_never_written.json", output)
    assert done.returncode == 1
    text = output.read_text()
    assert "| IIP3 from the model | missing | model |" in text
    assert "| IIP3 from the two tones, worse product (2.17 GHz), 64 steps a cycle | -3.50 |" in text
    assert "1 failure." in text


@pytest.mark.parametrize("idle, message", [
    ("values_idle_drifting.csv", "with no tone the pad moves 100.0 uV over the window, more than 50 uV"),
    ("values_idle_no_end.csv", "pad DC with no tone missing: no pad_end at tt tone_scale=0.0"),
    ("values_idle_never_written.csv", "pad DC with no tone missing: no values file"),
    ("values_high_side_lower.csv", "pad DC with no tone missing: no pad_start, pad_end at tt p_tone_dbm=-35.0"),
])
def test_pad_without_tone_is_written_and_fails(tmp_path, idle, message):
    output = tmp_path / "two_tone.md"
    done = record(CASES / "values_high_side_lower.csv", CASES / "model_tt.json", output, "--idle", CASES / idle)
    assert done.returncode == 1
    text = output.read_text()
    assert message in text
    assert "| IIP3 from the two tones, worse product (2.17 GHz), 64 steps a cycle | -3.50 |" in text


@pytest.mark.parametrize("case, message", [
    ("values_im3_slope_2p5.csv", "IM3 slope 2.500 outside 2.8 to 3.2"),
    ("values_step_moves.csv", "move 0.80 dB with the finer step"),
])
def test_failure_is_written_and_fails(tmp_path, case, message):
    output = tmp_path / "two_tone.md"
    done = record(CASES / case, CASES / "model_tt.json", output)
    assert done.returncode == 1
    assert message in output.read_text()


def test_unreadable_sweep_is_written_and_fails(tmp_path):
    output = tmp_path / "two_tone.md"
    done = record(CASES / "values_garbled.csv", CASES / "model_tt.json", output)
    assert done.returncode == 1
    assert "not a number" in output.read_text()
    assert len(done.stderr.strip().splitlines()) == 1
