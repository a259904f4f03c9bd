import math

import numpy as np
import pytest

from impadine import twoport

OMEGA = 2 * math.pi * 2.14e9
ZERO = np.zeros((2, 2), dtype=complex)
CORE = (1.2, 45.0, complex(3.0e-3, -4.5e-3))  # Fmin, Rn (ohm), Yopt (S), near the degenerated core's
SOURCES = [complex(g, b) for g in (4e-3, 12e-3, 30e-3) for b in (-10e-3, -2e-3, 6e-3)]


def core_noise():
    return twoport.matrix_from_parameters(*CORE)


def lossless(abcd):
    return abcd, ZERO


def skrf_network(abcd, noise=None):
    import skrf
    from skrf.constants import K_BOLTZMANN, T0

    frequency = skrf.Frequency(2.14, 2.14, 1, unit="GHz")
    network = skrf.Network(frequency=frequency, s=twoport.abcd_to_s(abcd)[None], z0=50)
    if noise is not None:
        network.noise = (4 * K_BOLTZMANN * T0 * noise)[None]
        network.noise_freq = frequency
    return network


# TRANSFORM

def test_lossless_network_keeps_fmin():
    front = twoport.cascade(lossless(twoport.series(1j * OMEGA * 9e-9)), lossless(twoport.shunt(1j * OMEGA * 200e-15)))
    fmin, rn, _ = twoport.parameters(twoport.behind(front, core_noise()))
    assert fmin == pytest.approx(CORE[0], rel=1e-12)
    assert abs(rn - CORE[1]) > 1


@pytest.mark.parametrize("admittance, conductance", [(1j * OMEGA * 150e-15, 0.0), (1e-3 + 2e-3j, 1e-3),
                                                      (5e-4, 5e-4 * 358 / 290)])
def test_shunt_keeps_rn(admittance, conductance):
    fmin, rn, _ = twoport.parameters(twoport.behind(twoport.shunt_element(admittance, conductance), core_noise()))
    assert rn == pytest.approx(CORE[1], rel=1e-12)
    if conductance:
        assert fmin > CORE[0] + 1e-3


@pytest.mark.parametrize("kelvin", [290.0, 233.15, 358.15])
def test_matched_attenuator_noise_figure_is_its_loss(kelvin):
    k = 10 ** (6 / 20)
    series, shunt = 50 * (k - 1) / (k + 1), 100 * k / (k * k - 1)
    network = (twoport.series(series), twoport.series_noise(complex(series), kelvin))
    network = twoport.cascade(network, (twoport.shunt(1 / shunt), twoport.shunt_noise(complex(1 / shunt), kelvin)))
    network = twoport.cascade(network, (twoport.series(series), twoport.series_noise(complex(series), kelvin)))
    s = twoport.abcd_to_s(network[0])
    assert abs(s[0, 0]) < 1e-12 and abs(s[1, 0]) == pytest.approx(1 / k, rel=1e-12)
    loss = k * k
    factor = twoport.noise_factor(twoport.behind(network, ZERO), 1 / 50)
    assert factor == pytest.approx(1 + (loss - 1) * kelvin / 290, rel=1e-12)


@pytest.mark.parametrize("source_ohm", [50.0, 10.0, 200.0])
def test_series_resistor_known_answer(source_ohm):
    noise = twoport.behind(twoport.series_element(20.0, 20.0), ZERO)
    assert noise[0, 0].real == pytest.approx(20.0, rel=1e-12)
    assert twoport.noise_factor(noise, 1 / source_ohm) == pytest.approx(1 + 20.0 / source_ohm, rel=1e-12)


def test_series_and_shunt_resistors_known_answer():
    r1, g2 = 10.0, 1e-3
    front = twoport.cascade(twoport.series_element(r1, r1), twoport.shunt_element(g2, g2))
    fmin, rn, yopt = twoport.parameters(twoport.behind(front, ZERO))
    assert rn == pytest.approx(r1 * (1 + r1 * g2), rel=1e-12)
    assert yopt.real == pytest.approx(math.sqrt(g2 / (r1 * (1 + r1 * g2))), rel=1e-12)
    assert abs(yopt.imag) < 1e-15
    assert fmin == pytest.approx(1 + 2 * r1 * g2 + 2 * math.sqrt(r1 * g2 * (1 + r1 * g2)), rel=1e-12)


def test_reactances_move_yopt_with_the_right_sign():
    capacitance, inductance = 150e-15, 9e-9
    _, _, yopt = twoport.parameters(twoport.behind(lossless(twoport.shunt(1j * OMEGA * capacitance)), core_noise()))
    assert yopt == pytest.approx(CORE[2] - 1j * OMEGA * capacitance, rel=1e-12)
    _, _, yopt = twoport.parameters(twoport.behind(lossless(twoport.series(1j * OMEGA * inductance)), core_noise()))
    assert 1 / yopt == pytest.approx(1 / CORE[2] - 1j * OMEGA * inductance, rel=1e-12)


