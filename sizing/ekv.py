import math

import numpy as np
from scipy.optimize import least_squares

from .errors import SizingError


def specific_current(kp, n, ut, w_over_l):
    return 2.0 * n**2 * kp * ut**2 * w_over_l


def inversion_factor(gm_over_id, n, ut, device="device"):
    limit = 1.0 / (n * ut)
    if not gm_over_id > 0.0:
        raise SizingError(f"{device}: gm/ID of {gm_over_id:.4g} /V is not positive")
    if gm_over_id >= limit:
        raise SizingError(
            f"{device}: gm/ID of {gm_over_id:.4g} /V is at or above 1/(n UT) = {limit:.4g} /V, "
            "which no inversion factor reaches"
        )
    return ((2.0 / (n * ut * gm_over_id) - 1.0) ** 2 - 1.0) / 4.0


def gm_over_id(inversion, n, ut):
    return 2.0 / (n * ut * (1.0 + math.sqrt(1.0 + 4.0 * inversion)))


def w_over_l(drain_current, kp, n, ut, inversion):
    return drain_current / (2.0 * n**2 * kp * ut**2 * inversion)


def fit_gm_over_id(current, gm_ratio, ut, width_over_length):
    current = np.asarray(current, dtype=float)
    gm_ratio = np.asarray(gm_ratio, dtype=float)
    if current.size < 5 or current.shape != gm_ratio.shape:
        raise SizingError("too few points in the gm/ID fit window")
    if not (np.all(np.isfinite(current)) and np.all(current > 0) and np.all(gm_ratio > 0)):
        raise SizingError("gm/ID fit needs positive, finite currents and gm/ID")

    def residual(p):
        n, log_is = p
        model = 2.0 / (n * ut * (1.0 + np.sqrt(1.0 + 4.0 * current / math.exp(log_is))))
        return np.log(gm_ratio) - np.log(model)

    # several starting slopes, because the cost has more than one minimum
    solution = None
    for n_start in (1.1, 1.3, 1.6, 2.0, 2.5):
        trial = least_squares(residual, [n_start, math.log(np.median(current))],
                              bounds=([1.0, -60.0], [4.0, 10.0]))
        if trial.success and (solution is None or trial.cost < solution.cost):
            solution = trial
    if solution is None:
        raise SizingError("gm/ID fit did not converge")
    n, log_is = solution.x
    if n < 1.0 + 1e-3 or n > 4.0 - 1e-3:
        raise SizingError(f"gm/ID fit ran into its bound (n = {n:.4g}), so the window does not "
                          "follow the EKV form")
    i_spec = math.exp(log_is)
    kp = i_spec / (2.0 * n**2 * ut**2 * width_over_length)
    error = float(np.max(np.abs(np.expm1(residual(solution.x)))))
    return n, kp, error
