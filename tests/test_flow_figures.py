import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
sys.path.insert(0, os.path.join(ROOT, "flow"))

import figures  # noqa: E402
from figures import ReportError  # noqa: E402


def case(name):
    path = os.path.join(CASES, name)
    return figures.read(path), path


def test_worst_path_group():
    assert figures.worst_slack(*case("slack_met.rpt")) == pytest.approx(198.9052, abs=1e-6)


def test_negative_slack_stays_negative():
    assert figures.worst_slack(*case("slack_violated.rpt")) == pytest.approx(-0.0421, abs=1e-6)


@pytest.mark.parametrize("slow, fast", [(0.185, 0.97), (0.97, 0.185), (-0.2, 0.3), (0.3, -0.2)])
def test_worst_of_unequal_corners(slow, fast):
    assert figures.worst_of_corners({"slow": slow, "fast": fast}) == min(slow, fast)


def test_missing_corner_fails():
    with pytest.raises(ReportError):
        figures.worst_of_corners({"slow": 1.0})


@pytest.mark.parametrize("name", ["slack_garbled.rpt", "slack_none.rpt"])
def test_unreadable_report_fails(name):
    with pytest.raises(ReportError):
        figures.worst_slack(*case(name))


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError):
        figures.read(str(tmp_path / "clkgen_slow_max.rpt"))


def test_violations_of_last_pass_and_antennas():
    assert figures.route_violations(*case("route.log")) == 4


def test_route_log_without_antenna_check_fails():
    with pytest.raises(ReportError):
        figures.route_violations(*case("route_no_antenna.log"))


def test_run_folder_without_reports_fails(tmp_path):
    assert figures.main([str(tmp_path)]) == 1
