import math
from pathlib import Path

import numpy as np
import pytest

from sizing import __main__ as command
from sizing import core, ekv, fit, params, procedure, spice
from sizing.devices import ConstantEarly, DeviceModel, EarlyTable
from sizing.errors import SizingError

CASES = Path(__file__).parent / "cases"
UT = 0.026


@pytest.fixture(scope="module")
def example():
    return core.size_from_file(CASES / "procedural_example.toml")[0]


# worked example, procedural sizing sections 1.1 to 1.4

def test_example_bias_and_pair(example):
    figures, pair = example.figures, example.devices["M1/M2"]
    assert figures["i0"] == pytest.approx(10e-6, rel=0.01)
    assert figures["i1"] == pytest.approx(6e-6, rel=0.01)
    assert figures["gm1"] == pytest.approx(37.7e-6, rel=0.005)
    assert pair.inversion == pytest.approx(11.47, rel=0.01)
    assert pair.w_over_l == pytest.approx(4.77, rel=0.01)


def test_example_output_resistance_and_lengths(example):
    figures, devices = example.figures, example.devices
    assert figures["rout_target"] == pytest.approx(84e6, rel=0.01)
    assert figures["r_out"] == pytest.approx(84e6, rel=0.01)
    assert figures["up_length_product"] == pytest.approx(0.215, rel=0.02)
    assert devices["M7/M8"].length == pytest.approx(0.464, rel=0.02)
    assert devices["M9/M10"].length == pytest.approx(0.464, rel=0.02)
    # the source rounds to 5.52 um2, 1.66 um and 3.3 um
    assert figures["down_length_product"] == pytest.approx(5.52, rel=0.03)
    assert devices["M5/M6"].length == pytest.approx(1.66, rel=0.02)
    assert devices["M3/M4"].length == pytest.approx(3.3, rel=0.02)


def test_example_folded_ratios(example):
    devices = example.devices
    assert devices["M5/M6"].w_over_l == pytest.approx(15, rel=0.03)
    assert devices["M7/M8"].w_over_l == pytest.approx(64.1, rel=0.03)
    assert devices["M3/M4"].w_over_l == pytest.approx(2.8, rel=0.04)
    assert devices["MB1"].width == pytest.approx(49.5, rel=0.04)


# rejected parameter files

@pytest.mark.parametrize("case, message", [
    ("missing_key", r"\[amplifier\]: missing key gain_db"),
    ("not_a_number", r"\[process.pmos\]: kp_ua_per_v2 must be a number"),
    ("negative_value", r"\[process.nmos\]: ua_v_per_um must be positive"),
    ("zero_value", r"\[amplifier\]: slew_load_pf must be positive"),
    ("unknown_key", r"\[amplifier\]: unknown key fold_ration"),
    ("gm_id_too_high", r"M1/M2: gm/ID of .* at or above 1/\(n UT\)"),
    ("slope_below_one", r"\[process.pmos\]: n must lie between 1 and 3, not 0.8"),
    ("absurd_gain", r"\[amplifier\]: gain_db must lie between 20 and 120, not 400"),
])
def test_bad_parameters_fail(case, message):
    with pytest.raises(SizingError, match=message):
        core.size_from_file(CASES / f"{case}.toml")


@pytest.mark.parametrize("case", ["slope_below_one", "absurd_gain"])
def test_command_reports_out_of_range_in_one_line(case, capsys):
    assert command.main([str(CASES / f"{case}.toml")]) == 2
    error = capsys.readouterr().err
    assert error.startswith("sizing: error: ") and error.count("\n") == 1


def test_command_reports_bad_file(capsys):
    assert command.main([str(CASES / "missing_key.toml")]) == 2
    assert "missing key gain_db" in capsys.readouterr().err


def test_gm_over_id_at_limit_fails():
    n = 1.3
    with pytest.raises(SizingError):
        ekv.inversion_factor(1.0 / (n * UT), n, UT)
    assert ekv.inversion_factor(0.999 / (n * UT), n, UT) > 0


