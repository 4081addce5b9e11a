"""Figures of the stage sequence against the transient's maximum time step."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join("benches", "stage.sp")
CONFIG = os.path.join("signoff", "kaofold.toml")
FOLDER = os.path.join("build", "convergence")

# how far a figure may move from the finest step: (relative share, absolute amount)
TOLERANCES = {
    "t_settle_ns": (0.02, None),
    "fullscale_settle_ns": (0.02, None),
    "gain_error_pct": (None, 0.005),
    "fullscale_gain_error_pct": (None, 0.005),
    "memory_pct": (None, 0.005),
    "memory_up_pct": (None, 0.005),
    "memory_down_pct": (None, 0.005),
    "memory_half_pct": (None, 0.005),
    "memory_up_half_pct": (None, 0.005),
    "memory_down_half_pct": (None, 0.005),
    "vocm_error_mv": (None, 1.0),
    "idd_ua": (None, 2.0),
}

# clock phase gaps, printed for reference only
UNJUDGED = {"gap12_ns", "gap21_ns", "p1e_lead_ns", "p1e_lag_ns"}


class ConvergenceError(Exception):
    pass


def deck_at_step(text, step_ns, folder):
    """The stage deck with its .tran maximum step set to step_ns, its includes seen from folder."""
    lines = []
    found = 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".tran":
            if len(fields) != 5:
                raise ConvergenceError(f"{DECK}: .tran line '{line}' has no maximum step to replace")
            fields[4] = f"{step_ns:g}n"
            line = " ".join(fields)
            found += 1
        elif fields and fields[0].lower() == ".include" and len(fields) == 2:
            target = os.path.join(ROOT, "benches", fields[1])
            line = f".include {os.path.relpath(target, folder)}"
        lines.append(line)
    if found != 1:
        raise ConvergenceError(f"{DECK}: {found} .tran lines, one expected")
    return "\n".join(lines) + "\n"


def label(step_ns):
    return f"{step_ns:g}".replace(".", "p") + "ns"


def read_figures(path):
    """The 'name = value' lines that the stage's post printed."""
    if not os.path.isfile(path):
        raise ConvergenceError(f"{path}: no such log")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise ConvergenceError(f"{path}: unreadable value in '{line.strip()}'") from None
    if not figures:
        raise ConvergenceError(f"{path}: no figures")
    return figures


def simulate(corner, step_ns):
    """One signoff sim of the stage at corner with the given maximum step: figures and CPU seconds."""
    decks = os.path.join(ROOT, FOLDER, "decks")
    os.makedirs(decks, exist_ok=True)
    with open(os.path.join(ROOT, DECK)) as handle:
        text = deck_at_step(handle.read(), step_ns, decks)
    deck = os.path.join(decks, f"stage_{label(step_ns)}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    out = os.path.join(FOLDER, f"{corner}_{label(step_ns)}")
    command = ["signoff", "sim", CONFIG, "stage", "--corner", corner, "--out", out, "-j", "1",
               "-D", f"stage_deck={os.path.relpath(deck, ROOT)}"]
    log = os.path.join(FOLDER, f"{corner}_{label(step_ns)}.log")

    # wait4 gives the CPU time of this run alone, ngspice and the extraction included
    with open(os.path.join(ROOT, log), "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    try:
        figures = read_figures(os.path.join(ROOT, out, "spec", "stage", corner, "post.log"))
    except ConvergenceError as error:
        raise ConvergenceError(f"{corner} at {step_ns:g} ns: {error} (signoff sim exited with "
                               f"{process.returncode}, see {log})") from None
    return figures, usage.ru_utime + usage.ru_stime


def moved(name, value, reference):
    """Whether value lies outside the tolerance of its figure around the reference."""
    if name not in TOLERANCES:
        raise ConvergenceError(f"no tolerance for {name}")
    share, amount = TOLERANCES[name]
    allowed = share * abs(reference) if share is not None else amount
    return abs(value - reference) > allowed


def coarsest_step(runs):
    """The coarsest step whose figures, and those of every finer step, lie within their
    tolerances of the finest step's.

    runs maps each step to its figures. A step counts only if every finer one holds too, so
    that a coarse step that lands near the reference by chance is not chosen.
    """
    if not runs:
        raise ConvergenceError("no runs")
    steps = sorted(runs)
    reference = runs[steps[0]]
    names = set(reference)
    for step in steps[1:]:
        if set(runs[step]) != names:
            difference = sorted(names.symmetric_difference(runs[step]))
            raise ConvergenceError(f"{step:g} ns: figures {', '.join(difference)} missing from one run")
    judged = sorted(names - UNJUDGED)
    if not judged:
        raise ConvergenceError("no figure to judge")
    chosen = steps[0]
    for step in steps[1:]:
        if any(moved(name, runs[step][name], reference[name]) for name in judged):
            break
        chosen = step
    return chosen


def table(runs, times):
    steps = sorted(runs)
    names = sorted(runs[steps[0]])
    width = max(len(name) for name in names + ["cpu_s"])
    lines = [" ".join([f"{'figure':<{width}}"] + [f"{label(step):>12}" for step in steps])]
    for name in names:
        cells = [f"{runs[step][name]:12.6g}" for step in steps]
        mark = "" if name in TOLERANCES else "  (not judged)"
        lines.append(" ".join([f"{name:<{width}}"] + cells) + mark)
    lines.append(" ".join([f"{'cpu_s':<{width}}"] + [f"{times[step]:12.1f}" for step in steps]))
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss_hot")
    parser.add_argument("--steps", default="0.1,0.2,0.3,0.5", help="maximum steps in ns")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(arguments)
    corners = options.corners.split(",")
    steps = sorted(float(step) for step in options.steps.split(","))
    if options.jobs > 2:
        print("convergence: at most two simulations at once", file=sys.stderr)
        return 2

    jobs = [(corner, step) for corner in corners for step in steps]
    with ThreadPoolExecutor(options.jobs) as pool:
        futures = {job: pool.submit(simulate, *job) for job in jobs}
    try:
        chosen = []
        for corner in corners:
            runs, times = {}, {}
            for step in steps:
                runs[step], times[step] = futures[corner, step].result()
            print(f"== {corner}")
            print(table(runs, times))
            step = coarsest_step(runs)
            print(f"coarsest step holding every tolerance at {corner}: {step:g} ns\n")
            chosen.append(step)
    except ConvergenceError as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1
    print(f"coarsest step at {', '.join(corners)}: {min(chosen):g} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
