import math
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

from impadine import compression, model, tone, twoport

ROOT = Path(__file__).resolve().parent.parent
WORK = Path(tempfile.mkdtemp(prefix="model_tests_"))

KNOWN = dict(model.START, c_pad=120e-15, r_in=60.0, l_in=2e-9, c_in=300e-15, gm=30e-3, tau=-20e-12, r_out=450.0,
             l_out=4.5e-9, r_l=2.0, c_out=150e-15, c_series=1.3e-12, c_shunt=1.6e-12)
NOISE = {"rn": 30.0, "gu": 0.4e-3, "g_cor": 0.7e-3, "b_cor": 6e-3, "f_noise": 2.14e9}


def board_impedance(frequency):
    omega = 2 * np.pi * np.asarray(frequency)
    return 1 / (1j * omega * 22e-12) + 1j * omega * 10.9e-9 + 4.9


# EQUATIONS IN NGSPICE

@pytest.fixture(scope="module")
def osdi():
    if not shutil.which("openvaf"):
        pytest.fail("openvaf is not installed")
    path = WORK / "lna.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "lna.va"), "-o", str(path)], check=True, capture_output=True)
    return path


def run_deck(name, text):
    deck = WORK / name
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=WORK, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def test_verilog_a_gives_the_fitted_equations(osdi):
    parameters = KNOWN | NOISE | {"a3": -2.0, "i_limit": 1.0}
    deck = f"""Model S-parameters against its equations
{model.model_card(parameters)}
vin rfin 0 dc 0 ac 0 portnum 1 z0 50
vout rfout 0 dc 0 ac 0 portnum 2 z0 50
nlna rfin rfout 0 lna_fit
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
sp lin 3 1.9g 2.4g
wrdata model_sp.dat real(s_1_1) imag(s_1_1) real(s_2_1) imag(s_2_1) real(s_2_2) imag(s_2_2)
.endc
.end
"""
    run_deck("model_sp.sp", deck)
    record = model.read_spectrum(WORK / "model_sp.dat")
    assert len(record["frequency"]) == 3
    expected = model.y_to_s(model.model_admittance(parameters, record["frequency"])[0])
    for row, column in ((1, 1), (2, 1), (2, 2)):
        simulated = record[f"real(s_{row}_{column})"] + 1j * record[f"imag(s_{row}_{column})"]
        assert np.max(np.abs(simulated - expected[row - 1, column - 1])) < 1e-6


@pytest.mark.parametrize("inductance", [0.0, 8e-9])
def test_verilog_a_noise_follows_its_parameters(osdi, inductance):
    # A 50 ohm source with a series inductor sees a complex admittance, so the sign of b_cor matters.
    parameters = KNOWN | NOISE | {"a3": 0.0, "i_limit": 1.0}
    deck = f"""Model noise factor against its parameters
{model.model_card(parameters)}
vsource source 0 dc 0 ac 1
rsource source tune 50
lsource tune rfin {inductance:g}
nlna rfin rfout 0 lna_fit
rload rfout 0 50 noisy=0
.control
pre_osdi {osdi}
set numdgt=10
op
let source_dtemp = 16.85 - @rsource[temp]
alter rsource dtemp = $&source_dtemp
noise v(rfout) vsource lin 1 2.14g 2.14g 1
setplot noise1
let factor = inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)
print factor
.endc
.end
"""
    printed = run_deck(f"model_noise_{inductance:g}.sp", deck)
    factor = float(next(line for line in printed.splitlines() if line.strip().startswith("factor =")).split("=")[1])
    correlation = complex(NOISE["g_cor"], NOISE["b_cor"])
    noise = np.array([[NOISE["rn"], NOISE["rn"] * correlation.conjugate()],
                      [NOISE["rn"] * correlation, NOISE["gu"] + NOISE["rn"] * abs(correlation) ** 2]])
    source = 1 / complex(50, 2 * math.pi * 2.14e9 * inductance)
    assert factor == pytest.approx(twoport.noise_factor(noise, source), rel=1e-4)


# FIT

def test_small_signal_fit_returns_the_gain():
    frequency = np.linspace(model.FIT_START, model.FIT_STOP, model.FIT_POINTS)
    board = board_impedance(frequency)
    measured = model.model_sparameters(KNOWN, frequency, board)
    fitted, worst = model.fit_small_signal(frequency, measured, board)
    assert worst < 1e-3
    center = int(np.argmin(np.abs(frequency - model.FREQUENCY)))
    refit = model.model_sparameters(fitted, frequency, board)
    assert 20 * math.log10(abs(refit[1, 0, center] / measured[1, 0, center])) == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("sign", [-1, 1])
def test_cubic_sets_a3_with_its_sign(sign):
    untilted = dict(KNOWN, tau=0.0)
    coefficient = sign / 10 ** (-3.0 / 10)
    cubic = compression.CubicFit(1 + 0j, complex(coefficient), -3.0, -3.0, -20.0, 8, 0.0)
    board = board_impedance([model.FREQUENCY])[0]
    # A compressing cubic 0.14 dB short of the transistors' P1dB keeps its form and no limiter.
    fitted, _ = model.large_signal(untilted, cubic, 100.0 if sign > 0 else -12.5, board)
    assert math.copysign(1, fitted["a3"]) == sign
    assert (fitted["i_limit"] == model.NO_LIMIT and fitted["soft"] == 0) or sign > 0

    # at -30 dBm the model's gain must move by c P, 1/500 of the gain, down when compressing
    source = math.sqrt(8 * model.SOURCE_OHM * 1e-3 * 1e-3)
    ratio = model.fundamental_ratio(source * abs(model.control_transfer(untilted, board)), fitted)
    assert ratio - 1 == pytest.approx(coefficient * 1e-3, rel=0.01)