def test_bandwidth_cases_in_both_orders():
    data = params.load(CASES / "procedural_example.toml")
    slow = {"unity_gain_mhz": 60.0, "load_pf": 0.1, "feedback_factor": 1.0, "gm_factor": 0.5}
    fast = dict(slow, gm_factor=1.0)
    models = core.process_models(data["process"])
    for cases in ([slow, fast], [fast, slow]):
        data["amplifier"]["bandwidth"] = cases
        data["amplifier"]["slew_rate_v_per_us"] = 200.0
        result = procedure.size(data, models, UT)
        assert result.figures["gm1"] == pytest.approx(2 * 37.7e-6, rel=0.005)


@pytest.mark.parametrize("tight, loose, budget", [("loads_mv", "sinks_mv", 3.0),
                                                  ("sinks_mv", "loads_mv", 1.0)])
def test_offset_budget_enlarges_only_the_group_that_needs_it(tight, loose, budget):
    data = params.load(CASES / "procedural_example.toml")
    models = core.process_models(data["process"])
    plain = procedure.size(data, models, UT)
    data["offset"] = {"pair_mv": 1e3, "sinks_mv": 1e3, "loads_mv": 1e3, "avt_nmos_mv_um": 3.36,
                      "avt_pmos_mv_um": 5.86, "abeta_pct_um": 1.0}
    data["offset"][tight] = budget
    result = procedure.size(data, models, UT)
    names = {"loads_mv": ("M9/M10", "loads"), "sinks_mv": ("M3/M4", "sinks")}
    grown, grown_part = names[tight]
    kept, _ = names[loose]
    assert result.devices[grown].set_by == "offset"
    assert result.devices[grown].length > plain.devices[grown].length
    assert result.figures["offset_parts"][grown_part] == pytest.approx(budget, rel=1e-6)
    assert result.devices[kept].length == pytest.approx(plain.devices[kept].length)
    # the cascode above the enlarged device is shortened to hold that side's resistance
    assert result.figures["r_up"] == pytest.approx(plain.figures["r_up"], rel=1e-6)
    assert result.figures["r_down"] == pytest.approx(plain.figures["r_down"], rel=1e-6)


def test_fold_ratio_of_one_fails():
    data = params.load(CASES / "procedural_example.toml")
    data["amplifier"]["fold_ratio"] = 1.0
    with pytest.raises(SizingError, match="fold_ratio must exceed 1"):
        params.check(data)


# fit on synthetic EKV devices

def synthetic_current(vgs, n, kp, w_over_l, vt0=0.45):
    """Charge-based EKV: IF = q^2 + q, (VG - VT0)/(n UT) = 2q + ln q."""
    charge = np.logspace(-6, 3, 20000)
    overdrive = vt0 + n * UT * (2 * charge + np.log(charge))
    q = np.exp(np.interp(vgs, overdrive, np.log(charge)))
    return ekv.specific_current(kp, n, UT, w_over_l) * (q**2 + q)


@pytest.mark.parametrize("n, kp", [(1.25, 300e-6), (1.9, 80e-6)])
def test_gm_over_id_fit_recovers_parameters(n, kp):
    vgs = np.arange(0.0, 1.8, 0.002)
    current = synthetic_current(vgs, n, kp, 10.0)
    peak, ratio = fit.strong_branch(vgs, current, "synthetic")
    current, ratio = current[peak:], ratio[peak:]
    window = (ratio > 5) & (ratio < 0.9 / (n * UT))
    fitted_n, fitted_kp, error = ekv.fit_gm_over_id(current[window], ratio[window], UT, 10.0)
    assert fitted_n == pytest.approx(n, rel=0.01)
    assert fitted_kp == pytest.approx(kp, rel=0.02)
    assert error < 0.02


def test_fit_outside_the_ekv_form_fails():
    vgs = np.arange(0.0, 1.8, 0.002)
    current = synthetic_current(vgs, 0.8, 300e-6, 10.0)
    peak, ratio = fit.strong_branch(vgs, current, "synthetic")
    window = (ratio[peak:] > 5) & (ratio[peak:] < 40)
    with pytest.raises(SizingError, match="bound"):
        ekv.fit_gm_over_id(current[peak:][window], ratio[peak:][window], UT, 10.0)
    with pytest.raises(SizingError, match="too few points"):
        ekv.fit_gm_over_id(current[peak:peak + 3], ratio[peak:peak + 3], UT, 10.0)


