import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal
from scipy.optimize import brentq

from model import bench, decks, gain, ngspice, noise, offset, settling, spectrum
from model.errors import ModelError
from model.project import Corner

CASES = Path(__file__).parent / "cases"


# finite gain

def test_gain_error_of_finite_loop_gain():
    assert gain.gain_error(1000, 0.25) == pytest.approx(1 / 251)
    assert gain.closed_loop_gain(2.0, 1000, 0.25) == pytest.approx(2 * 250 / 251)


def test_feedback_factor_and_its_bad_inputs():
    assert gain.feedback_factor(0.5e-12, 2e-12) == pytest.approx(0.25)
    with pytest.raises(ModelError):
        gain.feedback_factor(0.5e-12, 0.4e-12)
    with pytest.raises(ModelError):
        gain.feedback_factor(0.0, 2e-12)


def test_capacitor_ratio_error_adds_to_the_gain_error():
    # one half 1% high, the other nominal, loop gain near infinite: half of 1% in the mean
    error = gain.differential_gain_error([(2.02, 0.25), (2.0, 0.25)], 1e12)
    assert error == pytest.approx(0.005, rel=1e-6)


def test_worst_gain_error_either_order():
    assert bench.worst_gain_error({"a": 0.004, "b": 0.001}) == 0.004
    assert bench.worst_gain_error({"a": 0.001, "b": 0.004}) == 0.004


# compression

def cubic_transfer(a0=1000.0, cubic=1e-3, offset_v=20e-6):
    vod = np.linspace(-1.0, 1.0, 201)
    return vod / a0 + cubic * vod ** 3 + offset_v, vod


def test_odd_fit_recovers_a_cubic_and_its_offset():
    vid, vod = cubic_transfer()
    coefficients, offset_v = gain.fit_odd_polynomial(vid, vod, span=0.9, order=5)
    assert offset_v == pytest.approx(20e-6, rel=1e-6)
    assert coefficients[0] == pytest.approx(1e-3, rel=1e-6)
    assert coefficients[1] == pytest.approx(1e-3, rel=1e-6)
    assert gain.open_loop_gain(vid, vod) == pytest.approx(1000, rel=1e-3)


def test_static_output_of_a_linear_transfer():
    coefficients = np.array([1e-3])
    output = gain.static_output(0.25, 2.0, 0.25, coefficients, limit=1.0)
    assert output == pytest.approx(0.5 * 250 / 251, rel=1e-9)
    assert gain.static_output(-0.25, 2.0, 0.25, coefficients, limit=1.0) == pytest.approx(-output)


def test_cubic_compression_gives_its_third_harmonic():
    # vid = vod/A + a3 vod^3 in a loop of beta: HD3 = a3 Y^2 / (4 beta), about -63.9 dB here
    a3, beta, amplitude = 1e-3, 0.25, 0.8
    coefficients = np.array([1e-6, a3])
    _, ideal, _ = spectrum.coherent_sine(1024, 409, amplitude / 2, 2.5e6)
    record = gain.static_output(ideal, 2.0, beta, coefficients, limit=1.5)
    expected = 20 * math.log10(4 * beta / (a3 * amplitude ** 2))
    assert spectrum.sfdr_db(record, 409) == pytest.approx(expected, abs=0.3)


def test_transfer_that_does_not_rise_or_is_not_finite_fails():
    vid, vod = cubic_transfer()
    with pytest.raises(ModelError):
        gain.fit_odd_polynomial(vid[::-1] * np.sign(vod), vod, span=0.9)
    broken = vid.copy()
    broken[50] = np.nan
    with pytest.raises(ModelError):
        gain.fit_odd_polynomial(broken, vod, span=0.9)
    with pytest.raises(ModelError):
        gain.fit_odd_polynomial(vid[vod > 0.1], vod[vod > 0.1], span=0.5)


def test_averaged_passes_cancel_the_lag_of_a_slow_ramp():
    # a ramp down then up, the output lagging by the same 2% of the slope each way
    time = np.linspace(0, 1, 2001)
    sweep = np.where(time < 0.5, 1 - 4 * time, -1 + 4 * (time - 0.5))
    lag = 0.02 * np.gradient(sweep, time)
    value = sweep ** 3 + lag
    grid = np.linspace(-0.9, 0.9, 19)
    assert gain.average_passes(sweep, value, grid) == pytest.approx(grid ** 3, abs=1e-4)
    with pytest.raises(ModelError):
        gain.average_passes(sweep[time < 0.5], value[time < 0.5], grid)
    with pytest.raises(ModelError):
        gain.average_passes(sweep, np.where(time > 0.7, np.nan, value), grid)


def test_fit_beyond_the_swept_output_fails():
    vid, vod = cubic_transfer()
    with pytest.raises(ModelError):
        gain.fit_odd_polynomial(vid, vod, span=1.5)


# spectrum

