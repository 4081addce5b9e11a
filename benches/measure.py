"""Figures of the stage, loop, cmloop and startup benches, from their decks' tables."""

import math
import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


# tables written by wrdata

def read_table(path, columns):
    """Read a table written with wr_singlescale and wr_vecnames; return a dict of named columns.

    Complex vectors take two columns each (real and imaginary), and come back complex.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable line") from None
    if not header:
        raise MeasureError(f"{path}: empty table")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: rows of unequal length")
    data = np.array(rows)
    names = [name.lower() for name in header]
    if width != len(names):
        raise MeasureError(f"{path}: {width} columns for {len(names)} names")
    complex_table = len(names) % 2 == 1 and len(names) > 1 and names[1::2] == names[2::2]
    if complex_table:
        names = names[:1] + names[1::2]
    table = {names[0]: data[:, 0]}
    for index, name in enumerate(names[1:]):
        if complex_table:
            table[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
        else:
            table[name] = data[:, 1 + index]
    for column in columns:
        if column.lower() not in table:
            raise MeasureError(f"{path}: no column {column}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: scale does not rise")
    return table


# loop gain

def tian_loop_gain(v1, i1, v2, i2):
    """Return ratio from a Tian probe.

    Run 1 drives the probe's series source (1 V, + terminal on the load side), run 2 its shunt
    source (1 A into the load side). v is the load-side node, i the current through the series
    source from its + terminal. For a differential loop, pass half the difference of the two
    sides, with both sides driven in anti-phase.
    """
    determinant = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return -1 / (1 - 1 / determinant)


def crossover(frequency, gain):
    """Unity-gain frequency and phase margin of a loop gain that is positive at low frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, below one")
    if abs(np.angle(gain[0], deg=True)) > 45:
        raise MeasureError(f"loop gain phase is {np.angle(gain[0], deg=True):.1f} deg at the lowest "
                           "frequency, so the loop is not negative feedback there")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to one")
    upper = below[0]
    lower = upper - 1
    log_f = np.log10(frequency[[lower, upper]])
    log_m = np.log10(magnitude[[lower, upper]])
    share = (0 - log_m[0]) / (log_m[1] - log_m[0])
    ugf = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase_at = phase[lower] + share * (phase[upper] - phase[lower])
    return ugf, 180 + phase_at


def reference_loop_gain(reference, sensed):
    """Loop gain of an amplifier that holds a sensed node at a reference, from the closed-loop
    response H = sensed / reference as T = H / (1 - H)."""
    reference = np.asarray(reference, dtype=complex)
    sensed = np.asarray(sensed, dtype=complex)
    if np.any(np.abs(reference) == 0):
        raise MeasureError("the reference does not move")
    closed = sensed / reference
    if np.any(closed == 1):
        raise MeasureError("the sensed node follows the reference exactly, so the loop gain is unbounded")
    return closed / (1 - closed)


def probe_gain(directory, stem, differential):
    """Loop gain from the two tables of one probe, named STEM_v.txt and STEM_i.txt."""
    names = ["v(bp)", "v(bn)", "i(vprobep)", "i(vproben)"] if differential else ["v(b)", "i(vprobe)"]
    tables = [read_table(os.path.join(directory, f"{stem}_{run}.txt"), names) for run in ("v", "i")]
    if not np.array_equal(tables[0]["frequency"], tables[1]["frequency"]):
        raise MeasureError(f"{stem}: the two runs have different frequencies")
    values = []
    for table in tables:
        if differential:
            values += [(table["v(bp)"] - table["v(bn)"]) / 2, (table["i(vprobep)"] - table["i(vproben)"]) / 2]
        else:
            values += [table["v(b)"], table["i(vprobe)"]]
    return tables[0]["frequency"], tian_loop_gain(*values)


# transients

