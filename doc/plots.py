import argparse
import glob
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import matplotlib  # noqa: E402
import matplotlib.ticker  # noqa: E402

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

import measure  # noqa: E402

SETTLE_SHARE = 0.00025
NOISE_FREQUENCY = 1e6
LIMITS = os.path.join(ROOT, "signoff", "kaofold.limits.toml")
FIGURE_SIZE = (6.4, 4.0)
DPI = 100


class PlotError(Exception):
    pass


# readers

def read_table(path, scale, columns):
    try:
        table = measure.read_table(path, columns)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    if scale not in table:
        raise PlotError(f"{path}: first column is not {scale}")
    return table


def limit(name):
    with open(LIMITS, "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or "max" not in rows[0]:
        raise PlotError(f"{LIMITS}: no single row {name} with a maximum")
    return float(rows[0]["max"])


def core_netlist(folder):
    """Whether a bench folder simulated the drawn core's extraction or its schematic."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file, so the core's netlist is unknown")
    with open(path) as handle:
        for line in handle:
            if line.startswith("* kaofold_core"):
                return "extracted core" if "extracted" in line else "schematic core"
    raise PlotError(f"{path}: no kaofold_core entry")


def sample_number(folder):
    match = re.search(r"_sample_(\d+)$", folder)
    if not match:
        raise PlotError(f"{folder}: not a sample folder")
    return int(match.group(1))


def read_offset(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such log")
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            key, sep, value = line.partition("=")
            if not sep or key.strip() != "vos_mv":
                continue
            try:
                values.append(float(value))
            except ValueError:
                raise PlotError(f"{path}:{number}: unreadable vos_mv line") from None
            if not np.isfinite(values[-1]):
                raise PlotError(f"{path}:{number}: vos_mv is not finite")
    if len(values) != 1:
        raise PlotError(f"{path}: {len(values)} vos_mv lines where one was expected")
    return values[0]


def read_offsets(folder, corner):
    folders = sorted(glob.glob(os.path.join(folder, f"{corner}_sample_*")), key=sample_number)
    if not folders:
        raise PlotError(f"{folder}: no {corner}_sample_* folders")
    values = np.array([read_offset(os.path.join(sample, "run.log")) for sample in folders])
    if values.size < 2:
        raise PlotError(f"{folder}: one sample gives no sigma")
    return values, folders


def last_step(table):
    """The last 1 V change of the stage sequence, the second of its half-scale group, from its
    falling clk edge."""
    time = table["time"]
    vdd = float(np.mean(table["v(vdd)"][time > time[-1] / 2]))
    try:
        group = measure.group_periods(measure.stage_periods(table, vdd), measure.GROUP)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    out = table["v(outp)"] - table["v(outn)"]
    finals = [measure.sample(time, out, end) for _, end in group[2:4]]
    step = finals[1] - finals[0]
    if abs(step) < 0.5:
        raise PlotError(f"output step of {step:.3f} V is no 1 V step")
    start, end = group[3]
    inside = (time >= start) & (time <= end)
    band = SETTLE_SHARE * abs(step)
    settle = measure.settle_time(time, out, start, end, band)
    return {"time": time[inside] - start, "vod": out[inside], "final": finals[1], "step": step,
            "band": band, "settle": settle}


def noise_at(frequency, density, at=NOISE_FREQUENCY):
    if not frequency[0] <= at <= frequency[-1]:
        raise PlotError(f"noise table does not reach {at:g} Hz")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def straight_line(vid, vod, share=0.1):
    """Line fitted where |vid| is within share of its range, and the transfer's deviation from it."""
    centre = np.abs(vid) <= share * np.max(np.abs(vid))
    if np.count_nonzero(centre) < 3:
        raise PlotError("fewer than three points near zero input for the straight line")
    slope, intercept = np.polyfit(vid[centre], vod[centre], 1)
    return slope, intercept, vod - (slope * vid + intercept)


# figures

def new_figure(rows=1):
    figure, axes = pyplot.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, axes, title, source, label, path):
    axes[0].set_title(f"{title}\n{source}, {label}", fontsize=9)
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py",
                                             "Description": f"generated by doc/plots.py from {label}"})
    pyplot.close(figure)
    return path


def load_settling(spec, corner):
    folder = os.path.join(spec, "stage", corner)
    table = read_table(os.path.join(folder, "stage.txt"), "time",
                       measure.STAGE_COLUMNS + ["v(xdut.p1)", "v(xdut.p2)", "v(xdut.p1e)"])
    source = core_netlist(folder)
    try:
        step = last_step(table)
    except measure.MeasureError as error:
        raise PlotError(f"{folder}: {error}") from None
    model_path = os.path.join(spec, "model", corner, "model_step.txt")
    model = None
    if os.path.exists(model_path):
        model = read_table(model_path, "time", ["vod_model", "vod_transistors"])
    return {"corner": corner, "source": source, "step": step, "model": model}