def test_alternating_gain_tone_is_half_the_difference():
    # 0.1% between the two feedback capacitors: a tone at fs/2 - fin 66 dB down
    _, ideal, _ = spectrum.coherent_sine(1024, 409, 0.4, 2.5e6)
    record = spectrum.alternate(ideal * 1.0005, ideal * 0.9995)
    assert spectrum.sfdr_db(record, 409) == pytest.approx(20 * math.log10(2 / 0.001), abs=0.05)
    power = np.abs(np.fft.rfft(record)) ** 2
    assert np.argmax(np.delete(power, 409)) == 512 - 409


def test_sfdr_takes_the_larger_spur_either_order():
    time = np.arange(1024)
    carrier = np.sin(2 * np.pi * 409 * time / 1024)
    small = 1e-4 * np.sin(2 * np.pi * 100 * time / 1024)
    large = 1e-3 * np.sin(2 * np.pi * 200 * time / 1024)
    assert spectrum.sfdr_db(carrier + small + large, 409) == pytest.approx(60, abs=0.01)
    swapped = carrier + 1e-3 * np.sin(2 * np.pi * 100 * time / 1024) + \
        1e-4 * np.sin(2 * np.pi * 200 * time / 1024)
    assert spectrum.sfdr_db(swapped, 409) == pytest.approx(60, abs=0.01)


def test_incoherent_or_broken_records_fail():
    with pytest.raises(ModelError):
        spectrum.coherent_sine(1024, 410, 1.0, 2.5e6)
    with pytest.raises(ModelError):
        spectrum.sfdr_db(np.full(1024, np.nan), 409)
    with pytest.raises(ModelError):
        spectrum.alternate(np.zeros(8), np.zeros(9))


def test_tracking_lags_by_r_c():
    assert spectrum.tracked(1.0, 1e6, 100.0, 1e-12) == pytest.approx(1.0 - 1e-4)


# settling

def linear_current(gm=1e-3, limit=1.0):
    vid = np.linspace(-1.0, 1.0, 2001)
    return settling.OutputCurrent(vid, np.clip(gm * vid, -limit, limit))


def test_single_pole_settling_time():
    # no slewing, far second pole: 0.025% of the step takes ln(4000) time constants
    omega0 = 2 * math.pi * 50e6
    time, value = settling.step_response(linear_current(), 0.25, 2.0, np.array([1e-9]), omega0,
                                         omega0 * 1e4, 0.25, -0.5, 5e-9, 200e-9, points=40001)
    step = value[-1] - (-0.5)
    expected = 5e-9 + math.log(1 / 0.00025) / omega0
    assert settling.settling_time(time, value, step) == pytest.approx(expected, rel=0.01)


def test_slewing_then_linear_settling():
    gm, limit, beta, omega0 = 1e-3, 20e-6, 0.25, 2 * math.pi * 50e6
    # linear once the error is below limit / (gm beta) = 80 mV, slewing at omega0 times that
    time, value = settling.step_response(linear_current(gm, limit), beta, 2.0, np.array([1e-9]),
                                         omega0, omega0 * 1e4, 0.25, -0.5, 0.0, 200e-9,
                                         points=40001)
    linear_error = limit / (gm * beta)
    step = value[-1] + 0.5
    slew_time = (step - linear_error) / (omega0 * linear_error)
    expected = slew_time + math.log(linear_error / (0.00025 * step)) / omega0
    assert settling.settling_time(time, value, step) == pytest.approx(expected, rel=0.02)


def test_critically_damped_settling_time():
    # second pole at four times omega0: (1 + wn t) exp(-wn t) with wn = 2 omega0
    omega0 = 2 * math.pi * 50e6
    time, value = settling.step_response(linear_current(), 0.25, 2.0, np.array([1e-9]), omega0,
                                         4 * omega0, 0.25, -0.5, 0.0, 200e-9, points=40001)
    step = value[-1] + 0.5
    expected = brentq(lambda t: (1 + 2 * omega0 * t) * math.exp(-2 * omega0 * t) - 0.00025,
                      1e-10, 1e-7)
    assert settling.settling_time(time, value, step) == pytest.approx(expected, rel=0.01)


def test_underdamped_second_pole_slows_the_tail():
    omega0 = 2 * math.pi * 50e6
    arguments = (linear_current(), 0.25, 2.0, np.array([1e-9]), omega0)
    time, fast = settling.step_response(*arguments, omega0 * 1e4, 0.25, -0.5, 0.0, 200e-9)
    _, slow = settling.step_response(*arguments, omega0, 0.25, -0.5, 0.0, 200e-9)
    assert settling.settling_time(time, slow, 1.0) > 1.5 * settling.settling_time(time, fast, 1.0)


def test_two_pole_fit_recovers_its_poles():
    frequency = np.logspace(3, 10, 281)
    loop_gain = settling.two_pole(frequency, 800.0, 70e3, 300e6)
    fit = settling.fit_two_pole(frequency, loop_gain)
    assert fit["fa"] == pytest.approx(70e3, rel=0.01)
    assert fit["f2"] == pytest.approx(300e6, rel=0.01)
    assert settling.unity_gain(800.0, 70e3, 300e6) == pytest.approx(fit["ugf"], rel=0.01)


