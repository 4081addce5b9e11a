import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import plots  # noqa: E402
from plots import PlotError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "plots")


# offset logs

def test_offsets_in_sample_order_with_sigma():
    values, folders = plots.read_offsets(os.path.join(CASES, "offset"), "tt")
    assert list(values) == [1.0, -2.0, 4.0]
    assert [os.path.basename(folder) for folder in folders] == ["tt_sample_1", "tt_sample_2",
                                                                "tt_sample_10"]
    assert np.std(values, ddof=1) == pytest.approx(3.0)


def test_garbled_offset_line_fails():
    with pytest.raises(PlotError, match=r"run.log:3: unreadable vos_mv"):
        plots.read_offsets(os.path.join(CASES, "offset_garbled"), "tt")


def test_log_without_offset_fails():
    with pytest.raises(PlotError, match="0 vos_mv lines"):
        plots.read_offsets(os.path.join(CASES, "offset_silent"), "tt")


def test_missing_offset_log_fails(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(PlotError, match="no such log"):
        plots.read_offsets(str(tmp_path), "tt")
    with pytest.raises(PlotError, match="no ss_sample"):
        plots.read_offsets(os.path.join(CASES, "offset"), "ss")


def test_twice_printed_offset_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vos_mv = 1.0\nvos_mv = 2.0\n")
    with pytest.raises(PlotError, match="2 vos_mv lines"):
        plots.read_offset(str(log))


# tables

def test_noise_density_at_one_megahertz():
    table = plots.read_table(os.path.join(CASES, "noise_density.txt"), "frequency",
                             ["inoise_spectrum"])
    # 1e-8 V/rtHz at 100 kHz falling as 1/sqrt(f), with no point at 1 MHz itself
    at = plots.noise_at(table["frequency"], table["inoise_spectrum"])
    assert at == pytest.approx(1e-8 / np.sqrt(10), rel=1e-6)


def test_noise_outside_the_table_fails():
    with pytest.raises(PlotError, match="does not reach"):
        plots.noise_at(np.array([1e3, 1e5]), np.array([1.0, 1.0]))


def test_garbled_noise_table_fails():
    with pytest.raises(PlotError, match=r"noise_garbled.txt:3: unreadable line"):
        plots.read_table(os.path.join(CASES, "noise_garbled.txt"), "frequency", ["inoise_spectrum"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(PlotError, match="no such table"):
        plots.read_table(str(tmp_path / "ota_dc.txt"), "vid", ["vod"])


def test_model_step_columns():
    table = plots.read_table(os.path.join(CASES, "model_step.txt"), "time",
                             ["vod_model", "vod_transistors"])
    assert table["time"][-1] == pytest.approx(100e-9)
    assert table["vod_model"][0] == pytest.approx(-0.5)
    assert table["vod_transistors"][5] == pytest.approx(0.5 - np.exp(-50 / 11))
    with pytest.raises(PlotError, match="first column is not time"):
        plots.read_table(os.path.join(CASES, "model_step_unnamed.txt"), "time",
                         ["vod_model", "vod_transistors"])


def test_compression_of_a_known_cubic():
    table = plots.read_table(os.path.join(CASES, "ota_dc.txt"), "vid", ["vod"])
    slope, intercept, deviation = plots.straight_line(table["vid"], table["vod"])
    # vod = 1000 vid - 1e5 vid^3 over +-10 mV
    assert slope == pytest.approx(1000, rel=1e-3)
    assert intercept == pytest.approx(0, abs=1e-9)
    assert deviation[-1] == pytest.approx(-0.1, rel=0.02)
    assert deviation[0] == pytest.approx(0.1, rel=0.02)


def test_straight_line_needs_points_near_zero():
    with pytest.raises(PlotError, match="fewer than three"):
        plots.straight_line(np.array([-1.0, 0.0, 1.0]), np.array([-1.0, 0.0, 1.0]))


def test_core_netlist_from_the_cells_file(tmp_path):
    assert plots.core_netlist(os.path.join(CASES, "offset", "tt_sample_1")) == "extracted core"
    (tmp_path / "cells.spice").write_text(open(os.path.join(CASES, "cells_schematic.spice")).read())
    assert plots.core_netlist(str(tmp_path)) == "schematic core"
    with pytest.raises(PlotError, match="no such file"):
        plots.core_netlist(os.path.join(CASES, "offset", "tt_sample_2"))


# stage transient

def stage_table(tau, finals, vdd=1.8, period=400e-9, edge=1e-9, step=0.05e-9):
    """Clock high, then low with exponential settling to each final value, and high again at the end."""
    time = np.arange(0, (len(finals) + 0.5) * period, step)
    phase = time % period
    clk = np.where(phase < period / 2, np.clip(phase / edge, 0, 1), 0.0)
    falling = (phase >= period / 2) & (phase < period / 2 + edge)
    clk = np.where(falling, 1 - (phase - period / 2) / edge, clk) * vdd
    out = np.zeros_like(time)
    previous = 0.0
    for index, final in enumerate(finals + [None]):
        start = index * period + period / 2 + edge / 2
        out[time >= index * period] = previous
        if final is None:
            break
        inside = (time >= start) & (time < (index + 1) * period)
        out[inside] = final + (previous - final) * np.exp(-(time[inside] - start) / tau)
        previous = final
    return {"time": time, "v(clk)": clk, "v(vdd)": np.full_like(time, vdd),
            "v(outp)": 0.9 + out / 2, "v(outn)": 0.9 - out / 2}


HALF = [0.5, 0.5, -0.5, -0.5]
FULL = [0.8, 0.8, -0.8, -0.8]


@pytest.mark.parametrize("finals", [[-0.5, 0.5, -0.5] + HALF + FULL, [0.5, -0.5] + HALF + FULL])
def test_last_step_settling_known_answer(finals):
    tau = 3e-9
    step = plots.last_step(stage_table(tau, finals))
    assert step["step"] == pytest.approx(-1.0, rel=1e-3)
    assert step["final"] == pytest.approx(-0.5, abs=1e-6)
    assert step["settle"] == pytest.approx(tau * np.log(1 / plots.SETTLE_SHARE), rel=0.01)
    assert step["time"][0] >= 0 and step["time"][-1] < 200e-9


def test_small_step_fails():
    with pytest.raises(PlotError, match="no 1 V step"):
        plots.last_step(stage_table(3e-9, [-0.1, 0.1, -0.1, 0.1, 0.1, -0.1, -0.1] + FULL))


def test_short_sequence_fails():
    with pytest.raises(PlotError, match="amplify phases"):
        plots.last_step(stage_table(3e-9, HALF + FULL))


# command

def test_missing_model_table_fails_in_one_line(tmp_path, capsys):
    shutil.copytree(os.path.join(CASES, "offset"), tmp_path / "spec" / "offset")
    assert plots.main(["--run", str(tmp_path), "--out", str(tmp_path), "offset", "dc"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("plots: ") and "ota_dc.txt: no such table" in error
    assert error.count("\n") == 1
    assert not list(tmp_path.glob("*.png"))


def test_missing_run_and_unknown_plot_fail(tmp_path, capsys):
    assert plots.main(["--run", str(tmp_path / "none"), "--out", str(tmp_path)]) == 1
    assert "no such folder" in capsys.readouterr().err
    assert plots.main(["--run", str(tmp_path), "--out", str(tmp_path), "bode"]) == 2


def test_offset_plot_is_drawn(tmp_path, capsys):
    shutil.copytree(os.path.join(CASES, "offset"), tmp_path / "spec" / "offset")
    (tmp_path / "spec" / "offset" / "tt_sample_1" / "cells.spice").unlink()
    assert plots.main(["--run", str(tmp_path), "--out", str(tmp_path), "offset"]) == 1
    assert "cells.spice: no such file" in capsys.readouterr().err
    shutil.copy(os.path.join(CASES, "offset", "tt_sample_1", "cells.spice"),
                tmp_path / "spec" / "offset" / "tt_sample_1")
    assert plots.main(["--run", str(tmp_path), "--out", str(tmp_path), "offset"]) == 0
    assert (tmp_path / "kaofold_offset.png").stat().st_size > 1000


def test_limits_come_from_the_locked_rows():
    assert plots.limit("offset") == 1.5
    assert plots.limit("noise") == 12.0
    with pytest.raises(PlotError, match="no single row"):
        plots.limit("no_such_row")
