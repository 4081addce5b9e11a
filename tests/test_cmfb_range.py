import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import cmfb_range  # noqa: E402
from cmfb_range import RangeError  # noqa: E402

PAIR = {"vgs": 0.74, "vth": 0.75, "vds": 0.25, "vdsat": 0.1, "id": 10e-6}
TAIL = {"vgs": 0.85, "vth": 0.75, "vds": 0.24, "vdsat": 0.11, "id": 20e-6}


def row(sweep, outp, outn, changes=None):
    values = {"v-sweep": sweep, "outp": outp, "outn": outn, "vcb": 1.0, "vcm": 0.81}
    sense = 1.0 + (outp + outn) / 2 - 0.81
    values.update({"sa": sense, "sense_level": sense})
    for device in cmfb_range.DEVICES:
        base = TAIL if device in cmfb_range.TAILS else PAIR
        for quantity, value in base.items():
            values[cmfb_range.device_column(device, quantity)] = value
    values.update(changes or {})
    return values


def write_table(path, rows, garble=None):
    names = list(rows[0])
    lines = [" ".join(names)]
    for values in rows:
        lines.append(" ".join(f"{values[name]:.8e}" for name in names))
    if garble:
        lines[1] = lines[1].replace(lines[1].split()[3], garble)
    path.write_text("\n".join(lines) + "\n")


def write_run(directory, common_changes=None, garble=None, skip_common=None):
    swing = [row(0.05 * k, 0.81 + 0.05 * k, 0.81 - 0.05 * k) for k in range(9)]
    common = [row(1e-3 * level, 0.81 + 1e-3 * level, 0.81 + 1e-3 * level)
              for level in (-100, -30, 0, 30, 100) if level != skip_common]
    if common_changes:
        common[-1].update(common_changes)
    write_table(directory / "cmfb_range_swing.txt", swing, garble)
    write_table(directory / "cmfb_range_common.txt", common)


def test_known_answer(tmp_path, capsys):
    xmas = cmfb_range.device_column("xmas", "vgs")
    edge = {xmas: 0.76, cmfb_range.device_column("xmas", "vds"): 0.11}
    write_run(tmp_path, common_changes=edge)
    results = cmfb_range.run(tmp_path)
    assert len(results) == 13
    assert results[0]["devices"]["xmar"]["region"] == "subthreshold"
    assert results[0]["devices"]["xmat"]["region"] == "saturation"
    assert results[-1]["devices"]["xmas"]["region"] == "saturation"
    result, tied = cmfb_range.closest(results, cmfb_range.PAIRS)
    assert tied == ["xmas"]
    assert result["outp"] == pytest.approx(0.91)
    assert result["devices"]["xmas"]["drain_margin"] == pytest.approx(0.01)
    assert cmfb_range.main([str(tmp_path)]) == 0
    assert "vds - vdsat 10.0 mV" in capsys.readouterr().out


def test_region_edges():
    assert cmfb_range.region(0.7, 0.71, 0.3, 0.1) == "subthreshold"
    assert cmfb_range.region(0.8, 0.71, 0.09, 0.1) == "triode"
    assert cmfb_range.region(0.8, 0.71, 0.1, 0.1) == "saturation"


def test_garbled_table_fails(tmp_path, capsys):
    write_run(tmp_path, garble="0.3x")
    with pytest.raises(RangeError, match="unreadable"):
        cmfb_range.run(tmp_path)
    assert cmfb_range.main([str(tmp_path)]) == 1
    assert "every pair" not in capsys.readouterr().out


def test_missing_condition_fails(tmp_path):
    write_run(tmp_path, skip_common=30)
    with pytest.raises(RangeError, match="30 mV"):
        cmfb_range.run(tmp_path)


def test_sense_gate_off_level_fails(tmp_path):
    write_run(tmp_path, common_changes={"sa": 0.5})
    with pytest.raises(RangeError, match=r"^sa sits .* mV off its level"):
        cmfb_range.run(tmp_path)


def test_drain_limited_device_fails(tmp_path, capsys):
    write_run(tmp_path, common_changes={cmfb_range.device_column("xmbt", "vds"): 0.05})
    assert cmfb_range.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "xmbt has vds below vdsat" in captured.err
    assert "every pair" not in captured.out