def test_loop_gain_that_starts_out_of_phase_fails():
    frequency = np.logspace(3, 10, 281)
    with pytest.raises(ModelError):
        settling.fit_two_pole(frequency, -settling.two_pole(frequency, 800.0, 70e3, 300e6))


def test_doublet_fit_recovers_its_pole_and_zero():
    frequency = np.logspace(3, 10, 281)
    for pole, zero in ((4.4e6, 4e6), (4e6, 5e6)):
        loop_gain = settling.with_doublet(frequency, 800.0, 70e3, 300e6, pole, zero)
        fit = settling.fit_loop(frequency, loop_gain)
        assert fit["doublet"] == pytest.approx((pole, zero), rel=0.03)
        assert fit["fa"] == pytest.approx(70e3, rel=0.03)
        assert fit["f2"] == pytest.approx(300e6, rel=0.03)
        assert fit["wide_misfit"] > settling.DOUBLET_MISFIT
        assert settling.loop_unity_gain(fit) == pytest.approx(fit["ugf"], rel=0.005)
        assert settling.crossover_gain_bandwidth(fit) == pytest.approx(800 * 70e3 * pole / zero,
                                                                       rel=0.03)


def test_loop_gain_without_a_doublet_keeps_the_two_pole_fit():
    frequency = np.logspace(3, 10, 281)
    loop_gain = settling.two_pole(frequency, 800.0, 70e3, 300e6)
    fit = settling.fit_loop(frequency, loop_gain)
    plain = settling.fit_two_pole(frequency, loop_gain)
    assert fit["doublet"] is None
    assert fit["wide_misfit"] < settling.DOUBLET_MISFIT
    assert (fit["t0"], fit["fa"], fit["f2"]) == (plain["t0"], plain["fa"], plain["f2"])
    assert settling.loop_unity_gain(fit) == settling.unity_gain(plain["t0"], plain["fa"],
                                                                plain["f2"])


def test_lead_above_the_crossover_is_no_doublet():
    # a zero and pole above the crossover, as the converter's switch and array leave at the slow
    # corners, miss two poles by more than the threshold, but no doublet below the crossover fits
    frequency = np.logspace(3, 10, 281)
    s = 1j * frequency
    loop_gain = settling.two_pole(frequency, 800.0, 70e3, 1e9) * (1 + s / 150e6) / (1 + s / 450e6)
    fit = settling.fit_loop(frequency, loop_gain)
    assert fit["wide_misfit"] > settling.DOUBLET_MISFIT
    assert fit["doublet"] is None


def test_garbled_loop_gain_fails():
    frequency = np.logspace(3, 10, 281)
    loop_gain = settling.with_doublet(frequency, 800.0, 70e3, 300e6, 4.4e6, 4e6)
    broken = loop_gain.copy()
    broken[100] = np.nan
    for arguments in ((frequency, broken), (frequency[:-1], loop_gain),
                      (frequency[::-1], loop_gain), (frequency[:10], loop_gain[:10])):
        with pytest.raises(ModelError):
            settling.fit_loop(*arguments)
        with pytest.raises(ModelError):
            settling.fit_two_pole(*arguments)


def test_doublet_step_has_its_slow_tail():
    # linear loop gain (w0/s)(s + wz)/(s + wp)/(1 + s/w2), closed around a gain of two
    omega0, omega2 = 2 * math.pi * 50e6, 2 * math.pi * 300e6
    pole, zero = 2 * math.pi * 4.4e6, 2 * math.pi * 4e6
    vin, ratio = 0.25, 2.0
    time, value = settling.step_response(linear_current(), 0.25, ratio, np.array([1e-9]), omega0,
                                         omega2, vin, 0.0, 0.0, 400e-9, points=40001,
                                         doublet=(pole, zero))
    numerator = ratio * vin * omega0 * np.array([1.0, zero])
    denominator = np.polyadd(np.polymul([1 / omega2, 1.0, 0.0], [1.0, pole]),
                             omega0 * np.array([1.0, zero]))
    _, expected = signal.step((numerator, denominator), T=time)
    assert np.max(np.abs(value - expected)) < 1e-6

    # the slow pole lies near the zero, and its term is about 0.9% of the output, below it
    residues, poles, _ = signal.residue(numerator, denominator)
    slow = np.argmin(np.abs(poles))
    assert -poles[slow].real == pytest.approx(zero, rel=0.02)
    amplitude = (residues[slow] / poles[slow]).real
    assert amplitude == pytest.approx(-0.0092 * ratio * vin, rel=0.01)
    for at in (100e-9, 150e-9, 200e-9):
        index = np.searchsorted(time, at)
        tail = value[index] - expected[-1]
        assert tail == pytest.approx(amplitude * math.exp(poles[slow].real * time[index]), rel=0.01)

    # without the doublet the same loop settles in a fifth of the time
    _, plain = settling.step_response(linear_current(), 0.25, ratio, np.array([1e-9]), omega0,
                                      omega2, vin, 0.0, 0.0, 400e-9, points=40001)
    slow_settle = settling.settling_time(time, value, 1.0)
    assert slow_settle == pytest.approx(settling.settling_time(time, expected, 1.0), rel=0.01)
    assert slow_settle > 5 * settling.settling_time(time, plain, 1.0)