def test_expanding_cubic_gets_a_limiter():
    cubic = compression.CubicFit(1 + 0j, complex(1 / 10 ** (-3.0 / 10)), -3.0, -3.0, -20.0, 8, 0.0)
    board = board_impedance([model.FREQUENCY])[0]
    fitted, cubic_only = model.large_signal(KNOWN, cubic, -12.0, board)
    assert cubic_only == math.inf
    assert fitted["a3"] > 0
    assert model.model_p1db_dbm(fitted, model.control_transfer(KNOWN, board)) == pytest.approx(-12.0, abs=0.01)


def test_limiter_brings_p1db_down_to_the_transistors():
    # Without tau the cubic alone compresses 1 dB at 9.64 dB below IIP3.
    untilted = dict(KNOWN, tau=0.0)
    cubic = compression.CubicFit(1 + 0j, -1 / 10 ** (-3.0 / 10), -3.0, -3.0, -20.0, 8, 0.0)
    board = board_impedance([model.FREQUENCY])[0]
    fitted, cubic_only = model.large_signal(untilted, cubic, -15.0, board)
    assert cubic_only == pytest.approx(-3.0 + 10 * math.log10(1 - 10 ** (-1 / 20)), abs=0.1)
    assert fitted["i_limit"] < model.NO_LIMIT
    assert model.model_p1db_dbm(fitted, model.control_transfer(untilted, board)) == pytest.approx(-15.0, abs=0.01)


def slower_case():
    untilted = dict(KNOWN, tau=0.0)
    cubic = compression.CubicFit(1 + 0j, -1 / 10 ** (-3.0 / 10), -3.0, -3.0, -20.0, 8, 0.0)
    board = board_impedance([model.FREQUENCY])[0]
    return untilted, cubic, board


def test_saturating_form_keeps_the_cubic_at_small_amplitude():
    # v (1 + c v^2)^-p = v - p c v^3 + p (p + 1) / 2 c^2 v^5, so the fundamental ratio is
    # 1 + 3/4 a3 A^2 + 5/8 a5 A^4 with a3 = -p c and a5 = (p + 1) / (2 p) a3^2
    parameters = dict(KNOWN, tau=0.0, a3=-2.0, soft=0.25, i_limit=model.NO_LIMIT)
    a5 = (0.25 + 1) / 0.5 * 4.0
    assert model.fundamental_ratio(0.05, parameters) == pytest.approx(1 - 0.75 * 2.0 * 0.0025 + 0.625 * a5 * 0.05 ** 4,
                                                                     rel=2e-5)
    assert model.fundamental_ratio(0.05, dict(parameters, soft=0.0)) == pytest.approx(1 - 0.75 * 2.0 * 0.0025,
                                                                                    rel=1e-6)


def test_saturating_form_never_folds_back():
    voltage = np.linspace(0, 5, 1001)
    for soft in (0.02, 0.15, 0.5):
        assert np.all(np.diff(model.shaped(voltage, -2.0, soft)) > 0)


@pytest.mark.parametrize("target", [-11.0, -10.4, -8.0])
def test_saturating_form_brings_p1db_up_to_the_transistors(target):
    # The cubic alone reaches 1 dB at -12.64 dBm; these transistors reach it 1.6 to 4.6 dB later.
    untilted, cubic, board = slower_case()
    fitted, cubic_only = model.large_signal(untilted, cubic, target, board)
    assert cubic_only == pytest.approx(-12.64, abs=0.1)
    assert model.SOFT_LEAST < fitted["soft"] < model.SOFT_MOST
    assert fitted["i_limit"] == model.NO_LIMIT
    assert model.model_p1db_dbm(fitted, model.control_transfer(untilted, board)) == pytest.approx(target, abs=0.01)


def test_a_later_target_needs_a_softer_form():
    untilted, cubic, board = slower_case()
    near = model.large_signal(untilted, cubic, -11.0, board)[0]["soft"]
    far = model.large_signal(untilted, cubic, -8.0, board)[0]["soft"]
    assert near > far


@pytest.mark.parametrize("target, soft", [(-12.3, 0.0), (-12.0, model.SOFT_MOST)])
def test_a_near_target_takes_the_closer_of_the_cubic_and_the_softest_step(target, soft):
    # The first step of the form lands 0.84 dB past the cubic, at about -11.80 dBm.
    untilted, cubic, board = slower_case()
    assert model.large_signal(untilted, cubic, target, board)[0]["soft"] == soft


def test_a_target_beyond_the_form_fails():
    untilted, cubic, board = slower_case()
    with pytest.raises(compression.CompressionError, match="beyond the saturating form"):
        model.large_signal(untilted, cubic, 20.0, board)


# RECORDS

def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "sparameters.dat"
    path.write_text(" frequency real(s_1_1)\n 1.9e9 0.5\n 2.0e9 zero\n")
    with pytest.raises(tone.ToneError, match="not numeric"):
        model.read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(tone.ToneError, match="no waveform file"):
        model.read_spectrum(tmp_path / "board.dat")


def test_missing_sweep_point_fails(tmp_path):
    with pytest.raises(Exception, match="no waveform file"):
        model.read_sweep(tmp_path)
