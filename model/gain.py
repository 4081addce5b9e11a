import numpy as np
from scipy.optimize import brentq

from .errors import ModelError


def feedback_factor(feedback, summing_node):
    """beta = Cf / (Cs + Cf + Cp + Cin), with summing_node the whole sum."""
    if feedback <= 0 or summing_node <= feedback:
        raise ModelError(f"feedback capacitance {feedback:.3g} F against {summing_node:.3g} F "
                         "at the summing node")
    return feedback / summing_node


def gain_error(a0, beta):
    """Relative gain error of finite loop gain, 1 / (1 + A0 beta)."""
    if a0 <= 0 or beta <= 0:
        raise ModelError(f"A0 = {a0:.3g} and beta = {beta:.3g} must be positive")
    return 1 / (1 + a0 * beta)


def closed_loop_gain(ratio, a0, beta):
    """Gain of one half circuit, Cs/Cf times A0 beta / (1 + A0 beta)."""
    return ratio * (1 - gain_error(a0, beta))


def differential_gain_error(halves, a0, nominal=2.0):
    """Error against nominal of the mean of the two half circuits' gains.

    halves: (ratio, beta) of each half circuit with one feedback capacitor.
    """
    gains = [closed_loop_gain(ratio, a0, beta) for ratio, beta in halves]
    return abs(np.mean(gains) / nominal - 1)


def average_passes(abscissa, value, grid):
    """Mean of the rising and the falling pass of a slow sweep, on a common grid.

    A slow ramp lags by the same amount up and down, so the mean of the passes is the
    static curve to first order.
    """
    abscissa = np.asarray(abscissa, dtype=float)
    value = np.asarray(value, dtype=float)
    if abscissa.size < 10 or abscissa.size != value.size:
        raise ModelError("the sweep is too short or ragged")
    if not np.all(np.isfinite(abscissa) & np.isfinite(value)):
        raise ModelError("the sweep is not finite")
    direction = np.gradient(abscissa)
    passes = []
    for chosen in (direction > 0, direction < 0):
        x, y = abscissa[chosen], value[chosen]
        if x.size < 5:
            raise ModelError("the sweep has no rising or no falling pass")
        order = np.argsort(x, kind="stable")
        x, y = x[order], y[order]
        keep = np.concatenate([[True], np.diff(x) > 0])
        x, y = x[keep], y[keep]
        if x[0] > grid[0] or x[-1] < grid[-1]:
            raise ModelError(f"a pass of the sweep does not cover {grid[0]:g} to {grid[-1]:g}")
        passes.append(np.interp(grid, x, y))
    return (passes[0] + passes[1]) / 2


def centre(vid, vod):
    """Input and output of the transfer about the point where the output is zero."""
    vid = np.asarray(vid, dtype=float)
    vod = np.asarray(vod, dtype=float)
    if vid.size < 8 or vid.size != vod.size or not np.all(np.isfinite(vid) & np.isfinite(vod)):
        raise ModelError("the dc transfer is too short, ragged or not finite")
    order = np.argsort(vod)
    vid, vod = vid[order], vod[order]
    if np.any(np.diff(vod) <= 0) or np.any(np.diff(vid) <= 0):
        raise ModelError("the dc transfer does not rise throughout")
    if vod[0] >= 0 or vod[-1] <= 0:
        raise ModelError("the dc transfer does not cross zero output")
    offset = float(np.interp(0.0, vod, vid))
    return vid - offset, vod, offset