def test_doublet_of_no_size_fails():
    with pytest.raises(ModelError):
        settling.step_response(linear_current(), 0.25, 2.0, np.array([1e-9]), 1e8, 1e9, 0.25, 0.0,
                               0.0, 200e-9, doublet=(0.0, 1e7))


def test_output_current_of_a_tanh_pair():
    vid = np.linspace(-0.5, 0.5, 501)
    current = settling.OutputCurrent(vid, 160e-6 * np.tanh(vid * 1.2e-3 / 160e-6))
    assert current.gm == pytest.approx(1.2e-3, rel=0.01)
    assert current.slewing == pytest.approx(160e-6 * math.tanh(0.5 * 1.2e-3 / 160e-6), rel=1e-6)
    assert current(-0.01) == pytest.approx(-current(0.01))


def test_output_current_that_falls_fails():
    vid = np.linspace(-0.5, 0.5, 501)
    with pytest.raises(ModelError):
        settling.OutputCurrent(vid, -1e-3 * vid)


def test_amplify_phase_starts_at_the_later_edge_either_order():
    assert bench.amplify_start({"p2": 6.4e-9, "xr": 3.1e-9}) == 6.4e-9
    assert bench.amplify_start({"p2": 3.1e-9, "xr": 6.4e-9}) == 6.4e-9


def test_clock_delay_from_the_last_falling_edge():
    time = np.linspace(0, 800e-9, 80001)
    clk = np.where((time % 400e-9) < 200e-9, 1.8, 0.0)
    p2 = np.where(((time - 6e-9) % 400e-9) >= 200e-9, 1.8, 0.0)
    xr = np.where(((time - 3e-9) % 400e-9) < 200e-9, 1.8, 0.0)
    delays = bench.clock_delay({"time": time, "v(clk)": clk, "v(p2)": p2, "v(xr)": xr}, 1.8)
    assert delays["p2"] == pytest.approx(6e-9, abs=2e-11)
    assert delays["xr"] == pytest.approx(3e-9, abs=2e-11)


# offset

def test_pair_deviations_separate_threshold_and_current_factor():
    slope = np.linspace(0.04, 0.3, 21)
    gate_b = 0.6 + slope
    gate_a = gate_b + 2e-3 - 0.01 * slope
    vt, beta = offset.pair_deviations(None, gate_a, gate_b, slope)
    assert vt == pytest.approx(2e-3)
    assert beta == pytest.approx(0.01)


def test_nominal_slope_of_an_exponential_device():
    current = np.logspace(-7, -5, 21)
    gates = np.array([0.035 * np.log(current / 1e-9)] * 4)
    assert offset.nominal_slope(current, gates) == pytest.approx(np.full(21, 0.035))


def test_offset_expression_terms():
    total, parts = offset.offset_sigma(2e-3, 160e-6, 1e-3, 0.0, 1e-3, 350e-6, 0.4e-3, 0.0,
                                       1e-3, 190e-6, 0.0, 0.01)
    assert parts["pair"] == pytest.approx(1e-3)
    assert parts["sinks"] == pytest.approx(0.2e-3)
    assert parts["loads"] == pytest.approx(190e-6 / 2e-3 * 0.01)
    assert total == pytest.approx(math.sqrt(1e-6 + 0.04e-6 + (0.95e-3) ** 2))


def test_pelgrom_coefficient_and_pair_sigma():
    deviations = np.array([1e-3, -1e-3] * 20)
    coefficient = offset.pelgrom(deviations, 4.0, 1.0)
    assert coefficient == pytest.approx(np.std(deviations, ddof=1) * 2)
    assert offset.pair_sigma(coefficient, 4.0, 1.0, 4) == pytest.approx(coefficient / 4)
    with pytest.raises(ModelError):
        offset.pelgrom(deviations[:5], 4.0, 1.0)


# noise

def test_sampled_noise_of_both_capacitors():
    kt = noise.BOLTZMANN * 300.15
    assert noise.sampled_noise(27.0, 1e-12, 0.5e-12) == pytest.approx(3 * kt / 1e-12)


def test_white_amplifier_noise_over_one_pole():
    frequency = np.logspace(3, 12, 9001)
    density = np.full(frequency.size, 8e-9)
    power = noise.amplifier_noise(frequency, density, 0.25, 50e6, 2.0)
    assert power == pytest.approx((8e-9 / 0.25) ** 2 * math.pi / 2 * 50e6 / 4, rel=0.01)
    with pytest.raises(ModelError):
        noise.amplifier_noise(frequency[:100], density[:100], 0.25, 50e6, 2.0)