def crossings(time, value, level, rising):
    """Times at which value crosses level, upwards or downwards, by linear interpolation."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def sample(time, value, at):
    return float(np.interp(at, time, value))


def settle_time(time, value, start, end, band):
    """Time from start until value stays within band of its value at end."""
    if band <= 0:
        raise MeasureError("settling band is not positive")
    inside = (time >= start) & (time <= end)
    final = sample(time, value, end)
    error = np.abs(value[inside] - final)
    times = time[inside]
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= times.size:
        return end - start
    share = (error[last] - band) / (error[last] - error[last + 1])
    return times[last] + share * (times[last + 1] - times[last]) - start


def worst(values, larger_is_worse=True):
    values = list(values)
    if not values:
        raise MeasureError("nothing to choose a worst from")
    return max(values) if larger_is_worse else min(values)


def stage_periods(table, vdd, quiet_share=0.001):
    """Amplify phases at the clk pin, from the falling edge to the onset of the rising one.

    The converter's switch couples the rising edge into the output at once, so each
    phase ends at the last point where clk is still within 0.1% of the supply from ground.
    """
    time = table["time"]
    clk = table["v(clk)"]
    falling = crossings(time, clk, vdd / 2, rising=False)
    rising = []
    for edge in crossings(time, clk, vdd / 2, rising=True):
        quiet = np.nonzero((time < edge) & (clk <= quiet_share * vdd))[0]
        if quiet.size:
            rising.append(time[quiet[-1]])
    rising = np.array(rising)
    periods = []
    for edge in falling:
        after = rising[rising > edge]
        if after.size:
            periods.append((edge, after[0]))
    return periods


# stage sequence: a run-in, then +, +, -, - at half scale and again at full scale
GROUP = 4
HALF_SCALE = 0.25
FULL_SCALE = 0.4


def group_periods(periods, later=0):
    """The amplify phase before a group of four and the group's own four.

    The group ends later phases before the end of the run.
    """
    needed = GROUP + 1 + later
    if len(periods) < needed:
        raise MeasureError(f"{len(periods)} amplify phases, {needed} needed")
    end = len(periods) - later
    return periods[end - GROUP - 1:end]


def sequence_figures(table, later=0, scale=None, settle_share=0.00025, least_step=0.1):
    """Static gain error, memory and settling of one group +, +, -, - of a sequence.

    The group is the four amplify phases that end later phases before the end of the run, its
    results y1 to y4 and y0 the result before it, whether the run-in's last or the last of the
    group before. Each input x(k) is read at the start of its phase and each result at its
    end. x0 must have the other sign to x1, x2 must equal x1, and x3 and x4 must equal each
    other and have the other sign, so that the group has one change each way, each followed by
    a repeat. With scale given, x1 to x4 must each be within 2% of it in magnitude. The results
    are taken to follow

        y(k) = g x(k) + mu y(k-1),

    where mu is the memory, the share of the previous result found in the next. A positive mu
    pulls each result toward the one before it. For a repeat after a change, y(k+1) - y(k) =
    mu (y(k) - y(k-1)) whatever y(k-1) was, so

    - memory_up_pct and memory_down_pct are 100 (y2 - y1) / (y1 - y0) and
      100 (y4 - y3) / (y3 - y2), signed, from the change into the group and from the
      change in the middle. The names follow the sign of x1 (up when it is positive).
    - memory_pct is the larger of the two in magnitude, without its sign.
    - gain_error_pct is |G / 2 - 1| in percent, with G = (y2 - y4) / (x2 - x4) from the
      two repeats. It is the gain to a held input, g / (1 - mu), to within mu squared.
    - t_settle_ns is the slower of the two changes (y1 and y3), each settled to settle_share
      of its own change, from the falling clk edge to the onset of the rising one.

    The outputs are shorted before every amplify phase, so the output moves from zero to the
    result whatever the change. When y0 is smaller than the group's results, as where a
    full-scale group follows a half-scale one, the first change is the smaller and its band
    the narrower.
    """
    time = table["time"]
    vdd = float(np.mean(table["v(vdd)"][time > time[-1] / 2]))
    periods = group_periods(stage_periods(table, vdd), later)
    out = table["v(outp)"] - table["v(outn)"]
    into = table["v(inp)"] - table["v(inn)"]
    x = [sample(time, into, start) for start, _ in periods]
    y = [sample(time, out, end) for _, end in periods]

    if scale is not None:
        for index in range(1, len(x)):
            if abs(abs(x[index]) - scale) > 0.02 * scale:
                raise MeasureError(f"input {index} is {x[index]:.3f} V, not +-{scale:g} V")
    for change, repeat in ((1, 2), (3, 4)):
        step = x[change] - x[change - 1]
        if abs(step) < least_step or x[change] * x[change - 1] >= 0:
            raise MeasureError(f"input {change} ({x[change]:.3f} V after {x[change - 1]:.3f} V) "
                               "is no change of sign")
        if abs(x[repeat] - x[change]) > 0.01 * abs(step):
            raise MeasureError(f"input {repeat} ({x[repeat]:.3f} V) does not repeat "
                               f"input {change} ({x[change]:.3f} V)")
        if abs(y[change] - y[change - 1]) < abs(step):
            raise MeasureError(f"output step of {y[change] - y[change - 1]:.3f} V "
                               f"for an input step of {step:.3f} V")

    results = {}
    gain = (y[2] - y[4]) / (x[2] - x[4])
    results["gain_error_pct"] = abs(gain / 2 - 1) * 100
    up, down = ("up", "down") if x[1] > 0 else ("down", "up")
    results[f"memory_{up}_pct"] = (y[2] - y[1]) / (y[1] - y[0]) * 100
    results[f"memory_{down}_pct"] = (y[4] - y[3]) / (y[3] - y[2]) * 100
    results["memory_pct"] = worst([abs(results["memory_up_pct"]), abs(results["memory_down_pct"])])
    settles = []
    for change in (1, 3):
        start, end = periods[change]
        settles.append(settle_time(time, out, start, end, settle_share * abs(y[change] - y[change - 1])))
    results["t_settle_ns"] = worst(settles) * 1e9
    return results


def stage_figures(table):
    """Figures of the stage sequence, from its half-scale group and its full-scale group.

    The specification's figures come from the half-scale group: settling, static gain error,
    and the supply current over its four whole periods. The output common mode is the worst
    at the sampling instants of both groups. The project's own figures come from the
    full-scale group, named with fullscale_ where they would clash, and the half-scale
    memory is named with _half.
    """
    time = table["time"]
    vdd = float(np.mean(table["v(vdd)"][time > time[-1] / 2]))
    half = sequence_figures(table, later=GROUP, scale=HALF_SCALE)
    full = sequence_figures(table, scale=FULL_SCALE)
    periods = stage_periods(table, vdd)
    common = (table["v(outp)"] + table["v(outn)"]) / 2
    results = {"t_settle_ns": half["t_settle_ns"], "gain_error_pct": half["gain_error_pct"]}

    errors = [abs(sample(time, common, end) - vdd / 2) for _, end in periods[-2 * GROUP:]]
    results["vocm_error_mv"] = worst(errors) * 1e3

    start, end = group_periods(periods, GROUP)[0][1], periods[-GROUP - 1][1]
    window = (time >= start) & (time <= end)
    current = -np.trapezoid(table["i(vdd)"][window], time[window]) / (time[window][-1] - time[window][0])
    results["idd_ua"] = current * 1e6

    for name in ("memory_pct", "memory_up_pct", "memory_down_pct"):
        stem, unit = name.rsplit("_", 1)
        results[f"{stem}_half_{unit}"] = half[name]
    results["fullscale_gain_error_pct"] = full["gain_error_pct"]
    results["fullscale_settle_ns"] = full["t_settle_ns"]
    for name in ("memory_pct", "memory_up_pct", "memory_down_pct"):
        results[name] = full[name]
    return results


def phase_gaps(table, vdd):
    """Non-overlap gaps and early-phase margins of the clock phases, worst over the run."""
    time = table["time"]
    level = vdd / 2
    edge = {}
    for name in ("p1", "p2", "p1e"):
        column = table[f"v(xdut.{name})"]
        edge[name, "rise"] = crossings(time, column, level, rising=True)
        edge[name, "fall"] = crossings(time, column, level, rising=False)

    def following(earlier, later):
        gaps = []
        for moment in earlier:
            after = later[later > moment]
            if after.size:
                gaps.append(after[0] - moment)
        return gaps

    return {
        "gap12_ns": worst(following(edge["p1", "fall"], edge["p2", "rise"]), False) * 1e9,
        "gap21_ns": worst(following(edge["p2", "fall"], edge["p1", "rise"]), False) * 1e9,
        "p1e_lead_ns": worst(following(edge["p1e", "fall"], edge["p1", "fall"]), False) * 1e9,
        "p1e_lag_ns": worst(following(edge["p2", "fall"], edge["p1e", "rise"]), False) * 1e9,
    }


def startup_time(table, common_limit=0.030, gain_limit=0.01):
    """Time from the start of the run to the first sampling instant after which every one is good."""
    time = table["time"]
    vdd = float(table["v(vdd)"][-1])
    periods = stage_periods(table, vdd)
    if len(periods) < 3:
        raise MeasureError(f"{len(periods)} amplify phases, at least 3 needed")
    out = table["v(outp)"] - table["v(outn)"]
    common = (table["v(outp)"] + table["v(outn)"]) / 2
    into = table["v(inp)"] - table["v(inn)"]
    good = []
    for start, end in periods:
        expected = 2 * sample(time, into, start)
        if abs(expected) < 0.1:
            raise MeasureError("input too small to judge the output")
        gain_ok = abs(sample(time, out, end) - expected) <= gain_limit * abs(expected)
        common_ok = abs(sample(time, common, end) - vdd / 2) <= common_limit
        good.append(gain_ok and common_ok)
    if not good[-1] or not good[-2]:
        raise MeasureError("output not settled by the end of the run")
    first = len(good) - 1
    while first > 0 and good[first - 1]:
        first -= 1
    return periods[first][1]


# benches

def loop_bench(directory):
    frequency, amplify = probe_gain(directory, "loop_amplify", differential=True)
    ugf, amplify_pm = crossover(frequency, amplify)
    frequency, hold = probe_gain(directory, "loop_hold", differential=True)
    hold_ugf, hold_pm = crossover(frequency, hold)
    return {
        "ugf_mhz": ugf / 1e6,
        "pm_amplify_deg": amplify_pm,
        "ugf_hold_mhz": hold_ugf / 1e6,
        "pm_hold_deg": hold_pm,
        "pm_deg": worst([amplify_pm, hold_pm], larger_is_worse=False),
    }


def cmloop_bench(directory):
    results = {}
    for phase in ("amplify", "hold"):
        frequency, gain = probe_gain(directory, f"cmloop_{phase}", differential=False)
        ugf, margin = crossover(frequency, gain)
        results[f"ugf_{phase}_mhz"] = ugf / 1e6
        results[f"pm_{phase}_deg"] = margin
    results["pm_deg"] = worst([results["pm_amplify_deg"], results["pm_hold_deg"]], larger_is_worse=False)
    return results


BOOSTERS = {"nmos": ("v(xdut.vrn)", "v(xdut.xota.fn)", "v(xdut.xota.fn)"),
            "pmos": ("v(xdut.vrp)", "v(xdut.xota.pn)", "v(xdut.xota.pp)")}


def extracted_column(table, name):
    """A column by its schematic name, or by the name that the extracted core gives the same
    net, whose label joins the instance and the net with an underscore (v(xdut.xota_fn))."""
    flat = re.sub(r"\.(\w+)\)$", r"_\1)", name)
    found = [column for column in (name, flat) if column in table]
    if len(found) != 1:
        raise MeasureError(f"no single column {name} or {flat}")
    return table[found[0]]


def boost_loop_bench(directory):
    """Each stack's booster loop at rest and at the end of the output range, the worst margin
    as pm_deg."""
    results = {}
    for stack, (reference, rest, end) in BOOSTERS.items():
        for state, sensed in (("rest", rest), ("end", end)):
            table = read_table(os.path.join(directory, f"boost_{stack}_{state}.txt"), [reference])
            gain = reference_loop_gain(table[reference], extracted_column(table, sensed))
            ugf, margin = crossover(table["frequency"], gain)
            results[f"ugf_{stack}_{state}_mhz"] = ugf / 1e6
            results[f"pm_{stack}_{state}_deg"] = margin
    results["pm_deg"] = worst([value for name, value in results.items() if name.startswith("pm_")],
                              larger_is_worse=False)
    results["ugf_min_mhz"] = worst([value for name, value in results.items() if name.startswith("ugf_")],
                                   larger_is_worse=False)
    return results


STAGE_COLUMNS = ["v(clk)", "v(vdd)", "i(vdd)", "v(inp)", "v(inn)", "v(outp)", "v(outn)"]


def stage_bench(directory):
    table = read_table(os.path.join(directory, "stage.txt"),
                       STAGE_COLUMNS + ["v(xdut.p1)", "v(xdut.p2)", "v(xdut.p1e)"])
    results = stage_figures(table)
    vdd = float(np.mean(table["v(vdd)"]))
    results.update(phase_gaps(table, vdd))
    return results


def shorted_step_figures(table, result=1.0, settle_share=0.00025, tolerance=0.05):
    """Settling of the last result, which starts from the shorted output, to settle_share of
    its nominal size, from the falling clk edge."""
    time = table["time"]
    vdd = float(np.mean(table["v(vdd)"][time > time[-1] / 2]))
    periods = stage_periods(table, vdd)
    if len(periods) < 2:
        raise MeasureError(f"{len(periods)} amplify phases, 2 needed")
    start, end = periods[-1]
    out = table["v(outp)"] - table["v(outn)"]
    final = sample(time, out, end)
    if abs(final - result) > tolerance * result:
        raise MeasureError(f"the last result is {final:.3f} V, not about {result:g} V")
    return {"result_v": final,
            "t_settle_ns": settle_time(time, out, start, end, settle_share * result) * 1e9}


def shorted_step_bench(directory):
    return shorted_step_figures(read_table(os.path.join(directory, "shorted_step.txt"),
                                           ["v(clk)", "v(vdd)", "v(outp)", "v(outn)"]))


def startup_bench(directory):
    table = read_table(os.path.join(directory, "startup.txt"), STAGE_COLUMNS)
    return {"t_start_us": startup_time(table) * 1e6}


BENCHES = {"loop": loop_bench, "boost_loop": boost_loop_bench, "cmloop": cmloop_bench, "stage": stage_bench, "shorted_step": shorted_step_bench, "startup": startup_bench}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        results = BENCHES[arguments[0]](directory)
    except MeasureError as error:
        print(f"measure {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        if not math.isfinite(value):
            print(f"measure {arguments[0]}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
