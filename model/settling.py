import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, least_squares

from .errors import ModelError
from .gain import input_of
from .project import measure


# A two-pole fit over the wide band that misses the measured loop gain by more than this rms of
# log magnitude (nepers) and phase (radians) is tried with a doublet.
DOUBLET_MISFIT = 0.002

# the doublet's zero lies within this factor of its pole
DOUBLET_SPREAD = 2.0


def checked_loop_gain(frequency, loop_gain):
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.size != loop_gain.size or frequency.size < 20:
        raise ModelError("the loop gain is short or ragged")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise ModelError("the loop gain is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ModelError("the loop gain's frequencies do not rise from above zero")
    return frequency, loop_gain


def low_frequency_gain(frequency, loop_gain, within=10.0, span=0.3):
    """Loop gain on its low-frequency plateau, where it is real and positive.

    The plateau lies below the dominant pole and above the phase lead that the bias resistors
    and the switches' leakage put at the lowest frequencies, which at 85 C reaches some hundred
    hertz. The points before the phase first falls past 45 degrees that lie within `within`
    degrees of zero are taken, and they must span `span` decades, or the phase lead and the
    pole overlap and leave no plateau to read.
    """
    frequency = np.asarray(frequency, dtype=float)
    phase = np.angle(np.asarray(loop_gain), deg=True)
    lagging = np.nonzero(phase < -45)[0]
    end = lagging[0] if lagging.size else phase.size
    flat = np.nonzero(np.abs(phase[:end]) <= within)[0]
    if flat.size < 2 or np.log10(frequency[flat[-1]] / frequency[flat[0]]) < span:
        raise ModelError("the loop gain is not in phase at the lowest frequencies")
    return float(np.median(np.abs(np.asarray(loop_gain)[flat])))


def two_pole(frequency, t0, fa, fb):
    s = 1j * np.asarray(frequency, dtype=float)
    return t0 / ((1 + s / fa) * (1 + s / fb))


def fit_two_pole(frequency, loop_gain, low=1 / 30, high=3.0):
    """Loop gain T0 / ((1 + jf/fa)(1 + jf/f2)), T0 from the lowest frequencies, fa and f2 fitted
    about the crossover in magnitude and phase.

    Returns T0, fa, f2 and the measured unity-gain frequency and phase margin.
    """
    frequency, loop_gain = checked_loop_gain(frequency, loop_gain)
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
            "misfit": float(np.sqrt(np.mean(fit.fun ** 2))), "doublet": None}


def with_doublet(frequency, t0, fa, f2, fp, fz):
    s = 1j * np.asarray(frequency, dtype=float)
    return two_pole(frequency, t0, fa, f2) * (1 + s / fz) / (1 + s / fp)


def misfit_of(model, loop_gain):
    ratio = model / loop_gain
    return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])


def fit_loop(frequency, loop_gain, low=0.1, high=2.0, starts=8):
    """The two-pole fit about the crossover, or, where the loop gain shows one, two poles and a
    doublet (pole fp, zero fz) below the crossover.

    The choice is made over a wide band, from a tenth of the dominant pole (taken as ugf/T0) to
    twice the crossover, with T0 free. The doublet is kept only when two poles miss that band by
    more than DOUBLET_MISFIT, the doublet at least halves the misfit, and none of its
    frequencies rests on the edge of its range, which would mean that it stands in for something
    at the crossover or for a pole and zero far apart. The doublet's model then takes its T0,
    dominant pole and second pole from the wide fit.
    """
    frequency, loop_gain = checked_loop_gain(frequency, loop_gain)
    plain = fit_two_pole(frequency, loop_gain)
    t0, ugf = plain["t0"], plain["ugf"]
    dominant = ugf / t0
    band = (frequency >= dominant * low) & (frequency <= ugf * high)
    if band.sum() < 20:
        raise ModelError("too few points from below the dominant pole to above the crossover")
    wide_frequency, wide_gain = frequency[band], loop_gain[band]

    # two poles over the wide band
    bounds = (np.log10([t0 / 3, dominant / 100, ugf / 3]),
              np.log10([t0 * 3, dominant * 100, ugf * 1e3]))
    start = np.clip(np.log10([t0, plain["fa"], plain["f2"]]), bounds[0] + 1e-9, bounds[1] - 1e-9)
    wide = least_squares(lambda x: misfit_of(two_pole(wide_frequency, *10 ** x), wide_gain),
                         start, bounds=bounds)
    if not wide.success:
        raise ModelError(f"the wide-band two-pole fit of the loop gain failed ({wide.message})")
    plain_misfit = float(np.sqrt(np.mean(wide.fun ** 2)))
    plain["wide_misfit"] = plain_misfit
    if plain_misfit <= DOUBLET_MISFIT:
        return plain

    # then a doublet, from several starts across the band, its zero given against its pole
    edges = (wide_frequency[0], ugf / 2)
    spread = np.log10(DOUBLET_SPREAD)
    bounds = (np.concatenate([bounds[0], [np.log10(edges[0]), -spread]]),
              np.concatenate([bounds[1], [np.log10(edges[1]), spread]]))

    def residual(x):
        gain, fa, f2, fp = 10 ** x[:4]
        return misfit_of(with_doublet(wide_frequency, gain, fa, f2, fp, fp * 10 ** x[4]),
                         wide_gain)

    best = None
    for centre in np.geomspace(2 * edges[0], edges[1] / 2, starts):
        for offset in (0.1, -0.1):
            start = np.clip(np.concatenate([wide.x, [np.log10(centre), offset]]),
                            bounds[0] + 1e-9, bounds[1] - 1e-9)
            fit = least_squares(residual, start, bounds=bounds)
            if fit.success and (best is None or fit.cost < best.cost):
                best = fit
    if best is None:
        raise ModelError("the doublet fit of the loop gain failed from every start")
    doublet_misfit = float(np.sqrt(np.mean(best.fun ** 2)))
    gain, fa, f2, fp = 10 ** best.x[:4]
    fz = fp * 10 ** best.x[4]
    inside = (all(edges[0] * 1.02 < value < edges[1] / 1.02 for value in (fp, fz))
              and abs(best.x[4]) < 0.98 * spread)
    if doublet_misfit > plain_misfit / 2 or not inside:
        return plain
    return {"t0": gain, "fa": fa, "f2": f2, "ugf": ugf, "pm": plain["pm"],
            "misfit": doublet_misfit, "wide_misfit": plain_misfit, "doublet": (fp, fz)}