# inputs

def test_printed_values_and_their_failures():
    text = (CASES / "model_ngspice_clean.log").read_text()
    values = ngspice.printed(text, ["c_cs_p", "vocm_error_mv"])
    assert values["c_cs_p"] == pytest.approx(9.9982e-13)
    with pytest.raises(ModelError):
        ngspice.printed(text, ["c_cs_n"])
    for case in ("model_print_nan.log", "model_print_garbled.log"):
        with pytest.raises(ModelError):
            ngspice.printed((CASES / case).read_text(), ["c_cs_p", "vocm_error_mv"])
    with pytest.raises(ModelError):
        ngspice.printed("x = 1\nx = 2\n", ["x"])


def test_simulator_log_with_an_error_fails():
    with pytest.raises(ModelError):
        ngspice.check_log(CASES / "model_ngspice_error.log")
    ngspice.check_log(CASES / "model_ngspice_clean.log")
    with pytest.raises(ModelError):
        ngspice.check_log(CASES / "model_ngspice_clean.log", status=1)


def test_missing_or_garbled_tables_fail():
    with pytest.raises(ModelError):
        ngspice.table(CASES / "model_no_such_table.txt", ["vod"])
    with pytest.raises(ModelError):
        ngspice.table(CASES / "model_transfer_garbled.txt", ["v(vid)", "vod"])


def test_mismatch_header_turns_mismatch_on_with_its_own_seed():
    text = decks.mismatch_header((CASES / "model_header.spice").read_text(), 20)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=20" in text
    assert "MC_MM_SWITCH=0" not in text and "seed=1\n" not in text
    with pytest.raises(ModelError):
        decks.mismatch_header((CASES / "model_header_no_switch.spice").read_text(), 20)


def test_ota_devices_of_the_schematic_and_a_mixed_group():
    groups = bench.ota_devices()
    assert groups["pair"]["fingers"] == 8
    assert groups["sinks"]["fingers"] == 35
    assert groups["loads"]["fingers"] == 18
    with pytest.raises(ModelError):
        bench.ota_devices((CASES / "model_ota_mixed.spice").read_text())


def test_feedback_unit_and_a_netlist_without_it():
    text = (bench.ROOT / "ip" / "kaofold_switches.spice").read_text()
    assert bench.feedback_unit(text) == (15.66, 15.66)
    with pytest.raises(ModelError):
        bench.feedback_unit((CASES / "model_switches_no_feedback.spice").read_text())


def test_ota_deck_integrates_with_gear():
    deck = decks.ota(Path("/run/header.spice"), Path("/run/cells.spice"))
    options = [line for line in deck.splitlines() if line.startswith(".options")]
    assert len(options) == 1 and "method=gear" in options[0]


def test_stage_deck_takes_the_cells_from_the_netlist():
    deck = decks.stage(Path("/run/header.spice"), Path("/run/cells.spice"))
    assert deck.splitlines()[0].startswith("kaofold")
    assert ".include /run/header.spice" in deck and ".include /run/cells.spice" in deck
    assert "../ip/" not in deck
    assert deck.count(".subckt kaofold_stage") == 1


def test_corner_needs_signoff_environment(tmp_path):
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(CASES / "model_header.spice"),
                   "SIGNOFF_NETLIST": str(CASES / "model_switches_no_feedback.spice")}
    assert Corner(environment).vdd == 1.8
    with pytest.raises(ModelError):
        Corner({**environment, "SIGNOFF_HEADER": ""})
    with pytest.raises(ModelError):
        Corner({**environment, "SIGNOFF_TEMP": "warm"})
    with pytest.raises(ModelError):
        Corner({**environment, "SIGNOFF_NETLIST": str(tmp_path / "missing.spice")})


def test_static_gain_error_of_a_linear_transfer_either_order():
    coefficients = np.array([1e-3])
    nominal = {"a": [(2.0, 0.25), (2.0, 0.25)], "b": [(2.02, 0.25), (2.02, 0.25)]}
    swapped = {"a": nominal["b"], "b": nominal["a"]}
    expected = abs(1.01 * 250 / 251 - 1)
    for step in (bench.HALF_SCALE_STEP, bench.FULL_SCALE_STEP):
        assert bench.static_gain_error(coefficients, nominal, step) == pytest.approx(expected, rel=1e-6)
        assert bench.static_gain_error(coefficients, swapped, step) == pytest.approx(expected, rel=1e-6)


