import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def two_pole(frequency, gain=100.0, first=318.31e3, second=20e6):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def exact_crossover(gain, first, second):
    magnitude = lambda f: abs(two_pole(f, gain, first, second)) - 1
    ugf = brentq(magnitude, first, 1e12)
    return ugf, 180 + np.degrees(np.angle(two_pole(ugf, gain, first, second)))


# loop gain

def probe_runs(forward, source, load):
    """Probe readings of a loop whose driver gives -forward * v(b) through source into load."""
    v1 = 1 / (source / load + 1 + forward)
    i1 = -v1 / load
    v2 = 1 / (1 / load + (1 + forward) / source)
    i2 = (1 + forward) * v2 / source
    return v1, i1, v2, i2


def test_tian_single_ended_known_loop():
    frequency = np.logspace(3, 9, 61)
    forward = 300 / (1 + 1j * frequency / 5e6)
    source = 2e3 + 0 * frequency
    load = 1 / (1 / 10e3 + 2j * np.pi * frequency * 2e-12)
    expected = forward * load / (load + source)
    measured = measure.tian_loop_gain(*probe_runs(forward, source, load))
    assert np.allclose(measured, expected, rtol=1e-9)


def test_tian_rejects_swapped_runs():
    frequency = np.logspace(3, 9, 61)
    forward = 300 / (1 + 1j * frequency / 5e6)
    load = 1 / (1 / 10e3 + 2j * np.pi * frequency * 2e-12)
    v1, i1, v2, i2 = probe_runs(forward, 2e3, load)
    expected = forward * load / (load + 2e3)
    assert not np.allclose(measure.tian_loop_gain(v2, i2, v1, i1), expected, rtol=0.1)


@pytest.mark.parametrize("first,second", [(318.31e3, 20e6), (1e3, 3e6), (10e3, 400e6)])
def test_crossover_two_pole(first, second):
    frequency = np.logspace(2, 10, 801)
    ugf, margin = measure.crossover(frequency, two_pole(frequency, 100, first, second))
    exact_ugf, exact_margin = exact_crossover(100, first, second)
    assert ugf == pytest.approx(exact_ugf, rel=0.002)
    assert margin == pytest.approx(exact_margin, abs=0.3)


def test_crossover_rejects_bad_loops():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(MeasureError, match="below one"):
        measure.crossover(frequency, 0.5 / (1 + 1j * frequency / 1e6))
    with pytest.raises(MeasureError, match="never falls"):
        measure.crossover(frequency, 1e6 / (1 + 1j * frequency / 1e3) + 0 * frequency + 10)
    with pytest.raises(MeasureError, match="below one|not negative feedback"):
        measure.crossover(frequency, -two_pole(frequency))


