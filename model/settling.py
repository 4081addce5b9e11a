import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import least_squares

from .errors import ModelError
from .gain import input_of
from .project import measure


def low_frequency_gain(frequency, loop_gain, points=5):
    """Loop gain well below the dominant pole, which must be real and positive."""
    start = np.asarray(loop_gain[:points])
    if np.any(np.abs(np.angle(start, deg=True)) > 10):
        raise ModelError("the loop gain is not in phase at the lowest frequencies")
    return float(np.median(np.abs(start)))


def two_pole(frequency, t0, fa, fb):
    s = 1j * np.asarray(frequency, dtype=float)
    return t0 / ((1 + s / fa) * (1 + s / fb))


def fit_two_pole(frequency, loop_gain, low=1 / 30, high=3.0):
    """Loop gain T0 / ((1 + jf/fa)(1 + jf/f2)), T0 from the lowest frequencies, fa and f2 fitted
    about the crossover in magnitude and phase.

    Returns T0, fa, f2 and the measured unity-gain frequency and phase margin.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    try:
        ugf, margin = measure.crossover(frequency, loop_gain)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    t0 = low_frequency_gain(frequency, loop_gain)
    band = (frequency >= ugf * low) & (frequency <= ugf * high)
    if band.sum() < 10:
        raise ModelError("too few points about the crossover to fit the loop gain")

    def residual(parameters):
        fa, fb = 10 ** parameters
        ratio = two_pole(frequency[band], t0, fa, fb) / loop_gain[band]
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    guess_b = ugf * max(np.tan(np.radians(min(margin, 89.0))), 1.0)
    start = np.log10([ugf / t0, guess_b])
    bounds = (np.log10([ugf / t0 / 100, ugf / 3]), np.log10([ugf / t0 * 100, ugf * 1e3]))
    fit = least_squares(residual, np.clip(start, bounds[0] + 1e-9, bounds[1] - 1e-9),
                        bounds=bounds)
    if not fit.success:
        raise ModelError(f"the two-pole fit of the loop gain failed ({fit.message})")
    fa, fb = 10 ** fit.x
    return {"t0": t0, "fa": fa, "f2": fb, "ugf": ugf, "pm": margin,
            "misfit": float(np.sqrt(np.mean(fit.fun ** 2)))}


def unity_gain(t0, fa, f2):
    """Unity-gain frequency of the two-pole loop gain."""
    gbw = t0 * fa
    # |T|^2 = 1 with fa far below, solved for x = f^2
    x = (-f2 ** 2 + np.sqrt(f2 ** 4 + 4 * gbw ** 2 * f2 ** 2)) / 2
    return float(np.sqrt(x))


class OutputCurrent:
    """Short-circuit output current of the OTA against its input difference, made odd."""

    def __init__(self, vid, current, small=5e-3):
        vid = np.asarray(vid, dtype=float)
        current = np.asarray(current, dtype=float)
        if vid.size < 11 or np.any(np.diff(vid) <= 0) or not np.all(np.isfinite(current)):
            raise ModelError("the output current sweep is short, unordered or not finite")
        if vid[0] > -small or vid[-1] < small:
            raise ModelError("the output current sweep does not span zero input")
        grid = np.linspace(0, min(-vid[0], vid[-1]), 401)
        odd = (np.interp(grid, vid, current) - np.interp(-grid, vid, current)) / 2
        if np.any(np.diff(odd) < 0) or odd[-1] <= 0:
            raise ModelError("the output current does not rise with the input difference")
        self.grid = grid
        self.odd = odd
        near = np.abs(vid) <= small
        self.gm = float(np.polyfit(vid[near], current[near], 1)[0])
        self.slewing = float(odd[-1])
        if self.gm <= 0:
            raise ModelError("the ota has no positive transconductance")

    def __call__(self, vid):
        return np.sign(vid) * np.interp(np.abs(vid), self.grid, self.odd)


def step_response(current, beta, ratio, coefficients, omega0, omega2, vin, v_start, delay,
                  t_end, points=20001):
    """Output of the amplify phase from the falling clk edge: held until the clock generator's
    delay, then slewing and two-pole linear settling in one state model.

    State: the output difference vod and the OTA's output current i behind the second pole.
    The load C = 2 Gm beta / omega0 follows from the loop's gain-bandwidth.
    """
    if not 0 <= delay < t_end:
        raise ModelError(f"clock delay {delay:.3g} s outside the amplify phase")
    load = 2 * current.gm * beta / omega0

    def slope(_, state):
        vod, i = state
        error = beta * (ratio * vin - vod)
        target = current(error) - current.gm * float(input_of(coefficients, vod))
        return [2 * i / load, omega2 * (target - i)]

    solution = solve_ivp(slope, (delay, t_end), [v_start, 0.0], method="LSODA", rtol=1e-9,
                         atol=[1e-9, 1e-12], dense_output=True, max_step=(t_end - delay) / 500)
    if not solution.success:
        raise ModelError(f"the step response did not solve ({solution.message})")
    time = np.linspace(0, t_end, points)
    value = np.where(time < delay, v_start, solution.sol(np.maximum(time, delay))[0])
    return time, value


def settling_time(time, value, step, share=0.00025):
    """Time from the start until the output stays within share of the step of its last value."""
    try:
        return measure.settle_time(np.asarray(time), np.asarray(value), time[0], time[-1],
                                   share * abs(step))
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