def test_static_gain_error_grows_with_the_step_under_compression():
    # the slope doubles at 0.8 V of output, so the full-scale step loses more than the half-scale one
    coefficients = np.array([1e-3, 1e-3 / (3 * 0.64)])
    halves = {"a": [(2.0, 0.25), (2.0, 0.25)], "b": [(2.0, 0.25), (2.0, 0.25)]}
    half = bench.static_gain_error(coefficients, halves, bench.HALF_SCALE_STEP)
    full = bench.static_gain_error(coefficients, halves, bench.FULL_SCALE_STEP)
    linear = 1 / 251
    assert linear < half < full
    # at the ends of a 1.6 V step the loop gain is half, so the error there is about twice
    assert 1.3 * linear < full < 2 * linear


# incremental gain

def test_incremental_gain_of_a_gain_that_halves_at_full_scale():
    coefficients = np.array([1e-3, 1e-3 / (3 * 0.64)])
    assert gain.incremental_gain(coefficients, 0.0) == pytest.approx(1000)
    assert gain.incremental_gain(coefficients, 0.8) == pytest.approx(500)
    assert gain.incremental_gain(coefficients, -0.8) == pytest.approx(500)


def test_incremental_gain_of_a_transfer_that_folds_back_fails():
    coefficients = np.array([1e-3, -1e-3])
    with pytest.raises(ModelError):
        gain.incremental_gain(coefficients, 0.8)


def test_lowest_gain_at_the_end_of_the_range():
    # dvid/dvod = 1e-3 (1 + (vod/0.8)^2), so the gain falls from 1000 to 500 at 0.8 V
    coefficients = np.array([1e-3, 1e-3 / (3 * 0.64)])
    lowest, output = gain.lowest_incremental_gain(coefficients, 0.85, 0.8)
    assert lowest == pytest.approx(500, rel=1e-9)
    assert output == pytest.approx(0.8)
    figures = bench.lowest_gain_figures(coefficients, bench.OUTPUT_GRID)
    assert figures["gain_min_db"] == pytest.approx(20 * math.log10(500), abs=1e-6)
    assert figures["gain_min_vod_v"] == pytest.approx(0.8)


def test_lowest_gain_inside_the_range():
    # dvid/dvod = 1e-3 + 4e-3 u (0.5 - u) with u = vod^2: largest at 0.5 V, where the gain is 800,
    # and 1557 at 0.8 V
    coefficients = np.array([1e-3, 2e-3 / 3, -4e-3 / 5])
    lowest, output = gain.lowest_incremental_gain(coefficients, 0.85, 0.8)
    assert lowest == pytest.approx(800, rel=1e-9)
    assert output == pytest.approx(0.5, rel=1e-6)


def test_lowest_gain_either_order_of_turn_and_end():
    # dvid/dvod = 1e-3 + 0.1 (u^3 - 0.675 u^2 + 0.0972 u), a local maximum at 0.3 V and a minimum
    # at 0.6 V: the end at 0.8 V is lower in gain than the turn, the end at 0.5 V higher
    coefficients = np.array([1e-3, 0.1 * 0.0972 / 3, -0.1 * 0.675 / 5, 0.1 / 7])
    at_end = 1 / (1e-3 + 0.1 * (0.64 ** 3 - 0.675 * 0.64 ** 2 + 0.0972 * 0.64))
    at_turn = 1 / (1e-3 + 0.1 * (0.09 ** 3 - 0.675 * 0.09 ** 2 + 0.0972 * 0.09))
    assert at_end < at_turn
    lowest, output = gain.lowest_incremental_gain(coefficients, 0.85, 0.8)
    assert (lowest, output) == pytest.approx((at_end, 0.8), rel=1e-9)
    lowest, output = gain.lowest_incremental_gain(coefficients, 0.85, 0.5)
    assert (lowest, output) == pytest.approx((at_turn, 0.3), rel=1e-6)


def test_lowest_gain_of_a_fitted_cubic():
    vid, vod = cubic_transfer()
    coefficients, _ = gain.fit_odd_polynomial(vid, vod, span=bench.FIT_SPAN, order=5)
    figures = bench.lowest_gain_figures(coefficients, vod)
    assert figures["gain_min_db"] == pytest.approx(20 * math.log10(1 / 2.92e-3), abs=1e-4)
    assert figures["gain_min_vod_v"] == pytest.approx(0.8)


def test_lowest_gain_of_a_transfer_that_folds_back_fails():
    with pytest.raises(ModelError):
        gain.lowest_incremental_gain(np.array([1e-3, -1e-3]), 0.85, 0.8)
    # rising at both ends, folding back about 0.6 V
    coefficients = np.array([1e-3, 0.2 * 0.0972 / 3, -0.2 * 0.675 / 5, 0.2 / 7])
    assert np.all(gain.incremental_gain(coefficients, [0.0, 0.8]) > 0)
    with pytest.raises(ModelError):
        gain.lowest_incremental_gain(coefficients, 0.85, 0.8)


