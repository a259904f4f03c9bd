import math

import numpy as np
import pytest

from impadine import compression

POWERS = np.array([-40, -36, -32, -29, -26, -24, -22, -20, -18, -16, -14, -12, -10, -8, -6, -4], dtype=float)
SMALL_SIGNAL = 2.2 * np.exp(1.1j)


def cubic_gains(iip3_dbm, powers=POWERS, sign=-1, fifth=0.0):
    """Fundamental gain of a1 x + a3 x^3 (+ a5 x^5) driven at the given powers: a1 + 3/4 a3 A^2 + 5/8 a5 A^4."""
    power = 10 ** (powers / 10)
    per_mw = sign / 10 ** (iip3_dbm / 10)
    return SMALL_SIGNAL * (1 + per_mw * power + fifth * (per_mw * power) ** 2)


# KNOWN ANSWERS

@pytest.mark.parametrize("iip3", [-3.0, 5.0])
def test_known_cubic_gives_its_iip3(iip3):
    fit = compression.fit_cubic(POWERS, cubic_gains(iip3))
    assert fit.iip3_dbm == pytest.approx(iip3, abs=0.01)
    assert abs(fit.small_signal - SMALL_SIGNAL) < 1e-6
    assert not fit.expanding


def test_twice_the_cubic_is_three_db_lower():
    once = compression.fit_cubic(POWERS, cubic_gains(-3.0)).iip3_dbm
    twice = compression.fit_cubic(POWERS, SMALL_SIGNAL * (1 + 2 * (cubic_gains(-3.0) / SMALL_SIGNAL - 1))).iip3_dbm
    assert once - twice == pytest.approx(10 * math.log10(2), abs=0.01)


def test_sign_of_the_cubic_is_kept():
    compressing = compression.fit_cubic(POWERS, cubic_gains(-3.0, sign=-1))
    expanding = compression.fit_cubic(POWERS, cubic_gains(-3.0, sign=1))
    assert compressing.coefficient.real < 0 < expanding.coefficient.real
    assert expanding.expanding
    assert expanding.iip3_dbm == pytest.approx(-3.0, abs=0.01)


def test_fit_stays_below_the_compression():
    fit = compression.fit_cubic(POWERS, cubic_gains(-3.0))
    # 0.1 dB is reached at -22.4 dBm for a -3 dBm cubic, so the fit stops at -24 dBm.
    assert fit.top_dbm == -24
    assert fit.points == 6
    assert fit.iip3_half_dbm == pytest.approx(-3.0, abs=0.01)


def test_small_fifth_order_is_accepted():
    fit = compression.fit_cubic(POWERS, cubic_gains(-3.0, fifth=0.5))
    assert fit.iip3_dbm == pytest.approx(-3.0, abs=0.3)


# EXPANDING, THEN COMPRESSING

def test_device_that_expands_then_compresses_fails():
    # The gain rises 0.07 dB to a peak near -20 dBm and then falls, so a line through the points up to the
    # 0.1 dB limit would report a high IIP3.
    power = 10 ** (POWERS / 10)
    gains = SMALL_SIGNAL * (1 + 0.8 * power - 40 * power ** 2)
    with pytest.raises(compression.CompressionError, match="proportion|half"):
        compression.fit_cubic(POWERS, gains)


def test_strong_fifth_order_fails_on_halving():
    power = 10 ** (POWERS / 10)
    gains = SMALL_SIGNAL * (1 - 0.2 * power - 150 * power ** 2)
    with pytest.raises(compression.CompressionError):
        compression.fit_cubic(POWERS, gains)


# ORDER OF THE SWEEP

def test_sweep_order_does_not_matter():
    gains = cubic_gains(-3.0)
    rising = compression.fit_cubic(POWERS, gains)
    falling = compression.fit_cubic(POWERS[::-1], gains[::-1])
    assert falling.iip3_dbm == pytest.approx(rising.iip3_dbm, abs=1e-9)


def test_p1db_of_known_cubic():
    # 20 log10(1 - P / Pip3) = -1 at P = 0.109 Pip3, so P1dB lies 9.64 dB below IIP3.
    powers = np.arange(-40, -5, 0.5)
    gains = 20 * np.log10(np.abs(cubic_gains(-3.0, powers)))
    p1db = compression.p1db_dbm(powers, gains, 20 * math.log10(abs(SMALL_SIGNAL)))
    assert p1db == pytest.approx(-3.0 + 10 * math.log10(1 - 10 ** (-1 / 20)), abs=0.02)


@pytest.mark.parametrize("reverse", [False, True])
def test_p1db_takes_the_first_crossing_in_either_order(reverse):
    powers = np.array([-30, -20, -15, -10, -5, 0], dtype=float)
    gains = np.array([15.0, 14.8, 13.5, 14.5, 12.0, 10.0])  # down 1.5 dB at -15 dBm, then back up
    if reverse:
        powers, gains = powers[::-1], gains[::-1]
    p1db = compression.p1db_dbm(powers, gains, 15.0)
    assert p1db == pytest.approx(-20 + 5 * 0.8 / 1.3, abs=1e-9)


# BAD SWEEPS

def test_too_few_points_fail():
    with pytest.raises(compression.CompressionError, match="points"):
        compression.fit_cubic(POWERS[:3], cubic_gains(-3.0)[:3])


def test_missing_gain_fails():
    gains = cubic_gains(-3.0)
    gains[4] = np.nan
    with pytest.raises(compression.CompressionError, match="not a number"):
        compression.fit_cubic(POWERS, gains)


def test_mismatched_lengths_fail():
    with pytest.raises(compression.CompressionError, match="powers but"):
        compression.fit_cubic(POWERS, cubic_gains(-3.0)[:-1])


def test_repeated_power_fails():
    powers = POWERS.copy()
    powers[3] = powers[2]
    with pytest.raises(compression.CompressionError, match="twice"):
        compression.fit_cubic(powers, cubic_gains(-3.0))


def test_sweep_that_starts_too_high_fails():
    powers = np.array([-18, -16, -14, -12, -10], dtype=float)
    with pytest.raises(compression.CompressionError, match="within 0.1 dB"):
        compression.fit_cubic(powers, cubic_gains(-3.0, powers))


def test_sweep_that_never_compresses_has_no_p1db():
    with pytest.raises(compression.CompressionError, match="does not reach P1dB"):
        compression.p1db_dbm(POWERS, np.full(len(POWERS), 15.0), 15.0)