def test_pad_capacitance_and_off_chip_inductor_closed_form():
    # Pienkowski, "CMOS Low-Noise Amplifier Design for Reconfigurable Mobile Terminals", section 6.3.3:
    # Rn' = d Rn, Gopt' = Gopt / d, Bopt' from (6.31), Fmin' = Fmin.
    lg, cpad = 9e-9, 150e-15
    front = twoport.cascade(lossless(twoport.series(1j * OMEGA * lg)), lossless(twoport.shunt(1j * OMEGA * cpad)))
    fmin, rn, yopt = twoport.parameters(twoport.behind(front, core_noise()))
    g, b = CORE[2].real, CORE[2].imag
    x, tune = OMEGA * lg, OMEGA ** 2 * lg * cpad - 1
    d = (x * b) ** 2 - 2 * tune * x * b + (x * g) ** 2 + tune ** 2
    bopt = (b * (1 - 2 * OMEGA ** 2 * lg * cpad) + x * abs(CORE[2]) ** 2 + OMEGA * cpad * tune) / d
    assert (fmin, rn, yopt.real, yopt.imag) == pytest.approx((CORE[0], d * CORE[1], g / d, bopt), rel=1e-12)


def test_parameters_round_trip():
    noise = core_noise()
    assert twoport.parameters(noise) == pytest.approx(CORE, rel=1e-12)
    for ys in SOURCES:
        assert twoport.noise_factor(noise, ys) == pytest.approx(twoport.factor_from_parameters(*CORE, ys), rel=1e-12)


# FIT

def test_fit_does_not_depend_on_order():
    factors = [twoport.factor_from_parameters(*CORE, ys) for ys in SOURCES]
    reference = twoport.fit(SOURCES, factors)
    assert reference == pytest.approx(CORE, rel=1e-9)
    for order in (list(reversed(range(len(SOURCES)))), list(np.random.default_rng(7).permutation(len(SOURCES)))):
        result = twoport.fit([SOURCES[i] for i in order], [factors[i] for i in order])
        assert result == pytest.approx(reference, rel=1e-12)


def bad_points(case):
    sources = list(SOURCES)
    factors = [twoport.factor_from_parameters(*CORE, ys) for ys in sources]
    if case == "five points":
        return sources[:5], factors[:5]
    if case == "one point missing":
        return sources, factors[:-1]
    if case == "not a number":
        factors[3] = float("nan")
    if case == "garbled point":
        factors[4] *= 1.03
    if case == "no conductance":
        sources[2] = complex(0, sources[2].imag)
    if case == "below one":
        factors[0] = 0.9
    if case == "repeated point":
        sources, factors = [sources[0]] * 3 + sources[1:4], [factors[0]] * 3 + factors[1:4]
    return sources, factors


@pytest.mark.parametrize("case", ["five points", "one point missing", "not a number", "garbled point",
                                  "no conductance", "below one", "repeated point"])
def test_fit_refuses_bad_points(case):
    with pytest.raises(twoport.NoiseFitError):
        twoport.fit(*bad_points(case))


# SCIKIT-RF

def networks():
    """A few noisy front networks, with the core behind them."""
    lossy_lg = twoport.series_element(1j * OMEGA * 13e-9 + 5.8 - 1j / (OMEGA * 22e-12), 5.8 * 300 / 290)
    pad = twoport.shunt_element(7e-6 + 1j * OMEGA * 120e-15, 2e-5)
    attenuator = twoport.cascade(twoport.series_element(8.5, 8.5), twoport.shunt_element(1 / 67, 1 / 67))
    return {"lossy Lg": lossy_lg, "pad": pad, "Lg then pad": twoport.cascade(lossy_lg, pad), "resistors": attenuator}


@pytest.mark.parametrize("name", list(networks()))
def test_cascade_matches_scikit_rf(name):
    import skrf

    front = networks()[name]
    core_abcd = twoport.s_to_abcd(np.array([[0.3 - 0.5j, 0.02 + 0.01j], [3 - 2j, 0.4 - 0.3j]]))
    expected = skrf_network(*front) ** skrf_network(core_abcd, core_noise())
    abcd, noise = twoport.cascade(front, (core_abcd, core_noise()))
    fmin, rn, yopt = twoport.parameters(noise)
    assert twoport.abcd_to_s(abcd) == pytest.approx(expected.s[0], rel=1e-9, abs=1e-12)
    assert (fmin, rn) == pytest.approx((expected.nfmin[0], expected.rn[0]), rel=1e-9)
    assert yopt == pytest.approx(expected.y_opt[0], rel=1e-9)
    assert twoport.noise_factor(noise, 1 / 50) == pytest.approx(expected.nf(50.0)[0], rel=1e-9)