def test_lowest_gain_of_a_short_or_garbled_transfer_fails():
    coefficients = np.array([1e-3, 1e-3 / (3 * 0.64)])
    with pytest.raises(ModelError):
        gain.lowest_incremental_gain(coefficients, 0.75, 0.8)
    with pytest.raises(ModelError):
        bench.lowest_gain_figures(coefficients, np.linspace(-0.75, 0.75, 151))
    with pytest.raises(ModelError):
        bench.lowest_gain_figures(coefficients, np.linspace(-0.85, 0.79, 165))
    with pytest.raises(ModelError):
        bench.lowest_gain_figures(coefficients, np.linspace(0.0, 0.85, 86))
    broken = bench.OUTPUT_GRID.copy()
    broken[10] = np.nan
    with pytest.raises(ModelError):
        bench.lowest_gain_figures(coefficients, broken)


def test_model_step_starts_from_the_shorted_output():
    # single pole: from zero, 0.025% of the 1 V change between results takes ln(2000) time constants
    omega0 = 2 * math.pi * 50e6
    ota = {"current": linear_current()}
    halves = {"a": [(2.0, 0.25), (2.0, 0.25)], "b": [(2.0, 0.25), (2.0, 0.25)]}
    loop = {"t0": 1e4, "fa": 50e6 / 1e4, "f2": 50e6 * 1e4, "doublet": None}
    time, value, step = bench.model_step(ota, np.array([1e-9]), loop, halves, 5e-9, 0.25)
    assert value[0] == pytest.approx(0.0, abs=1e-9)
    assert value[-1] == pytest.approx(0.5, rel=1e-3)
    assert step == pytest.approx(1.0, rel=1e-3)
    expected = 5e-9 + math.log(0.5 / 0.00025) / omega0
    assert settling.settling_time(time, value, step) == pytest.approx(expected, rel=0.02)


def test_model_step_carries_the_doublet_in_hertz_from_the_previous_result():
    # 50 MHz of gain-bandwidth above a doublet of 4.4 MHz and 4 MHz, whose slow state starts at
    # the previous result while the output starts from the short
    ota = {"current": linear_current()}
    coefficients = np.array([1e-9])
    halves = {"a": [(2.0, 0.25), (2.0, 0.25)], "b": [(2.0, 0.25), (2.0, 0.25)]}
    loop = {"t0": 1e4, "fa": 50e6 / 1e4 * 4e6 / 4.4e6, "f2": 300e6, "doublet": (4.4e6, 4e6)}
    time, value, step = bench.model_step(ota, coefficients, loop, halves, 5e-9, 0.25)

    # the same loop as a linear state model: output, OTA current, slow state
    gm, beta, ratio = 1e-3, 0.25, 2.0
    omega0, omega2 = 2 * math.pi * 50e6, 2 * math.pi * 300e6
    pole, zero = 2 * math.pi * 4.4e6, 2 * math.pi * 4e6
    load = 2 * gm * beta / omega0
    matrix = np.array([[-(pole - zero), 2 / load, pole - zero],
                       [-omega2 * gm * (beta + 1e-9), -omega2, 0.0],
                       [zero, 0.0, -zero]])
    drive = np.array([[0.0], [omega2 * gm * beta * ratio], [0.0]])
    previous = gain.static_output(-0.25, ratio, beta, coefficients, bench.FIT_SPAN)
    assert step == pytest.approx(2 * abs(previous), rel=1e-9)
    fine = np.linspace(0, 200e-9, 200001)
    _, response, _ = signal.lsim((matrix, drive, np.array([[1.0, 0.0, 0.0]]), np.zeros((1, 1))),
                                 np.full(fine.size, 0.25), fine, X0=[0.0, 0.0, previous])
    after = time >= 5e-9
    assert np.max(np.abs(value[after] - np.interp(time[after] - 5e-9, fine, response))) < 1e-6
    assert np.all(value[~after] == 0.0)

    # the previous result pulls the tail back, against a slow state that starts from the short
    _, rest = settling.step_response(ota["current"], beta, ratio, coefficients, omega0, omega2,
                                     0.25, 0.0, 5e-9, bench.AMPLIFY_END,
                                     doublet=(pole, zero))
    index = np.searchsorted(time, 100e-9)
    assert value[index] < rest[index] < value[-1]