def draw_settling(data, label, out):
    step, model, source = data["step"], data["model"], data["source"]
    figure, axes = new_figure(2)
    time_ns = step["time"] * 1e9
    error = np.abs(step["vod"] - step["final"]) / abs(step["step"]) * 100
    axes[0].plot(time_ns, step["vod"], color="black", linewidth=1, label=f"transistors, {source}")
    axes[1].semilogy(time_ns, np.where(error > 0, error, np.nan), color="black", linewidth=1)
    if model is None:
        axes[0].plot([], [], " ", label="model: no model_step.txt in this run")
    else:
        model_ns = model["time"] * 1e9
        model_error = np.abs(model["vod_model"] - model["vod_model"][-1]) / abs(step["step"]) * 100
        axes[0].plot(model_ns, model["vod_model"], color="tab:red", linewidth=1, linestyle="--",
                     label="model")
        axes[1].semilogy(model_ns, np.where(model_error > 0, model_error, np.nan), color="tab:red",
                         linewidth=1, linestyle="--")
    axes[1].axhline(SETTLE_SHARE * 100, color="tab:blue", linewidth=0.8,
                    label=f"{SETTLE_SHARE * 100:g}% band")
    axes[1].axvline(step["settle"] * 1e9, color="tab:blue", linewidth=0.8, linestyle=":",
                    label=f"this step settles in {step['settle'] * 1e9:.1f} ns")
    axes[1].set_ylim(1e-4, 200)
    axes[0].set_ylabel("outp - outn (V)", fontsize=8)
    axes[1].set_ylabel("error (% of step)", fontsize=8)
    axes[1].set_xlabel("time from the falling clk edge (ns)", fontsize=8)
    axes[1].set_xlim(0, time_ns[-1])
    for axis in axes:
        axis.legend(fontsize=7, loc="upper right")
    return save(figure, axes, f"Settling of the last 1 V step (stage at {data['corner']})", source,
                label, os.path.join(out, "kaofold_settling.png"))


def load_loop(spec, corner):
    folder = os.path.join(spec, "loop", corner)
    phases = {}
    for phase in ("amplify", "hold"):
        try:
            frequency, gain = measure.probe_gain(folder, f"loop_{phase}", differential=True)
            ugf, margin = measure.crossover(frequency, gain)
        except measure.MeasureError as error:
            raise PlotError(f"{folder}: {error}") from None
        phases[phase] = (frequency, gain, ugf, margin)
    return {"corner": corner, "source": core_netlist(folder), "phases": phases}


def draw_loop(data, label, out):
    figure, axes = new_figure(2)
    for (phase, (frequency, gain, ugf, margin)), colour in zip(data["phases"].items(),
                                                               ("black", "tab:red")):
        axes[0].semilogx(frequency, 20 * np.log10(np.abs(gain)), color=colour, linewidth=1,
                         label=f"{phase}: {ugf / 1e6:.1f} MHz, {margin:.1f} deg")
        axes[1].semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=colour, linewidth=1)
        for axis in axes:
            axis.axvline(ugf, color=colour, linewidth=0.8, linestyle=":")
        axes[1].plot([ugf], [margin - 180], "o", color=colour, markersize=3)
    axes[0].axhline(0, color="grey", linewidth=0.8)
    axes[1].axhline(-180, color="grey", linewidth=0.8)
    axes[0].set_ylabel("loop gain (dB)", fontsize=8)
    axes[1].set_ylabel("phase (deg)", fontsize=8)
    axes[1].set_xlabel("frequency (Hz)", fontsize=8)
    axes[0].legend(fontsize=7, loc="lower left")
    return save(figure, axes, f"Differential loop gain, both phases (loop at {data['corner']})",
                data["source"], label, os.path.join(out, "kaofold_loop_gain.png"))


def load_offset(spec, corner):
    values, folders = read_offsets(os.path.join(spec, "offset"), corner)
    return {"corner": corner, "source": core_netlist(folders[0]), "values": values,
            "limit": limit("offset")}


def draw_offset(data, label, out):
    values = data["values"]
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    figure, axes = new_figure(1)
    axes[0].hist(values, bins=10, color="lightgrey", edgecolor="black", linewidth=0.6)
    axes[0].axvline(mean, color="black", linewidth=0.8)
    for side in (-1, 1):
        axes[0].axvline(mean + side * sigma, color="tab:blue", linewidth=0.8, linestyle=":")
    axes[0].text(0.98, 0.95, f"{values.size} samples\nmean {mean:.2f} mV\n"
                 f"sigma {sigma:.2f} mV (limit {data['limit']:g} mV)",
                 transform=axes[0].transAxes, va="top", ha="right", fontsize=8,
                 bbox={"facecolor": "white", "edgecolor": "none"})
    axes[0].set_xlabel("input-referred offset (mV)", fontsize=8)
    axes[0].set_ylabel("samples", fontsize=8)
    return save(figure, axes, f"OTA offset, seeded mismatch (offset at {data['corner']})",
                data["source"], label, os.path.join(out, "kaofold_offset.png"))


