"""Figures from a two-port's S-parameters, and the picks of a value at a frequency or a worst over a band.

A frequency a figure needs must be in the data (to F_RTOL): nothing is extrapolated or interpolated. A band
needs both its edges in the data and at least 2 points.
"""

import numpy as np

F_RTOL = 1e-6  # a frequency "in the data" lies within 1 ppm of a data point (ngspice prints ~10 digits)

# Finite stand-ins for the unbounded figures of ideal networks. A perfect match has |S11| = 0, which is
# printed as the floor; a unilateral two-port (S12*S21 = 0) has an unbounded K, printed as +K_UNBOUNDED
# when it is stable (|S11| < 1 and |S22| < 1) and as -K_UNBOUNDED when it is not.
DB_FLOOR = -300.0
K_UNBOUNDED = 1e6


def voltage_gain(s11, s21, z01_ohm, z02_ohm):
    """V2/V1: output voltage over the voltage at the RF pin, port 2 terminated in its reference.

    With power waves and real references (Kurokawa, "Power Waves and the Scattering Matrix", IEEE Trans.
    MTT, 1965, section II): V1 = sqrt(Z01)*(a1 + b1) = sqrt(Z01)*a1*(1 + S11) and, with a2 = 0,
    V2 = sqrt(Z02)*b2 = sqrt(Z02)*S21*a1; so V2/V1 = S21*sqrt(Z02/Z01)/(1 + S11).
    """
    return s21 * np.sqrt(z02_ohm / z01_ohm) / (1 + s11)


def gain_db(s11, s21, z01_ohm, z02_ohm):
    """Voltage gain in dB: 20*log10|V2/V1| (a voltage ratio), no lower than DB_FLOOR."""
    return magnitude_db(voltage_gain(s11, s21, z01_ohm, z02_ohm))


def magnitude_db(x):
    """20*log10|x|, with |x| = 0 printed as DB_FLOOR."""
    magnitude = np.abs(x)
    with np.errstate(divide="ignore"):
        return np.maximum(20 * np.log10(magnitude), DB_FLOOR)


def reflection_db(s11):
    """|S11| in dB: 20*log10|S11|, a perfect match printed as DB_FLOOR."""
    return magnitude_db(s11)


def index_at(f_hz, f0_hz):
    """Index of the data point at f0_hz; ValueError when no point lies within F_RTOL of it."""
    f_hz = np.asarray(f_hz, dtype=float)
    i = int(np.argmin(np.abs(f_hz - f0_hz)))
    if abs(f_hz[i] - f0_hz) > F_RTOL * f0_hz:
        raise ValueError(f"{f0_hz:.6g} Hz is not in the data (nearest point {f_hz[i]:.6g} Hz); nothing is interpolated")
    return i


def band_mask(f_hz, f_lo_hz, f_hi_hz):
    """Points from f_lo_hz to f_hi_hz; ValueError unless both edges are in the data and there are >= 2 points."""
    f_hz = np.asarray(f_hz, dtype=float)
    index_at(f_hz, f_lo_hz)
    index_at(f_hz, f_hi_hz)
    mask = (f_hz >= f_lo_hz * (1 - F_RTOL)) & (f_hz <= f_hi_hz * (1 + F_RTOL))
    if np.count_nonzero(mask) < 2:
        raise ValueError(f"band {f_lo_hz:.6g} to {f_hi_hz:.6g} Hz holds {np.count_nonzero(mask)} point(s); needs 2 or more")
    return mask


def max_over_band(f_hz, y, f_lo_hz, f_hi_hz):
    """The largest y from f_lo_hz to f_hi_hz (the worst, for S11 or NF)."""
    return float(np.max(np.asarray(y)[band_mask(f_hz, f_lo_hz, f_hi_hz)]))


def min_over_band(f_hz, y, f_lo_hz, f_hi_hz):
    """The least y from f_lo_hz to f_hi_hz (the worst, for Rollett K)."""
    return float(np.min(np.asarray(y)[band_mask(f_hz, f_lo_hz, f_hi_hz)]))


def rollett_k(ntwk):
    """Rollett K = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2*|S12*S21|), scikit-rf's Network.stability.

    (Rollett, "Stability and Power-Gain Invariants of Linear Twoports", IRE Trans. Circuit Theory, 1962.)
    K does not change with real reference impedances. Where S12*S21 = 0 the two-port is unilateral and K is
    unbounded: it is stable exactly when |S11| < 1 and |S22| < 1, and K is then +K_UNBOUNDED, else -K_UNBOUNDED.
    """
    s = ntwk.s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    loop = np.abs(s12 * s21)
    delta = s11 * s22 - s12 * s21
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    unilateral = loop == 0
    stable = (np.abs(s11) < 1) & (np.abs(s22) < 1)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = numerator / (2 * loop)
    k = np.where(unilateral, np.where(stable, K_UNBOUNDED, -K_UNBOUNDED), np.clip(k, -K_UNBOUNDED, K_UNBOUNDED))
    return np.asarray(k, dtype=float)