def model_loop_gain(loop, frequency):
    """The fitted loop gain at the given frequencies."""
    if loop["doublet"] is None:
        return two_pole(frequency, loop["t0"], loop["fa"], loop["f2"])
    return with_doublet(frequency, loop["t0"], loop["fa"], loop["f2"], *loop["doublet"])


def unity_gain(t0, fa, f2):
    """Unity-gain frequency of the two-pole loop gain."""
    gbw = t0 * fa
    # |T|^2 = 1 with fa far below, solved for x = f^2
    x = (-f2 ** 2 + np.sqrt(f2 ** 4 + 4 * gbw ** 2 * f2 ** 2)) / 2
    return float(np.sqrt(x))


def loop_unity_gain(loop):
    """Unity-gain frequency of the fitted loop gain, with its doublet if it has one."""
    if loop["doublet"] is None:
        return unity_gain(loop["t0"], loop["fa"], loop["f2"])
    def excess(exponent):
        return abs(model_loop_gain(loop, 10 ** exponent)) - 1

    low, high = np.log10(loop["fa"]), np.log10(loop["ugf"] * 1e3)
    if excess(low) <= 0 or excess(high) >= 0:
        raise ModelError("the fitted loop gain does not cross unity above its dominant pole")
    return float(10 ** brentq(excess, low, high, xtol=1e-9))


def crossover_gain_bandwidth(loop):
    """Gain-bandwidth of the fitted loop gain as seen at the crossover, above any doublet."""
    gbw = loop["t0"] * loop["fa"]
    if loop["doublet"] is not None:
        fp, fz = loop["doublet"]
        gbw *= fp / fz
    return gbw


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
                  t_end, points=20001, doublet=None, held=None):
    """Output of the amplify phase from the falling clk edge: held until the clock generator's
    delay, then slewing and two-pole linear settling in one state model.

    State: the output difference vod and the OTA's output current i behind the second pole.
    The load C = 2 Gm beta / omega0 follows from the loop's gain-bandwidth above any doublet.
    A doublet (omega_p, omega_z) adds a conductance (omega_p - omega_z) C / 2 at the output
    against a third state that follows vod at omega_z, as a slow booster leaves it, so its tail
    scales with the output's excursion and not with the time spent slewing. That state starts
    at held, the output that the booster last settled to, or else at v_start.
    """
    if not 0 <= delay < t_end:
        raise ModelError(f"clock delay {delay:.3g} s outside the amplify phase")
    load = 2 * current.gm * beta / omega0
    if doublet is not None:
        pole, zero = doublet
        if not (pole > 0 and zero > 0):
            raise ModelError("the doublet's pole and zero must be positive")
        conductance = (pole - zero) * load / 2

    def slope(_, state):
        vod, i = state[:2]
        error = beta * (ratio * vin - vod)
        target = current(error) - current.gm * float(input_of(coefficients, vod))
        change = [2 * i / load, omega2 * (target - i)]
        if doublet is not None:
            change[0] -= 2 * conductance * (vod - state[2]) / load
            change.append(zero * (vod - state[2]))
        return change

    initial = [v_start, 0.0]
    tolerance = [1e-9, 1e-12]
    if doublet is not None:
        initial.append(v_start if held is None else held)
        tolerance.append(1e-9)
    solution = solve_ivp(slope, (delay, t_end), initial, method="LSODA", rtol=1e-9,
                         atol=tolerance, dense_output=True, max_step=(t_end - delay) / 500)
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
