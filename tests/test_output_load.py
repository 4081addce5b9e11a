import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import output_load  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "output_load_run.log")


def test_rows_and_total_of_a_known_log():
    rows = dict(output_load.table(CASE))
    assert rows["OTA cascode drains (``xm6``, ``xm8``)"] == pytest.approx(80.0)
    assert rows["Converter sampling switch, on"] == pytest.approx(59.0)
    assert rows["Total of the devices above"] == pytest.approx(334.0)
    assert rows["Converter array"] == pytest.approx(1000.0)
    assert rows["Hold load ``xcd_p``, phase 1 only"] == pytest.approx(750.0)


def test_deck_prints_both_terminals_of_a_gate_that_is_on(tmp_path):
    folder = tmp_path / "output_load"
    output_load.ROOT = tmp_path
    try:
        output_load.deck(folder)
    finally:
        output_load.ROOT = output_load.Path(ROOT)
    text = (folder / "output_load.sp").read_text()
    assert text.splitlines()[0].startswith("kaofold")
    lines = text.splitlines()
    line = next(line for line in lines if line.startswith("let c_xswitches_xmn_fa_out_p"))
    assert all(name in line for name in ("[cdd]", "[capbd]", "[css]", "[capbs]"))
    line = next(line for line in lines if line.startswith("let c_xcore_xcmfb_xmt1n"))
    assert "[css]" in line and "[cdd]" not in line
    assert 'deck = "output_load/output_load.sp"' in (folder / "output_load.toml").read_text()


@pytest.mark.parametrize("change", [
    ("c_xloadp_xp = 4.7000000000e-14\n", ""),
    ("c_xloadp_xp = 4.7000000000e-14", "c_xloadp_xp = 4.7e-14x"),
    ("vocm_error_mv = -1.500000000e+00", "vocm_error_mv = -150.0"),
    ("vocm_error_mv = -1.500000000e+00\n", ""),
    ("c_xcore_xcmfb_xcap = 1.0000000000e-13", "c_xcore_xcmfb_xcap = nan"),
])
def test_missing_or_garbled_log_fails(tmp_path, change):
    text = open(CASE).read()
    assert change[0] in text
    log = tmp_path / "run.log"
    log.write_text(text.replace(change[0], change[1]))
    with pytest.raises(SystemExit):
        output_load.table(log)