def load_noise(spec, corner):
    folder = os.path.join(spec, "noise", corner)
    table = read_table(os.path.join(folder, "noise_density.txt"), "frequency", ["inoise_spectrum"])
    density = table["inoise_spectrum"] * 1e9
    if np.any(density <= 0):
        raise PlotError(f"{folder}/noise_density.txt: a density is not positive")
    return {"corner": corner, "source": core_netlist(folder), "frequency": table["frequency"],
            "density": density, "at": noise_at(table["frequency"], density),
            "limit": limit("noise")}


def draw_noise(data, label, out):
    figure, axes = new_figure(1)
    axes[0].loglog(data["frequency"], data["density"], color="black", linewidth=1,
                   label="input-referred, .noise")
    axes[0].plot([NOISE_FREQUENCY], [data["at"]], "o", color="black", markersize=3,
                 label=f"{data['at']:.2f} nV/rtHz at {NOISE_FREQUENCY / 1e6:g} MHz")
    axes[0].axhline(data["limit"], color="tab:blue", linewidth=0.8, linestyle=":",
                    label=f"{data['limit']:g} nV/rtHz (stretch)")
    axes[0].set_xlabel("frequency (Hz)", fontsize=8)
    axes[0].set_ylabel("nV/rtHz", fontsize=8)
    axes[0].yaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
    axes[0].yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes[0].yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes[0].legend(fontsize=7, loc="upper right")
    return save(figure, axes, f"OTA input noise density, an estimate (noise at {data['corner']})",
                f"{data['source']} alone", label, os.path.join(out, "kaofold_noise.png"))


def load_dc(spec, corner):
    folder = os.path.join(spec, "model", corner)
    table = read_table(os.path.join(folder, "ota_dc.txt"), "vid", ["vod"])
    slope, _, _ = straight_line(table["vid"], table["vod"])
    return {"corner": corner, "source": core_netlist(folder), "vid": table["vid"],
            "vod": table["vod"], "slope": slope,
            "gain_db": 20 * np.log10(np.abs(np.gradient(table["vod"], table["vid"])))}


def draw_dc(data, label, out):
    figure, axes = pyplot.subplots(2, 1, figsize=FIGURE_SIZE, dpi=DPI)
    axes[0].plot(data["vid"] * 1e3, data["vod"], color="black", linewidth=1,
                 label=f"{20 * np.log10(abs(data['slope'])):.1f} dB at zero")
    axes[0].set_xlabel("vid (mV)", fontsize=8)
    axes[0].set_ylabel("vod (V)", fontsize=8)
    axes[0].legend(fontsize=7, loc="upper left")
    axes[1].plot(data["vod"], data["gain_db"], color="black", linewidth=1)
    axes[1].set_xlabel("vod (V)", fontsize=8)
    axes[1].set_ylabel("incremental gain (dB)", fontsize=8)
    return save(figure, axes, f"OTA DC transfer (model bench at {data['corner']})",
                data["source"], label, os.path.join(out, "kaofold_dc_transfer.png"))


PLOTS = {"settling": (load_settling, draw_settling), "loop": (load_loop, draw_loop),
         "offset": (load_offset, draw_offset), "noise": (load_noise, draw_noise),
         "dc": (load_dc, draw_dc)}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="doc/plots.py",
                                     description="Draw the datasheet's curves from a signoff run.")
    parser.add_argument("plots", nargs="*", help=f"any of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--run", default="build/signoff/kaofold", help="folder of a signoff run")
    parser.add_argument("--label", help="the run as named in the titles (default: --run)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    options = parser.parse_args(arguments)
    spec = os.path.join(options.run, "spec")
    label = options.label or options.run
    unknown = [name for name in options.plots if name not in PLOTS]
    if unknown:
        print(f"plots: no plot named {unknown[0]}", file=sys.stderr)
        return 2

    # Every table is read before any file is written, so a failed run leaves the old set whole.
    try:
        if not os.path.isdir(spec):
            raise PlotError(f"{spec}: no such folder")
        loaded = [(PLOTS[name][1], PLOTS[name][0](spec, options.corner))
                  for name in options.plots or list(PLOTS)]
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for draw, data in loaded:
        print(draw(data, label, options.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