def stage_sequence(folder, taus, half_gain, full_gain, vdd=1.8):
    """stage.txt of an ideal stage through the run-in and both groups, from a shorted output."""
    inputs = (-0.25, 0.25, -0.25, 0.25, 0.25, -0.25, -0.25, 0.4, 0.4, -0.4, -0.4)
    time = np.arange(0, len(inputs) * 400e-9 + 20e-9, 0.05e-9)
    period = np.minimum(np.floor(time / 400e-9).astype(int), len(inputs) - 1)
    phase = np.mod(time, 400e-9)
    into = np.array(inputs)[period]
    out = np.zeros_like(time)
    for index, value in enumerate(inputs):
        target = (half_gain if index < 7 else full_gain) * value
        start = index * 400e-9 + 200e-9
        inside = (time >= start) & (time < start + 200e-9)
        out[inside] = target * (1 - np.exp(-(time[inside] - start) / taus[index]))
        out[time >= start + 200e-9] = out[inside][-1]
    columns = {
        "time": time, "v(clk)": np.where(phase < 200e-9, vdd, 0.0), "v(vdd)": np.full_like(time, vdd),
        "i(vdd)": np.full_like(time, -500e-6), "v(inp)": vdd / 2 + into / 2,
        "v(inn)": vdd / 2 - into / 2, "v(outp)": vdd / 2 + out / 2, "v(outn)": vdd / 2 - out / 2,
        "v(xdut.p1)": np.where((phase >= 2e-9) & (phase < 199e-9), vdd, 0.0),
        "v(xdut.p2)": np.where((phase >= 203e-9) & (phase < 398e-9), vdd, 0.0),
        "v(xdut.p1e)": np.where((phase >= 4e-9) & (phase < 197e-9), vdd, 0.0),
    }
    np.savetxt(folder / "stage.txt", np.column_stack(list(columns.values())),
               header=" ".join(columns), comments="")


@pytest.mark.parametrize("slower", [3, 5])
def test_stage_comparison_takes_the_half_scale_group(tmp_path, slower):
    taus = [10e-9] * 11
    taus[slower] = 12e-9
    taus[9] = 20e-9
    stage_sequence(tmp_path, taus, 2 * (1 - 0.002), 2 * (1 - 0.009))
    omega0 = 2 * math.pi * 50e6
    ota = {"current": linear_current()}
    halves = {"a": [(2.0, 0.25), (2.0, 0.25)], "b": [(2.0, 0.25), (2.0, 0.25)]}
    loop = {"t0": 1e4, "fa": 50e6 / 1e4, "f2": 50e6 * 1e4, "doublet": None}
    corner = type("Corner", (), {"folder": tmp_path})()
    figures = bench.stage_comparison(corner, ota, np.array([1e-9]), loop, halves, 5e-9)

    # transistors from zero to 0.5 V within 0.025% of the 1 V change, the model as a single pole
    transistors = 12e-9 * math.log(0.5 / 0.00025)
    model = 5e-9 + math.log(0.5 / 0.00025) / omega0
    assert figures["t_settle_transistors_ns"] == pytest.approx(transistors * 1e9, abs=0.1)
    assert figures["t_settle_model_ns"] == pytest.approx(model * 1e9, rel=0.02)
    assert figures["settle_error_pct"] == pytest.approx(abs(model - transistors) / transistors * 100,
                                                        rel=0.02)
    assert figures["gain_error_transistors_halfscale_pct"] == pytest.approx(0.2, abs=1e-5)
    assert figures["gain_error_transistors_fullscale_pct"] == pytest.approx(0.9, abs=1e-5)
    assert figures["clk_to_p2_transistors_ns"] == pytest.approx(3, abs=0.06)
    step = ngspice.table(tmp_path / "model_step.txt", ["vod_model", "vod_transistors"])
    assert step["vod_transistors"][-1] == pytest.approx(-0.5 * (1 - 0.002), abs=1e-6)


def test_stage_comparison_without_both_groups_fails(tmp_path):
    stage_sequence(tmp_path, [10e-9] * 11, 2.0, 2.0)
    table = (tmp_path / "stage.txt").read_text().splitlines()
    (tmp_path / "stage.txt").write_text("\n".join(table[:len(table) // 2]) + "\n")
    corner = type("Corner", (), {"folder": tmp_path})()
    with pytest.raises(ModelError, match="stage: "):
        bench.stage_comparison(corner, {"current": linear_current()}, np.array([1e-9]),
                               {"t0": 1e4, "fa": 5e3, "f2": 5e11, "doublet": None},
                               {"a": [(2.0, 0.25)] * 2, "b": [(2.0, 0.25)] * 2}, 5e-9)


# the loop gain's low-frequency plateau

def test_low_frequency_gain_above_a_leakage_lead():
    frequency = np.logspace(2, 9, 281)
    s = 1j * frequency
    plateau = settling.two_pole(frequency, 8000.0, 3e3, 200e6)
    led = plateau * (s / 30.0) / (1 + s / 30.0)
    assert settling.low_frequency_gain(frequency, led) == pytest.approx(8000.0, rel=0.02)
    assert settling.low_frequency_gain(frequency, plateau) == pytest.approx(8000.0, rel=0.02)


def test_low_frequency_gain_without_a_plateau_fails():
    frequency = np.logspace(2, 9, 281)
    s = 1j * frequency
    led = settling.two_pole(frequency, 8000.0, 300.0, 200e6) * (s / 300.0) / (1 + s / 300.0)
    with pytest.raises(ModelError, match="not in phase"):
        settling.low_frequency_gain(frequency, led)
    with pytest.raises(ModelError, match="not in phase"):
        settling.low_frequency_gain(frequency, -settling.two_pole(frequency, 8000.0, 3e3, 2e8))
