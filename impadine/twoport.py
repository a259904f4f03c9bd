import math

import numpy as np

T0 = 290.0
Z0 = 50.0

# A noise matrix N is the ABCD correlation matrix of Hillbrand and Russer divided by 4 k T0, so that
# N[0, 0] is Rn in ohms: N = [[Rn, Rn conj(Ycor)], [Rn Ycor, Gu + Rn |Ycor|^2]].


class NoiseFitError(ValueError):
    """The noise figures given can't be fitted: too few, not numbers, or not of a linear noisy two-port."""


def series(impedance):
    return np.array([[1, impedance], [0, 1]], dtype=complex)


def shunt(admittance):
    return np.array([[1, 0], [admittance, 1]], dtype=complex)


def series_noise(impedance, kelvin):
    """A passive series impedance at a physical temperature."""
    return np.array([[impedance.real * kelvin / T0, 0], [0, 0]], dtype=complex)


def shunt_noise(admittance, kelvin):
    """A passive shunt admittance at a physical temperature."""
    return np.array([[0, 0], [0, admittance.real * kelvin / T0]], dtype=complex)


def series_element(impedance, noise_resistance):
    """(ABCD, N) of a series impedance whose open-circuit noise voltage is 4 k T0 noise_resistance."""
    return series(impedance), np.array([[noise_resistance, 0], [0, 0]], dtype=complex)


def shunt_element(admittance, noise_conductance):
    """(ABCD, N) of a shunt admittance whose short-circuit noise current is 4 k T0 noise_conductance."""
    return shunt(admittance), np.array([[0, 0], [0, noise_conductance]], dtype=complex)


def cascade(front, back):
    """(ABCD, N) of two two-ports in cascade, front first: N = A1 N2 A1^H + N1."""
    front_abcd, front_noise = front
    back_abcd, back_noise = back
    return front_abcd @ back_abcd, front_abcd @ back_noise @ front_abcd.conj().T + front_noise


def behind(front, noise):
    """N of a two-port with noise matrix noise placed behind the network front, whose ABCD it does not need."""
    front_abcd, front_noise = front
    return front_abcd @ noise @ front_abcd.conj().T + front_noise


def matrix_from_parameters(fmin, rn, yopt):
    """N from Fmin (a factor, not dB), Rn (ohm) and Yopt (siemens)."""
    ycor = complex((fmin - 1) / (2 * rn) - yopt.real, -yopt.imag)
    gu = rn * (yopt.real ** 2 - ycor.real ** 2)
    return np.array([[rn, rn * ycor.conjugate()], [rn * ycor, gu + rn * abs(ycor) ** 2]], dtype=complex)


def parameters(noise):
    """(Fmin as a factor, Rn in ohm, Yopt in siemens) of a noise matrix."""
    rn = noise[0, 0].real
    if not rn > 0:
        raise NoiseFitError(f"Rn = {rn:g} ohm is not positive")
    ycor = noise[1, 0] / rn
    gu = noise[1, 1].real - rn * abs(ycor) ** 2
    gopt_squared = gu / rn + ycor.real ** 2
    if gopt_squared < 0:
        raise NoiseFitError("the correlation matrix is not positive: Gopt would be imaginary")
    gopt = math.sqrt(gopt_squared)
    return 1 + 2 * rn * (ycor.real + gopt), rn, complex(gopt, -ycor.imag)


def noise_factor(noise, source_admittance):
    """F(Ys) = 1 + (N22 + |Ys|^2 N11 + 2 Re(Ys N12)) / Gs."""
    ys = complex(source_admittance)
    if not ys.real > 0:
        raise NoiseFitError(f"a source admittance of {ys} has no positive conductance")
    excess = noise[1, 1] + abs(ys) ** 2 * noise[0, 0] + 2 * (ys * noise[0, 1]).real
    return 1 + excess.real / ys.real


def factor_from_parameters(fmin, rn, yopt, source_admittance):
    ys = complex(source_admittance)
    return fmin + rn / ys.real * abs(ys - yopt) ** 2


def fit(admittances, factors, tolerance=1e-3):
    """Fmin, Rn and Yopt from noise factors at six or more source admittances (Lane's linear fit).

    F = A + B (Gs + Bs^2 / Gs) + C / Gs + D Bs / Gs, with Rn = B, Bopt = -D / 2B, Gopt = sqrt(C / B - Bopt^2)
    and Fmin = A + 2 B Gopt. A fit whose worst residual exceeds tolerance (relative to F) is refused, because
    a linear two-port fits exactly and a bad point means a bad measurement.
    """
    ys = np.asarray(admittances, dtype=complex).ravel()
    f = np.asarray(factors, dtype=float).ravel()
    if len(ys) != len(f):
        raise NoiseFitError(f"{len(ys)} admittances but {len(f)} noise factors")
    if len(ys) < 6:
        raise NoiseFitError(f"{len(ys)} points; the fit needs six or more")
    if not (np.all(np.isfinite(ys)) and np.all(np.isfinite(f))):
        raise NoiseFitError("a point is not a number")
    if np.any(ys.real <= 0):
        raise NoiseFitError("a source admittance has no positive conductance")
    if np.any(f < 1):
        raise NoiseFitError("a noise factor is below 1")
    # Four distinct points would fit exactly, so a bad one could not show in the residual.
    if len({(round(y.real, 12), round(y.imag, 12)) for y in ys}) < 6:
        raise NoiseFitError("fewer than six distinct source admittances")
    gs, bs = ys.real, ys.imag
    scale = 1 / np.mean(np.abs(ys))
    basis = np.column_stack([np.ones_like(gs), (gs + bs ** 2 / gs) * scale, 1 / gs / scale, bs / gs])
    solution, *_ = np.linalg.lstsq(basis, f, rcond=None)
    a, b, c, d = solution[0], solution[1] * scale, solution[2] / scale, solution[3]
    worst = np.max(np.abs(basis @ solution - f) / f)
    if worst > tolerance:
        raise NoiseFitError(f"the points are not those of one linear two-port (worst residual {worst:.2g} of F)")
    if not b > 0:
        raise NoiseFitError(f"the fit gives Rn = {b:g} ohm")
    bopt = -d / (2 * b)
    gopt_squared = c / b - bopt ** 2
    if gopt_squared <= 0:
        raise NoiseFitError("the fit gives no positive Gopt")
    gopt = math.sqrt(gopt_squared)
    return a + 2 * b * gopt, b, complex(gopt, bopt)


def s_to_abcd(s, z0=Z0):
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    return np.array([
        [((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21), z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)],
        [((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0), ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)],
    ], dtype=complex)


def abcd_to_s(abcd, z0=Z0):
    a, b, c, d = abcd[0, 0], abcd[0, 1] / z0, abcd[1, 0] * z0, abcd[1, 1]
    total = a + b + c + d
    return np.array([[(a + b - c - d) / total, 2 * (a * d - b * c) / total], [2 / total, (-a + b - c + d) / total]], dtype=complex)


def decibels(factor):
    return 10 * math.log10(factor)