def synthetic_config(polarity):
    return {"ut_mv": 26.0, "kit": "sky130A", "corner": "tt", "temperature_c": 27.0,
            "width_um": 10.0, "kp_length_um": 1.0, "lengths_um": [0.5, 1.0, 2.0],
            "inversions": [0.5, 1.0, 5.0], "drain_v": 0.4, "pair_drain_v": 0.8,
            "sweep_step_mv": 2.0, polarity: {"model": "synthetic", "gm_id_range": [5.0, 20.0]}}


@pytest.mark.parametrize("polarity, n, kp, early", [("nmos", 1.3, 300e-6, 6.0),
                                                    ("pmos", 1.6, 90e-6, 14.0)])
def test_sweep_analysis_recovers_parameters(polarity, n, kp, early):
    config = synthetic_config(polarity)
    vgs = np.arange(0.0, 1.8, 0.002)
    columns = {}
    for row, length in enumerate(config["lengths_um"]):
        base = synthetic_current(vgs, n, kp, config["width_um"] / length)
        for role, scale in (("", 1.0), ("p", 2.0)):
            for tag, sign in (("lo", -1), ("hi", 1)):
                drain = fit.DRAIN_STEP * sign
                columns[f"id{role}{row}{tag}"] = base * np.exp(drain / (scale * early * length))
    model = fit.analyse(config, polarity, vgs, columns, UT)
    assert model.n == pytest.approx(n, rel=0.01)
    assert model.kp == pytest.approx(kp, rel=0.02)
    for length in (0.5, 0.7, 2.0):
        assert model.ua(length, 1.0) == pytest.approx(early, rel=0.01)
    if polarity == "pmos":
        assert model.ua(1.0, 1.0, "pair") == pytest.approx(2 * early, rel=0.01)


def test_early_table_rejects_lengths_outside_fit():
    table = EarlyTable([0.5, 1.0], [1.0, 10.0], [[10.0, 8.0], [12.0, 9.0]])
    assert table(0.5, 1.0) == pytest.approx(10.0)
    assert table(1.0, 10.0) == pytest.approx(9.0)
    with pytest.raises(SizingError):
        table(2.0, 1.0)
    with pytest.raises(SizingError):
        table(1.0, 20.0)


def test_falling_current_fails():
    vgs = np.arange(0.0, 1.8, 0.002)
    current = synthetic_current(vgs, 1.3, 300e-6, 10.0)
    current[-50:] = current[-50]
    with pytest.raises(SizingError, match="does not rise"):
        fit.strong_branch(vgs, current, "test")


# ngspice output

@pytest.mark.parametrize("name, message", [("sweep_nan", "non-finite"),
                                           ("sweep_garbled", "unreadable number"),
                                           ("sweep_ragged", "ragged"),
                                           ("sweep_columns", "columns")])
def test_garbled_sweep_fails(name, message):
    with pytest.raises(SizingError, match=message):
        spice.read_table(CASES / f"{name}.dat", ["id0lo", "id0hi"])


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(SizingError, match="wrote no data"):
        spice.read_table(tmp_path / "none.dat", ["id0lo"])


def test_missing_printed_value_fails():
    names = ["@m.xm1.msky130_fd_pr__pfet_01v8[gm]", "@m.xm1.msky130_fd_pr__pfet_01v8[cgg]"]
    with pytest.raises(SizingError, match="printed no"):
        spice.read_print(CASES / "op_missing.log", names)


def test_wrong_kit_fails(tmp_path):
    config = params.load(Path(command.__file__).with_name("kaofold.toml"))["fit"]
    config["kit"] = "nokit"
    with pytest.raises(SizingError, match="ngspice failed|PDK_ROOT"):
        fit.fit_models(config, tmp_path / "fit")


def test_missing_kit_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    config = params.load(Path(command.__file__).with_name("kaofold.toml"))["fit"]
    with pytest.raises(SizingError, match="PDK_ROOT is not set"):
        fit.fit_models(config, tmp_path / "fit")


# the kit itself

def test_design_runs_on_the_kit(tmp_path, capsys):
    design = Path(command.__file__).with_name("kaofold.toml")
    assert command.main([str(design), "--scratch", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    for name in ("M1/M2", "M3/M4", "M5/M6", "M7/M8", "M9/M10", "MB1F", "MB1C"):
        assert f"\n{name} " in text
    gain = float(text.split("A0 = ")[1].split()[0])
    assert gain >= 72.0 - 0.05