def test_differential_probe_in_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    deck = os.path.join(ROOT, "tests", "cases", "tian_loop.sp")
    subprocess.run([ngspice, "-b", deck], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    frequency, gain = measure.probe_gain(str(tmp_path), "loop_amplify", differential=True)
    load = 1 / (1 / 1e3 + 2j * np.pi * frequency * 1e-9)
    expected = 100 / (1 + 1j * frequency / 20e6) * load / (load + 1e3)
    assert np.allclose(gain, expected, rtol=1e-3)
    ugf, margin = measure.crossover(frequency, gain)
    exact_ugf = brentq(lambda f: abs(100 / (1 + 1j * f / 20e6) / (2 + 2j * np.pi * f * 1e-6)) - 1, 1e5, 1e10)
    assert ugf == pytest.approx(exact_ugf, rel=0.005)
    assert 30 < margin < 70


# tables

def write(path, text):
    path.write_text(text)
    return str(path)


def test_read_table_real_and_complex(tmp_path):
    real = write(tmp_path / "r.txt", " time v(a) \n 0 1\n 1e-9 2\n 2e-9 3\n")
    table = measure.read_table(real, ["v(a)"])
    assert list(table["v(a)"]) == [1, 2, 3]
    complex_table = write(tmp_path / "c.txt", " frequency v(b) v(b) \n 1 1 2\n 10 3 -4\n")
    table = measure.read_table(complex_table, ["v(b)"])
    assert table["v(b)"][1] == 3 - 4j


@pytest.mark.parametrize("text,message", [
    (" time v(a)\n 0 1\n 1e-9 x\n", "unreadable"),
    (" time v(a)\n 0 1\n 1e-9 2 3\n", "unequal"),
    (" time v(a) v(c)\n 0 1\n 1e-9 2\n", "columns for"),
    (" time v(b)\n 0 1\n 1e-9 2\n", "no column"),
    (" time v(a)\n 0 1\n", "fewer than two"),
    (" time v(a)\n 0 1\n 0 2\n", "does not rise"),
    (" time v(a)\n 0 1\n 1e-9 nan\n", "not finite"),
    ("", "empty"),
])
def test_read_table_garbled(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_table(write(tmp_path / "g.txt", text), ["v(a)"])


def test_read_table_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such table"):
        measure.read_table(str(tmp_path / "none.txt"), [])


# settling

@pytest.mark.parametrize("direction", [1, -1])
def test_settle_time_exponential(direction):
    tau = 12e-9
    start = 100e-9
    end = start + 195e-9
    time = np.linspace(0, 400e-9, 40001)
    value = direction * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    band = 250e-6
    final = 1 - np.exp(-(end - start) / tau)
    exact = -tau * np.log(band + np.exp(-(end - start) / tau))
    assert final > 0.99
    assert measure.settle_time(time, value, start, end, band) == pytest.approx(exact, abs=0.05e-9)


def test_settle_time_ringing_to_the_end():
    time = np.linspace(0, 100e-9, 1001)
    ringing = np.sin(time * 2e9) * (1 - time / 200e-9)
    assert measure.settle_time(time, ringing, 0, 99.95e-9, 1e-6) > 95e-9


def test_worst_both_orders():
    assert measure.worst([3.0, 7.0]) == 7.0
    assert measure.worst([7.0, 3.0]) == 7.0
    assert measure.worst([3.0, 7.0], larger_is_worse=False) == 3.0
    assert measure.worst([7.0, 3.0], larger_is_worse=False) == 3.0
    with pytest.raises(MeasureError):
        measure.worst([])


# stage

def stage_table(taus, commons, gain=2 * (1 - 0.003), vdd=1.8, periods=5, current=-512e-6):
    """Periods of an ideal stage: clk high first, inputs alternating each period."""
    step = 0.05e-9
    time = np.arange(0, periods * 400e-9, step)
    phase = np.mod(time, 400e-9)
    clk = np.where(phase < 200e-9, vdd, 0.0)
    period = np.floor(time / 400e-9).astype(int)
    sign = np.where(period % 2 == 0, 1.0, -1.0)
    into = 0.25 * sign
    out = np.zeros_like(time)
    common = np.full_like(time, vdd / 2)
    level = -gain * 0.25
    for index in range(periods):
        start = index * 400e-9 + 200e-9
        target = gain * 0.25 * (1 if index % 2 == 0 else -1)
        tau = taus[index % len(taus)]
        mask = (time >= start) & (time < start + 200e-9)
        out[mask] = target + (level - target) * np.exp(-(time[mask] - start) / tau)
        after = time >= start + 200e-9
        out[after] = out[mask][-1]
        level = out[mask][-1]
        common[mask | after] = vdd / 2 + commons[index % len(commons)]
    return {
        "time": time, "v(clk)": clk, "v(vdd)": np.full_like(time, vdd), "i(vdd)": np.full_like(time, current),
        "v(inp)": vdd / 2 + into / 2, "v(inn)": vdd / 2 - into / 2,
        "v(outp)": common + out / 2, "v(outn)": common - out / 2,
    }


def phase_table(gap12, gap21, lead, lag, vdd=1.8, periods=3):
    time = np.arange(0, periods * 400e-9, 0.05e-9)
    phase = np.mod(time, 400e-9)
    p1_fall = 200e-9 + 1e-9
    p2_fall = 400e-9 - 0.5e-9
    p1 = (phase < p1_fall) & (phase >= np.mod(p2_fall + gap21, 400e-9))
    p2 = (phase >= p1_fall + gap12) & (phase < p2_fall)
    p1e = (phase < p1_fall - lead) & (phase >= np.mod(p2_fall + lag, 400e-9))
    as_volts = lambda logic: np.where(logic, vdd, 0.0)
    return {"time": time, "v(xdut.p1)": as_volts(p1), "v(xdut.p2)": as_volts(p2), "v(xdut.p1e)": as_volts(p1e)}


def test_phase_gaps():
    gaps = measure.phase_gaps(phase_table(3e-9, 4e-9, 1.5e-9, 5e-9), 1.8)
    assert gaps["gap12_ns"] == pytest.approx(3, abs=0.06)
    assert gaps["gap21_ns"] == pytest.approx(4, abs=0.06)
    assert gaps["p1e_lead_ns"] == pytest.approx(1.5, abs=0.06)
    assert gaps["p1e_lag_ns"] == pytest.approx(5, abs=0.06)


# start-up

def test_startup_time():
    table = stage_table((10e-9,), (0.0,), periods=12)
    time = table["time"]
    bad = time < 2.1e-6
    table["v(outp)"] = np.where(bad, 0.3, table["v(outp)"])
    table["v(outn)"] = np.where(bad, 0.3, table["v(outn)"])
    assert measure.startup_time(table) == pytest.approx(2.4e-6, abs=1e-9)


def test_startup_never():
    table = stage_table((10e-9,), (0.0,), periods=6)
    table["v(outp)"] = table["v(outp)"] + 0.1
    with pytest.raises(MeasureError, match="not settled"):
        measure.startup_time(table)


# command line

def test_main_missing_tables(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for bench in measure.BENCHES:
        assert measure.main([bench]) == 1
    assert measure.main(["nobench"]) == 2


# full-scale sequence and memory

SEQUENCE = (-0.4, 0.4, 0.4, -0.4, -0.4)


def sequence_results(inputs, gain, memory_up, memory_down):
    """Results of y(k) = g x(k) + mu y(k-1), with mu of the change up on the first pair and of the
    change down on the second, so that each estimator sees one of them."""
    results = [gain * inputs[0]]
    for index in range(1, len(inputs)):
        memory = memory_up if index < 3 else memory_down
        results.append(gain * inputs[index] + memory * results[-1])
    return results


def sequence_table(inputs, results, taus=(10e-9,), vdd=1.8, shorted=False):
    """An ideal stage through the given results, clk high first, each result settling in its amplify
    phase from the one before or, shorted, from zero, and the run ending 20 ns after the last
    rising edge."""
    step = 0.05e-9
    time = np.arange(0, len(inputs) * 400e-9 + 20e-9, step)
    period = np.minimum(np.floor(time / 400e-9).astype(int), len(inputs) - 1)
    clk = np.where(np.mod(time, 400e-9) < 200e-9, vdd, 0.0)
    into = np.array(inputs)[period]
    out = np.zeros_like(time)
    level = 0.0
    for index, target in enumerate(results):
        start = index * 400e-9 + 200e-9
        mask = (time >= start) & (time < start + 200e-9)
        out[mask] = target + (level - target) * np.exp(-(time[mask] - start) / taus[index % len(taus)])
        out[time >= start + 200e-9] = out[mask][-1]
        level = 0.0 if shorted else out[mask][-1]
    return {
        "time": time, "v(clk)": clk, "v(vdd)": np.full_like(time, vdd),
        "v(inp)": vdd / 2 + into / 2, "v(inn)": vdd / 2 - into / 2,
        "v(outp)": vdd / 2 + out / 2, "v(outn)": vdd / 2 - out / 2,
    }


def test_sequence_known_gain_and_memory():
    results = sequence_results(SEQUENCE, 2 * (1 - 0.003), 0.0005, 0.0005)
    figures = measure.sequence_figures(sequence_table(SEQUENCE, results))
    assert figures["memory_up_pct"] == pytest.approx(0.05, abs=1e-6)
    assert figures["memory_down_pct"] == pytest.approx(0.05, abs=1e-6)
    assert figures["memory_pct"] == pytest.approx(0.05, abs=1e-6)
    # the repeats see the memory's sum as well, (1 - 0.003) (1 + 0.0005) to within mu squared
    assert figures["gain_error_pct"] == pytest.approx(0.25, abs=1e-3)


def test_sequence_negative_memory():
    results = sequence_results(SEQUENCE, 2 * (1 + 0.002), -0.0005, -0.0005)
    figures = measure.sequence_figures(sequence_table(SEQUENCE, results))
    assert figures["memory_up_pct"] == pytest.approx(-0.05, abs=1e-6)
    assert figures["memory_down_pct"] == pytest.approx(-0.05, abs=1e-6)
    assert figures["memory_pct"] == pytest.approx(0.05, abs=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(0.15, abs=1e-3)


@pytest.mark.parametrize("up,down", [
    (0.0002, -0.0009), (-0.0009, 0.0002), (0.0009, 0.0002), (0.0002, 0.0009),
])
def test_sequence_worse_memory_both_orders(up, down):
    results = sequence_results(SEQUENCE, 2.0, up, down)
    figures = measure.sequence_figures(sequence_table(SEQUENCE, results))
    assert figures["memory_up_pct"] == pytest.approx(up * 100, abs=1e-6)
    assert figures["memory_down_pct"] == pytest.approx(down * 100, abs=1e-6)
    assert figures["memory_pct"] == pytest.approx(0.09, abs=1e-6)


def test_sequence_mirrored():
    mirrored = [-value for value in SEQUENCE]
    results = sequence_results(mirrored, 2.0, 0.0002, 0.0009)
    figures = measure.sequence_figures(sequence_table(mirrored, results))
    assert figures["memory_down_pct"] == pytest.approx(0.02, abs=1e-6)
    assert figures["memory_up_pct"] == pytest.approx(0.09, abs=1e-6)


@pytest.mark.parametrize("taus", [(10e-9, 14e-9), (10e-9, 10e-9, 10e-9, 14e-9), (14e-9, 10e-9)])
def test_sequence_settling_slower_change(taus):
    results = sequence_results(SEQUENCE, 2.0, 0.0, 0.0)
    figures = measure.sequence_figures(sequence_table(SEQUENCE, results, taus))
    slower = max(taus[1 % len(taus)], taus[3 % len(taus)])
    band = 0.00025 * 1.6
    exact = -slower * np.log(band / 1.6 + np.exp(-200e-9 / slower))
    assert figures["t_settle_ns"] == pytest.approx(exact * 1e9, abs=0.1)


@pytest.mark.parametrize("inputs,message", [
    ((0.4, -0.4, 0.4, -0.4, 0.4), "does not repeat"),
    ((0.4, 0.4, 0.4, -0.4, -0.4), "no change of sign"),
    ((-0.4, 0.4, 0.4, 0.4, 0.4), "no change of sign"),
    ((-0.4, 0.4, 0.4, -0.4), "amplify phases"),
])
def test_sequence_wrong_inputs(inputs, message):
    results = sequence_results(inputs, 2.0, 0.0, 0.0)
    with pytest.raises(MeasureError, match=message):
        measure.sequence_figures(sequence_table(inputs, results))


def test_sequence_dead_output():
    table = sequence_table(SEQUENCE, sequence_results(SEQUENCE, 2.0, 0.0, 0.0))
    table["v(outp)"] = table["v(outn)"] = np.full_like(table["time"], 0.9)
    with pytest.raises(MeasureError, match="output step"):
        measure.sequence_figures(table)


# stage sequence, a run-in and then a half-scale and a full-scale group

RUN_IN = (-0.25, 0.25, -0.25)
HALF = (0.25, 0.25, -0.25, -0.25)
FULL = (0.4, 0.4, -0.4, -0.4)
STAGE_SEQUENCE = RUN_IN + HALF + FULL


def chained(inputs, gains, memories):
    """Results of y(k) = g(k) x(k) + mu(k) y(k-1), from rest."""
    results = []
    previous = 0.0
    for value, gain, memory in zip(inputs, gains, memories):
        previous = gain * value + memory * previous
        results.append(previous)
    return results


def stage_results(half_gain=2.0, full_gain=2.0, half_memory=(0.0, 0.0), full_memory=(0.0, 0.0)):
    """Results of the stage sequence, each memory held over a change and the repeat after it."""
    gains = [half_gain] * 7 + [full_gain] * 4
    memories = [0.0] * 3
    for up, down in (half_memory, full_memory):
        memories += [up, up, down, down]
    return chained(STAGE_SEQUENCE, gains, memories)


def stage_sequence_table(results, inputs=STAGE_SEQUENCE, taus=(10e-9,), commons=None, currents=None,
                         vdd=1.8):
    """The stage sequence from a shorted output in every amplify phase, with a common-mode offset
    and a supply current for each period and the three clock phases."""
    table = sequence_table(inputs, results, taus, vdd, shorted=True)
    time = table["time"]
    period = np.minimum(np.floor(time / 400e-9).astype(int), len(inputs) - 1)
    commons = np.zeros(len(inputs)) if commons is None else np.asarray(commons)
    currents = np.full(len(inputs), 500e-6) if currents is None else np.asarray(currents)
    out = table["v(outp)"] - table["v(outn)"]
    common = vdd / 2 + commons[period]
    table["v(outp)"], table["v(outn)"] = common + out / 2, common - out / 2
    table["i(vdd)"] = -currents[period]
    phase = np.mod(time, 400e-9)
    as_volts = lambda logic: np.where(logic, vdd, 0.0)
    table["v(xdut.p1)"] = as_volts((phase >= 2e-9) & (phase < 199e-9))
    table["v(xdut.p2)"] = as_volts((phase >= 203e-9) & (phase < 398e-9))
    table["v(xdut.p1e)"] = as_volts((phase >= 4e-9) & (phase < 197e-9))
    return table


def shorted_settle(tau, result, change):
    """Settling from zero to result, to 0.025% of the change from the result before."""
    return -tau * np.log(0.00025 * abs(change) / abs(result) + np.exp(-200e-9 / tau)) * 1e9


def test_stage_known_gains_at_both_scales():
    results = stage_results(2 * (1 - 0.002), 2 * (1 - 0.009))
    figures = measure.stage_figures(stage_sequence_table(results))
    assert figures["gain_error_pct"] == pytest.approx(0.2, abs=1e-5)
    assert figures["fullscale_gain_error_pct"] == pytest.approx(0.9, abs=1e-5)
    assert figures["memory_half_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["memory_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("half,full", [
    ((0.0003, -0.0007), (0.0009, 0.0002)),
    ((-0.0007, 0.0003), (0.0002, 0.0009)),
])
def test_stage_memory_of_each_group_both_orders(half, full):
    figures = measure.stage_figures(stage_sequence_table(stage_results(half_memory=half, full_memory=full)))
    assert figures["memory_up_half_pct"] == pytest.approx(half[0] * 100, abs=1e-6)
    assert figures["memory_down_half_pct"] == pytest.approx(half[1] * 100, abs=1e-6)
    assert figures["memory_half_pct"] == pytest.approx(0.07, abs=1e-6)
    # the first full-scale change follows a half-scale result, and the fit still finds its memory
    assert figures["memory_up_pct"] == pytest.approx(full[0] * 100, abs=1e-6)
    assert figures["memory_down_pct"] == pytest.approx(full[1] * 100, abs=1e-6)
    assert figures["memory_pct"] == pytest.approx(0.09, abs=1e-6)


@pytest.mark.parametrize("slow_half,slow_full", [(3, 7), (5, 9), (3, 9), (5, 7)])
def test_stage_settling_slower_change_of_each_group(slow_half, slow_full):
    taus = [10e-9] * len(STAGE_SEQUENCE)
    taus[slow_half] = 14e-9
    taus[slow_full] = 16e-9
    figures = measure.stage_figures(stage_sequence_table(stage_results(), taus=taus))
    assert figures["t_settle_ns"] == pytest.approx(shorted_settle(14e-9, 0.5, 1.0), abs=0.1)
    # the first full-scale change is 1.3 V, from a half-scale result, and the second 1.6 V
    change = 1.3 if slow_full == 7 else 1.6
    assert figures["fullscale_settle_ns"] == pytest.approx(shorted_settle(16e-9, 0.8, change), abs=0.1)


@pytest.mark.parametrize("half,full", [(-0.020, 0.012), (0.012, -0.020)])
def test_stage_common_mode_worst_of_both_groups(half, full):
    commons = [0.040] * 3 + [0.0, half, 0.0, 0.0] + [0.0, 0.0, 0.0, full]
    figures = measure.stage_figures(stage_sequence_table(stage_results(), commons=commons))
    assert figures["vocm_error_mv"] == pytest.approx(20, abs=0.01)


def test_stage_current_over_the_half_scale_group():
    currents = [700e-6] * 3 + [480e-6, 520e-6, 480e-6, 520e-6] + [900e-6] * 4
    figures = measure.stage_figures(stage_sequence_table(stage_results(), currents=currents))
    assert figures["idd_ua"] == pytest.approx(500, rel=1e-3)


def test_stage_ignores_kick_after_sampling():
    taus = [10e-9, 14e-9] * 6
    table = stage_sequence_table(stage_results(2 * (1 - 0.003)), taus=taus)
    clk = table["v(clk)"]
    rising = np.nonzero((clk[:-1] == 0) & (clk[1:] > 0))[0] + 1
    for index in rising:
        clk[index:index + 20] = np.linspace(0, 1.8, 20)
        table["v(outp)"][index + 2:index + 40] += 0.01
    figures = measure.stage_figures(table)
    assert figures["t_settle_ns"] == pytest.approx(shorted_settle(14e-9, 0.5 * (1 - 0.003), 1 - 0.003),
                                                   abs=0.1)
    assert figures["gain_error_pct"] == pytest.approx(0.3, abs=1e-5)
    assert figures["vocm_error_mv"] == pytest.approx(0, abs=1e-6)


def test_stage_gain_sign():
    figures = measure.stage_figures(stage_sequence_table(stage_results(-2.0, -2.0)))
    assert figures["gain_error_pct"] == pytest.approx(200, abs=1e-4)
    assert figures["fullscale_gain_error_pct"] == pytest.approx(200, abs=1e-4)


@pytest.mark.parametrize("inputs,message", [
    (RUN_IN + FULL + HALF, "not \\+-0.25 V"),
    (RUN_IN + HALF + HALF, "not \\+-0.4 V"),
    (RUN_IN + HALF + (0.4, -0.4, 0.4, -0.4), "does not repeat"),
    (HALF + FULL, "amplify phases"),
])
def test_stage_wrong_sequence(inputs, message):
    results = chained(inputs, [2.0] * len(inputs), [0.0] * len(inputs))
    with pytest.raises(MeasureError, match=message):
        measure.stage_figures(stage_sequence_table(results, inputs))


def test_stage_dead_output():
    table = stage_sequence_table(stage_results())
    table["v(outp)"] = table["v(outn)"] = np.full_like(table["time"], 0.9)
    with pytest.raises(MeasureError, match="output step"):
        measure.stage_figures(table)


STAGE_NAMES = ["time", "v(clk)", "v(vdd)", "i(vdd)", "v(inp)", "v(inn)", "v(outp)", "v(outn)",
               "v(xdut.p1)", "v(xdut.p2)", "v(xdut.p1e)"]


def write_stage(path, table, names=STAGE_NAMES):
    data = np.column_stack([table[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="")


def test_stage_bench_names(tmp_path, monkeypatch, capsys):
    results = stage_results(2 * (1 - 0.002), 2 * (1 - 0.009), (0.0005, 0.0005), (0.0008, 0.0008))
    write_stage(tmp_path / "stage.txt", stage_sequence_table(results))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["stage"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"t_settle_ns", "gain_error_pct", "vocm_error_mv", "idd_ua",
                            "memory_half_pct", "memory_up_half_pct", "memory_down_half_pct",
                            "fullscale_gain_error_pct", "fullscale_settle_ns",
                            "memory_pct", "memory_up_pct", "memory_down_pct",
                            "gap12_ns", "gap21_ns", "p1e_lead_ns", "p1e_lag_ns"}
    assert float(printed["memory_half_pct"]) == pytest.approx(0.05, abs=1e-5)
    assert float(printed["memory_pct"]) == pytest.approx(0.08, abs=1e-5)
    assert float(printed["gap12_ns"]) == pytest.approx(4, abs=0.06)
    assert float(printed["idd_ua"]) == pytest.approx(500, rel=1e-3)


def test_stage_bench_garbled_tables(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    table = stage_sequence_table(stage_results())
    write_stage(tmp_path / "stage.txt", table, STAGE_NAMES[:-1])
    with pytest.raises(MeasureError, match="no column v\\(xdut.p1e\\)"):
        measure.stage_bench(str(tmp_path))
    assert measure.main(["stage"]) == 1
    (tmp_path / "stage.txt").write_text(" ".join(STAGE_NAMES) + "\n" + " 0" * 11 + "\n"
                                        + " 1e-9" + " 1" * 9 + " -\n")
    with pytest.raises(MeasureError, match="unreadable"):
        measure.stage_bench(str(tmp_path))
    assert measure.main(["stage"]) == 1


# booster loops, from the closed-loop response to the reference

def write_booster_tables(directory, loops, points=401, flat=False):
    frequency = np.logspace(4, 9.3, points)
    for (stack, state), (gain, first, second) in loops.items():
        loop = two_pole(frequency, gain, first, second)
        reference = 1e3 / (1 + 1j * frequency / 1e6)
        sensed = reference * loop / (1 + loop)
        reference_name, rest, end = measure.BOOSTERS[stack]
        sensed_name = rest if state == "rest" else end
        if flat:
            sensed_name = sensed_name.replace("xota.", "xota_")
        columns = [frequency, reference.real, reference.imag, sensed.real, sensed.imag]
        header = f"frequency {reference_name} {reference_name} {sensed_name} {sensed_name}"
        np.savetxt(os.path.join(directory, f"boost_{stack}_{state}.txt"), np.column_stack(columns),
                   header=header, comments="")


def test_reference_loop_gain_recovers_the_loop():
    frequency = np.logspace(4, 9, 101)
    loop = two_pole(frequency, 30, 1e6, 150e6)
    reference = 2e3 * np.exp(-1j * frequency / 1e8)
    measured = measure.reference_loop_gain(reference, reference * loop / (1 + loop))
    assert np.allclose(measured, loop, rtol=1e-9)
    # a sensed node on the wrong side of the booster gives a loop that is not negative feedback
    with pytest.raises(MeasureError, match="below one|not negative feedback"):
        measure.crossover(frequency, measure.reference_loop_gain(reference, -reference * loop / (1 + loop)))


def test_reference_loop_gain_rejects_a_still_reference():
    with pytest.raises(MeasureError, match="does not move"):
        measure.reference_loop_gain(np.array([1.0, 0.0]), np.array([0.5, 0.5]))


BOOSTER_LOOPS = {("nmos", "rest"): (30, 1e6, 150e6), ("nmos", "end"): (8, 1e6, 150e6),
                 ("pmos", "rest"): (30, 1.5e6, 100e6), ("pmos", "end"): (20, 1e6, 400e6)}


def test_boost_loop_bench_known_loops(tmp_path):
    write_booster_tables(tmp_path, BOOSTER_LOOPS)
    results = measure.boost_loop_bench(str(tmp_path))
    for (stack, state), (gain, first, second) in BOOSTER_LOOPS.items():
        ugf, margin = exact_crossover(gain, first, second)
        assert results[f"ugf_{stack}_{state}_mhz"] == pytest.approx(ugf / 1e6, rel=0.01)
        assert results[f"pm_{stack}_{state}_deg"] == pytest.approx(margin, abs=0.5)
    margins = [exact_crossover(*loop)[1] for loop in BOOSTER_LOOPS.values()]
    assert results["pm_deg"] == pytest.approx(min(margins), abs=0.5)
    assert results["ugf_min_mhz"] == pytest.approx(exact_crossover(8, 1e6, 150e6)[0] / 1e6, rel=0.01)


@pytest.mark.parametrize("slow", [("nmos", "rest"), ("pmos", "end")])
def test_boost_loop_bench_worst_margin_either_stack(tmp_path, slow):
    loops = dict(BOOSTER_LOOPS)
    loops[slow] = (30, 1e6, 35e6)
    write_booster_tables(tmp_path, loops)
    results = measure.boost_loop_bench(str(tmp_path))
    assert results["pm_deg"] == pytest.approx(exact_crossover(30, 1e6, 35e6)[1], abs=0.5)
    assert results["pm_deg"] < 60


def test_boost_loop_bench_missing_table(tmp_path):
    write_booster_tables(tmp_path, BOOSTER_LOOPS)
    os.remove(os.path.join(tmp_path, "boost_pmos_end.txt"))
    with pytest.raises(MeasureError, match="no such table"):
        measure.boost_loop_bench(str(tmp_path))


def test_boost_loop_bench_extracted_names(tmp_path):
    write_booster_tables(tmp_path, BOOSTER_LOOPS, flat=True)
    results = measure.boost_loop_bench(str(tmp_path))
    ugf, margin = exact_crossover(*BOOSTER_LOOPS["nmos", "end"])
    assert results["pm_nmos_end_deg"] == pytest.approx(margin, abs=0.5)
    assert results["ugf_nmos_end_mhz"] == pytest.approx(ugf / 1e6, rel=0.01)


def test_extracted_column_refuses_both_names():
    table = {"v(xdut.xota.fn)": np.ones(3), "v(xdut.xota_fn)": np.zeros(3)}
    with pytest.raises(MeasureError, match="no single column"):
        measure.extracted_column(table, "v(xdut.xota.fn)")
    with pytest.raises(MeasureError, match="no single column"):
        measure.extracted_column({"v(xdut.vrn)": np.ones(3)}, "v(xdut.xota.fn)")


# a result from the shorted output

def shorted_table(tau, result=1.0, vdd=1.8, periods=3):
    time = np.arange(0, periods * 400e-9 + 20e-9, 0.05e-9)
    phase = np.mod(time - 10e-9, 400e-9)
    clk = np.where(phase < 200e-9, vdd, 0.0)
    amplify = phase >= 200e-9
    since = np.clip(phase - 200e-9, 0, None)
    out = np.where(amplify, result * (1 - np.exp(-since / tau)), 0.0)
    return {"time": time, "v(clk)": clk, "v(vdd)": np.full(time.size, vdd),
            "v(outp)": 0.9 + out / 2, "v(outn)": 0.9 - out / 2}


@pytest.mark.parametrize("tau", [3e-9, 6e-9])
def test_shorted_step_known_settling(tau):
    results = measure.shorted_step_figures(shorted_table(tau))
    assert results["result_v"] == pytest.approx(1.0, rel=1e-3)
    assert results["t_settle_ns"] == pytest.approx(tau * np.log(1 / 0.00025) * 1e9, rel=0.01)


def test_shorted_step_wrong_result_and_missing_table(tmp_path):
    with pytest.raises(MeasureError, match="not about 1 V"):
        measure.shorted_step_figures(shorted_table(3e-9, result=0.5))
    with pytest.raises(MeasureError, match="no such table"):
        measure.shorted_step_bench(str(tmp_path))
