import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import convergence  # noqa: E402
from convergence import ConvergenceError  # noqa: E402

REFERENCE = {
    "t_settle_ns": 30.0, "fullscale_settle_ns": 40.0, "gain_error_pct": 0.200,
    "fullscale_gain_error_pct": 0.220, "memory_pct": 0.0010, "memory_up_pct": 0.0003,
    "memory_down_pct": -0.0010, "memory_half_pct": 0.0010, "memory_up_half_pct": 0.0010,
    "memory_down_half_pct": 0.0002, "vocm_error_mv": 3.5, "idd_ua": 800.0, "gap12_ns": 3.4,
    "gap21_ns": 3.5, "p1e_lead_ns": 2.4, "p1e_lag_ns": 3.8,
}


def moved(**changes):
    figures = dict(REFERENCE)
    figures.update(changes)
    return figures


def test_every_step_holds():
    runs = {0.1: REFERENCE, 0.2: moved(t_settle_ns=30.5), 0.3: moved(idd_ua=801.9),
            0.5: moved(vocm_error_mv=4.4, gain_error_pct=0.204)}
    assert convergence.coarsest_step(runs) == 0.5


@pytest.mark.parametrize("name,value", [
    ("t_settle_ns", 30.7), ("t_settle_ns", 29.3), ("fullscale_settle_ns", 40.9),
    ("gain_error_pct", 0.206), ("fullscale_gain_error_pct", 0.214), ("memory_up_pct", 0.0063),
    ("memory_down_half_pct", -0.0050), ("vocm_error_mv", 2.4), ("idd_ua", 802.1),
])
def test_each_tolerance_stops_the_step(name, value):
    runs = {0.1: REFERENCE, 0.2: REFERENCE, 0.3: moved(**{name: value}), 0.5: REFERENCE}
    # 0.5 ns is back near the reference, but 0.3 ns moved, so 0.2 ns is the coarsest
    assert convergence.coarsest_step(runs) == 0.2


def test_gaps_are_not_judged():
    runs = {0.1: REFERENCE, 0.2: moved(gap12_ns=1.0, p1e_lag_ns=9.0)}
    assert convergence.coarsest_step(runs) == 0.2


def test_only_the_reference_when_the_first_step_moves():
    runs = {0.5: moved(t_settle_ns=33.0), 0.1: REFERENCE, 0.2: moved(t_settle_ns=31.0)}
    assert convergence.coarsest_step(runs) == 0.1


def test_a_figure_missing_at_one_step_fails():
    missing = dict(REFERENCE)
    del missing["memory_pct"]
    with pytest.raises(ConvergenceError, match="memory_pct"):
        convergence.coarsest_step({0.1: REFERENCE, 0.2: missing, 0.3: REFERENCE})
    with pytest.raises(ConvergenceError, match="memory_pct"):
        convergence.coarsest_step({0.1: missing, 0.2: REFERENCE})


def test_a_figure_without_tolerance_fails():
    with pytest.raises(ConvergenceError, match="no tolerance for droop_db"):
        convergence.coarsest_step({0.1: moved(droop_db=1.0), 0.2: moved(droop_db=1.0)})


def test_no_runs_fail():
    with pytest.raises(ConvergenceError):
        convergence.coarsest_step({})


def test_deck_at_step_replaces_the_maximum_step_only(tmp_path):
    text = open(os.path.join(ROOT, "benches", "stage.sp")).read()
    deck = convergence.deck_at_step(text, 0.3, str(tmp_path))
    tran = [line for line in deck.splitlines() if line.startswith(".tran")]
    original = [line for line in text.splitlines() if line.startswith(".tran")]
    assert tran[0].split()[:4] == original[0].split()[:4]
    assert tran[0].split()[4] == "0.3n"
    for line in deck.splitlines():
        if line.startswith(".include"):
            assert os.path.isfile(os.path.join(str(tmp_path), line.split()[1]))
    assert len(deck.splitlines()) == len(text.splitlines())


@pytest.mark.parametrize("text", [
    "title\n.tran 0.1n 5u\n.end\n",
    "title\n.tran 0.1n 5u 0 0.1n\n.tran 0.1n 5u 0 0.1n\n.end\n",
    "title\n.end\n",
])
def test_deck_without_one_full_tran_line_fails(text, tmp_path):
    with pytest.raises(ConvergenceError):
        convergence.deck_at_step(text, 0.2, str(tmp_path))


def test_figures_of_a_post_log(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("t_settle_ns = 29.5\nidd_ua = 801.6\nsome other line\n")
    assert convergence.read_figures(str(log)) == {"t_settle_ns": 29.5, "idd_ua": 801.6}
    log.write_text("measure stage: 6 amplify phases, 9 needed\n")
    with pytest.raises(ConvergenceError, match="no figures"):
        convergence.read_figures(str(log))
    log.write_text("t_settle_ns = fast\n")
    with pytest.raises(ConvergenceError, match="unreadable"):
        convergence.read_figures(str(log))
    with pytest.raises(ConvergenceError, match="no such log"):
        convergence.read_figures(str(tmp_path / "none.log"))
