import numpy as np

from .errors import ModelError


def pair_deviations(current, gate_a, gate_b, slope):
    """Threshold and relative current-factor differences of one device pair.

    A diode-connected pair driven with equal currents differs in gate voltage by
    dVT - (dbeta/beta) (I/gm), so a line through the sweep against I/gm gives both.
    gate_a, gate_b are the gate-source voltages against current; slope is I/gm of the
    nominal device at each current.
    """
    difference = np.asarray(gate_a) - np.asarray(gate_b)
    slope = np.asarray(slope)
    if slope.size < 3 or np.ptp(slope) <= 0:
        raise ModelError("the sweep does not vary I/gm, so dVT and dbeta cannot be told apart")
    fitted = np.polyfit(slope, difference, 1)
    return float(fitted[1]), float(-fitted[0])


def nominal_slope(current, gate_voltages):
    """I/gm of the mean device, d|VGS|/d ln(I), across the sweep."""
    current = np.asarray(current, dtype=float)
    mean = np.mean(np.abs(np.asarray(gate_voltages, dtype=float)), axis=0)
    if np.any(current <= 0) or np.any(np.diff(current) <= 0):
        raise ModelError("the device currents must be positive and rising")
    if np.any(np.diff(mean) <= 0):
        raise ModelError("the gate voltage does not rise with current")
    return np.gradient(mean, np.log(current))


def pelgrom(deviations, width, length):
    """Pair coefficient A = sigma(d) sqrt(W L), from the deviations of many pairs."""
    deviations = np.asarray(deviations, dtype=float)
    if deviations.size < 10:
        raise ModelError(f"{deviations.size} pairs are too few for a mismatch coefficient")
    return float(np.std(deviations, ddof=1) * np.sqrt(width * length))


def pair_sigma(coefficient, width, length, fingers):
    """Sigma of a device pair of the given fingers, A / sqrt(W L)."""
    return coefficient / np.sqrt(width * length * fingers)


def offset_sigma(gm1, current1, sigma_vt1, sigma_beta1, gm3, current3, sigma_vt3, sigma_beta3,
                 gm9, current9, sigma_vt9, sigma_beta9):
    """Input-referred offset sigma of the folded cascode: pair, sinks m3/m4, loads m9/m10.

    sigma_Vos^2 = sigma_VT1^2 + (I0/(2 gm1))^2 sigma'_beta1^2 + (gm3/gm1)^2 sigma_VT3^2
                  + (I3/gm1)^2 sigma'_beta3^2 + (gm9/gm1)^2 sigma_VT9^2 + (I9/gm1)^2 sigma'_beta9^2
    with current1 = I0/2, the pair device's current.
    """
    if gm1 <= 0:
        raise ModelError("the pair's gm must be positive")
    parts = {
        "pair": sigma_vt1 ** 2 + (current1 / gm1) ** 2 * sigma_beta1 ** 2,
        "sinks": (gm3 / gm1) ** 2 * sigma_vt3 ** 2 + (current3 / gm1) ** 2 * sigma_beta3 ** 2,
        "loads": (gm9 / gm1) ** 2 * sigma_vt9 ** 2 + (current9 / gm1) ** 2 * sigma_beta9 ** 2,
    }
    return float(np.sqrt(sum(parts.values()))), {key: float(np.sqrt(value))
                                                 for key, value in parts.items()}