def fit_odd_polynomial(vid, vod, span, order=9, tolerance=0.02):
    """Odd polynomial vid = c1 vod + c3 vod^3 + ... over |vod| <= span, centred on zero output.

    Returns the coefficients, lowest power first, and the systematic input offset.
    """
    vid, vod, offset = centre(vid, vod)
    inside = np.abs(vod) <= span
    if vod[inside].min() > -0.9 * span or vod[inside].max() < 0.9 * span:
        raise ModelError(f"the dc transfer does not reach +-{span} V of output")
    powers = np.arange(1, order + 1, 2)
    basis = vod[inside, None] ** powers[None, :]
    coefficients, *_ = np.linalg.lstsq(basis, vid[inside], rcond=None)
    residual = np.abs(basis @ coefficients - vid[inside])
    worst = residual.max() / np.abs(vid[inside]).max()
    if worst > tolerance:
        raise ModelError(f"the odd polynomial misses the dc transfer by {worst:.1%} of its span")
    if coefficients[0] <= 0:
        raise ModelError("the fitted transfer has no positive gain at zero output")
    return coefficients, offset


def input_of(coefficients, vod):
    """OTA input difference that gives output vod, from the odd polynomial."""
    vod = np.asarray(vod, dtype=float)
    return sum(c * vod ** (2 * k + 1) for k, c in enumerate(coefficients))


def incremental_gain(coefficients, vod):
    """Slope dvod/dvid of the odd polynomial at each output vod."""
    vod = np.asarray(vod, dtype=float)
    slope = sum((2 * k + 1) * c * vod ** (2 * k) for k, c in enumerate(coefficients))
    if np.any(slope <= 0):
        raise ModelError("the fitted transfer does not rise at every output asked for")
    return 1 / slope


def fitted_reach(vod, span):
    """Largest output, either way, up to which the odd polynomial was fitted to measured points."""
    vod = np.asarray(vod, dtype=float)
    if not np.all(np.isfinite(vod)):
        raise ModelError("the dc transfer's outputs are not finite")
    inside = vod[np.abs(vod) <= span]
    if inside.size == 0 or inside.min() >= 0 or inside.max() <= 0:
        raise ModelError(f"the dc transfer has no outputs either side of zero within +-{span:g} V")
    return float(min(-inside.min(), inside.max()))


def lowest_incremental_gain(coefficients, reach, limit, points=801):
    """Lowest slope dvod/dvid of the odd polynomial over |vod| <= limit, and the |vod| at which
    it lies.

    The slope dvid/dvod is a polynomial in vod^2, so its turning points are found as roots, and a
    grid guards against a root lost to rounding.
    """
    if reach < limit:
        raise ModelError(f"the dc transfer was fitted out to +-{reach:.3g} V of output, short of "
                         f"+-{limit:g} V")
    slope = np.polynomial.Polynomial([(2 * k + 1) * c for k, c in enumerate(coefficients)])
    turns = slope.deriv().roots()
    turns = turns[np.abs(turns.imag) <= 1e-9 * np.maximum(np.abs(turns.real), 1.0)].real
    squares = np.concatenate([np.linspace(0, limit ** 2, points),
                              turns[(turns > 0) & (turns < limit ** 2)]])
    outputs = np.sqrt(squares)
    try:
        gains = incremental_gain(coefficients, outputs)
    except ModelError:
        raise ModelError(f"the fitted transfer folds back within +-{limit:g} V of output") from None
    lowest = int(np.argmin(gains))
    return float(gains[lowest]), float(outputs[lowest])


def open_loop_gain(vid, vod, span=0.1):
    """A0, the slope of the dc transfer at zero output, from a cubic over |vod| <= span."""
    coefficients, _ = fit_odd_polynomial(vid, vod, span, order=3, tolerance=0.05)
    return 1 / coefficients[0]


def static_output(vin, ratio, beta, coefficients, limit):
    """Closed-loop output for each input, solving g(vod) = beta (ratio vin - vod) point by point."""
    outputs = []
    for value in np.atleast_1d(vin):
        def balance(vod):
            return float(input_of(coefficients, vod)) - beta * (ratio * value - vod)
        if balance(-limit) * balance(limit) > 0:
            raise ModelError(f"no closed-loop output within the fitted +-{limit} V for input "
                             f"{value:.3g} V")
        outputs.append(brentq(balance, -limit, limit, xtol=1e-12))
    return np.array(outputs) if np.ndim(vin) else outputs[0]
