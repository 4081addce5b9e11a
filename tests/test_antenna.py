import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "antenna")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import antenna  # noqa: E402
from antenna import ReportError  # noqa: E402


def count(name):
    path = os.path.join(CASES, name)
    return antenna.violations(antenna.read(path), path)


def test_known_count():
    assert count("violations.log") == 2


def test_clean_core():
    assert count("clean.log") == 0


@pytest.mark.parametrize("name", ["garbled.log", "unfinished.log", "no_report.log"])
def test_unreadable_report_fails(name):
    with pytest.raises(ReportError):
        count(name)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError):
        antenna.read(str(tmp_path / "antenna.log"))


def test_ratio_within_limit_fails(tmp_path):
    path = tmp_path / "antenna.log"
    text = antenna.read(os.path.join(CASES, "violations.log"))
    path.write_text(text.replace("ratio 844.343 > limit 400", "ratio 399.5 > limit 400"))
    with pytest.raises(ReportError):
        antenna.violations(path.read_text(), str(path))


def test_main_prints_the_figure(capsys):
    assert antenna.main([os.path.join(CASES, "violations.log")]) == 0
    assert capsys.readouterr().out == "violations = 2\n"


def test_main_fails_without_a_figure(tmp_path, capsys):
    assert antenna.main([str(tmp_path / "antenna.log")]) == 1
    assert capsys.readouterr().out == ""
