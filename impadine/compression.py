import math
from dataclasses import dataclass

import numpy as np

# A fit point lies where the gain has moved at most this much from the lowest power's (0.1 dB).
FIT_DEVIATION = 10 ** (0.1 / 20) - 1
MIN_FIT_POINTS = 4
MIN_HALF_POINTS = 3
MAX_RESIDUAL = 0.1  # of the largest fitted deviation
MAX_HALVING_SHIFT_DB = 0.5


class CompressionError(ValueError):
    """A sweep that can't be fitted, or a fit that does not hold."""


@dataclass(frozen=True)
class CubicFit:
    small_signal: complex  # gain extrapolated to zero power
    coefficient: complex  # relative gain change per mW of available power
    iip3_dbm: float
    iip3_half_dbm: float  # from the fit over half the power range
    top_dbm: float  # highest power in the fit
    points: int
    residual: float  # worst misfit over the largest fitted deviation

    @property
    def expanding(self):
        return self.coefficient.real > 0


def milliwatts(dbm):
    return 10 ** (np.asarray(dbm, dtype=float) / 10)


def sorted_sweep(powers_dbm, gains):
    """Powers and complex gains in rising power. A sweep that is short, repeats a power or holds no number fails."""
    powers = np.asarray(powers_dbm, dtype=float).ravel()
    values = np.asarray(gains, dtype=complex).ravel()
    if len(powers) != len(values):
        raise CompressionError(f"{len(powers)} powers but {len(values)} gains")
    if len(powers) < MIN_FIT_POINTS:
        raise CompressionError(f"{len(powers)} points; a sweep needs {MIN_FIT_POINTS} or more")
    if not (np.all(np.isfinite(powers)) and np.all(np.isfinite(values))):
        raise CompressionError("a power or a gain is not a number")
    if np.any(values == 0):
        raise CompressionError("a gain is zero")
    order = np.argsort(powers)
    powers, values = powers[order], values[order]
    if np.any(np.diff(powers) <= 0):
        raise CompressionError("a power appears twice")
    return powers, values


def line_fit(powers_dbm, gains):
    """(g0, g1) of g0 + g1 P by complex least squares, P in mW, and the worst misfit."""
    power = milliwatts(powers_dbm)
    basis = np.column_stack([np.ones_like(power), power]).astype(complex)
    solution, *_ = np.linalg.lstsq(basis, gains, rcond=None)
    misfit = np.max(np.abs(basis @ solution - gains))
    return solution[0], solution[1], misfit


def intercept_dbm(small_signal, slope):
    """Input power where the cubic's distortion would equal the fundamental: |g0 / g1| in mW."""
    if slope == 0:
        raise CompressionError("the fitted gain does not change with power")
    return 10 * math.log10(abs(small_signal / slope))


def fit_cubic(powers_dbm, gains):
    """The cubic fitted to the complex gain over the lowest powers.

    The fit takes the lowest powers up to the last one whose gain lies within 0.1 dB of the lowest power's, and
    is refused when its worst misfit exceeds a tenth of the largest fitted deviation, or when the fit up to half
    that top power (3 dB less) moves IIP3 by more than 0.5 dB. A device that expands before it compresses bends
    within the range and fails one of the two.
    """
    powers, values = sorted_sweep(powers_dbm, gains)
    deviation = np.abs(values / values[0] - 1)
    count = 1
    while count < len(powers) and deviation[count] <= FIT_DEVIATION:
        count += 1
    if count < MIN_FIT_POINTS:
        raise CompressionError(f"only {count} points lie within 0.1 dB of the lowest power's gain; the fit needs "
                               f"{MIN_FIT_POINTS}, so the sweep must start lower or step finer")
    fit_powers, fit_values = powers[:count], values[:count]

    small_signal, slope, misfit = line_fit(fit_powers, fit_values)
    largest = np.max(np.abs(slope * milliwatts(fit_powers)))
    if largest == 0:
        raise CompressionError("the fitted gain does not change with power")
    residual = misfit / largest
    if residual > MAX_RESIDUAL:
        raise CompressionError(f"the gain up to {fit_powers[-1]:.3g} dBm does not change in proportion to power "
                               f"(worst misfit {residual:.2f} of the largest deviation)")
    iip3 = intercept_dbm(small_signal, slope)

    half = fit_powers <= fit_powers[-1] - 10 * math.log10(2) + 1e-9
    if np.count_nonzero(half) < MIN_HALF_POINTS:
        raise CompressionError(f"fewer than {MIN_HALF_POINTS} points lie below half of the top fitted power "
                               f"({fit_powers[-1]:.3g} dBm)")
    half_signal, half_slope, _ = line_fit(fit_powers[half], fit_values[half])
    iip3_half = intercept_dbm(half_signal, half_slope)
    if abs(iip3 - iip3_half) > MAX_HALVING_SHIFT_DB:
        raise CompressionError(f"IIP3 is {iip3:.2f} dBm from the fit up to {fit_powers[-1]:.3g} dBm but "
                               f"{iip3_half:.2f} dBm from half that range; the gain does not follow one cubic")
    return CubicFit(small_signal, slope / small_signal, iip3, iip3_half, float(fit_powers[-1]), count, residual)


def p1db_dbm(powers_dbm, gains_db, small_signal_db):
    """Lowest input power where the gain has fallen 1 dB below small_signal_db, interpolated in dB."""
    powers, values = sorted_sweep(powers_dbm, np.asarray(gains_db, dtype=float))
    values = values.real
    drop = small_signal_db - values
    above = np.nonzero(drop >= 1)[0]
    if len(above) == 0:
        raise CompressionError(f"the gain falls at most {np.max(drop):.2f} dB up to {powers[-1]:.3g} dBm, so the "
                               f"sweep does not reach P1dB")
    index = above[0]
    if index == 0:
        raise CompressionError(f"the gain is already 1 dB down at the lowest power, {powers[0]:.3g} dBm")
    share = (1 - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(powers[index - 1] + share * (powers[index] - powers[index - 1]))
