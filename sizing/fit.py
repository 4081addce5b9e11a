import itertools
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ekv, spice
from .devices import DeviceModel, EarlyTable
from .errors import SizingError

DRAIN_STEP = 0.01
SUPPLY = 1.8
ITEMS = ("gm", "cgg", "cdd", "css")


def sweep_deck(config, polarity):
    device = config[polarity]
    sign = 1 if polarity == "nmos" else -1
    width = config["width_um"]
    lines = [f"* {device['model']} gm/ID and gds sweep",
             spice.library_line(config["kit"], config["corner"]),
             f".option temp={config['temperature_c']:g} tnom=27",
             "vg g 0 0"]
    columns = []
    biases = [("", config["drain_v"])]
    if polarity == "pmos":
        biases.append(("p", config["pair_drain_v"]))
    for index, length in enumerate(config["lengths_um"]):
        for (role, bias), (tag, step) in itertools.product(biases, (("lo", -1), ("hi", 1))):
            drain = bias + step * DRAIN_STEP
            node = f"d{role}{index}{tag}"
            lines.append(f"v{node} {node} 0 {sign * drain:.4g}")
            lines.append(f"x{node} {node} g 0 0 {device['model']} w={width:g} l={length:g} "
                         + spice.junctions(width))
            columns.append(node)
    step = config["sweep_step_mv"] * 1e-3
    lines += [".control", "set num_threads=1",
              f"dc vg 0 {sign * SUPPLY:g} {sign * step:.6g}"]
    lines += [f"let i{node} = {-sign}*i(v{node})" for node in columns]
    lines += ["set wr_singlescale", "set wr_vecnames",
              f"wrdata {polarity}.dat " + " ".join("i" + node for node in columns),
              ".endc", ".end"]
    rows = int(round(SUPPLY / step)) + 1
    return "\n".join(lines) + "\n", ["i" + node for node in columns], rows


def strong_branch(vgs, current, what):
    if np.any(current <= 0):
        raise SizingError(f"{what}: non-positive drain current in the sweep")
    ratio = np.gradient(current, vgs) / current
    peak = int(np.argmax(ratio))
    if peak > current.size - 10 or np.any(np.diff(current[peak:]) <= 0):
        raise SizingError(f"{what}: drain current does not rise with VGS above the gm/ID peak")
    return peak, ratio


def analyse(config, polarity, vgs, columns, ut):
    device = config[polarity]
    width = config["width_um"]
    lengths = config["lengths_um"]
    vgs = np.abs(vgs)
    if config["kp_length_um"] not in lengths:
        raise SizingError(f"kp_length_um {config['kp_length_um']:g} is not one of lengths_um")

    # Kp and n at the chosen length
    index = lengths.index(config["kp_length_um"])
    current = (columns[f"id{index}lo"] + columns[f"id{index}hi"]) / 2.0
    peak, ratio = strong_branch(vgs, current, device["model"])
    current, ratio = current[peak:], ratio[peak:]
    low, high = device["gm_id_range"]
    window = (ratio >= low) & (ratio <= high)
    n, kp, error = ekv.fit_gm_over_id(current[window], ratio[window], ut,
                                      width / config["kp_length_um"])

    # Ua against length and inversion factor at each drain bias
    model = DeviceModel(polarity, kp, n, early_table(config, polarity, vgs, columns, ut, kp, n, ""),
                        model=device["model"], fit_error=error, window=(low, high))
    if polarity == "pmos":
        model.pair_early = early_table(config, polarity, vgs, columns, ut, kp, n, "p")
    return model


def early_table(config, polarity, vgs, columns, ut, kp, n, role):
    device = config[polarity]
    width = config["width_um"]
    lengths = config["lengths_um"]
    inversions = np.asarray(config["inversions"], dtype=float)
    table = np.empty((len(lengths), inversions.size))
    for row, length in enumerate(lengths):
        low_side, high_side = columns[f"id{role}{row}lo"], columns[f"id{role}{row}hi"]
        mean = (low_side + high_side) / 2.0
        gds = (high_side - low_side) / (2.0 * DRAIN_STEP)
        peak, _ = strong_branch(vgs, mean, f"{device['model']} L = {length:g} um")
        inversion = mean[peak:] / ekv.specific_current(kp, n, ut, width / length)
        early = mean[peak:] / (gds[peak:] * length)
        if inversion[0] > inversions[0] or inversion[-1] < inversions[-1]:
            raise SizingError(f"{device['model']} L = {length:g} um: sweep covers IF "
                              f"{inversion[0]:.3g} to {inversion[-1]:.3g}, not the requested range")
        if np.any(gds[peak:] <= 0):
            raise SizingError(f"{device['model']} L = {length:g} um: non-positive gds")
        table[row] = np.exp(np.interp(np.log(inversions), np.log(inversion), np.log(early)))
    return EarlyTable(lengths, inversions, table)


def fit_models(config, folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    ut = config["ut_mv"] * 1e-3

    def one(polarity):
        text, names, rows = sweep_deck(config, polarity)
        spice.run(text, folder, polarity)
        vgs, columns = spice.read_table(folder / f"{polarity}.dat", names, rows)
        return polarity, analyse(config, polarity, vgs, columns, ut)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(one, ("nmos", "pmos")))


def operating_point_deck(config, sizing):
    lines = ["* operating point of each sized device, diode connected at its own current",
             spice.library_line(config["kit"], config["corner"]),
             f".option temp={config['temperature_c']:g} tnom=27",
             f"vdd vdd 0 {SUPPLY:g}"]
    probes = []
    for name, device in sizing.devices.items():
        tag = name.split("/")[0].lower()
        model = config[device.polarity]["model"]
        if device.polarity == "nmos":
            lines.append(f"x{tag} {tag} {tag} 0 0 {model} w={device.width:.4g} l={device.length:.4g} "
                         + spice.junctions(device.width))
            lines.append(f"i{tag} 0 {tag} {device.drain_current:.6g}")
        else:
            lines.append(f"x{tag} {tag} {tag} vdd vdd {model} w={device.width:.4g} l={device.length:.4g} "
                         + spice.junctions(device.width))
            lines.append(f"i{tag} {tag} 0 {device.drain_current:.6g}")
        probes.append((name, f"@m.x{tag}.m{model}"))
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print {probe}[{item}]" for _, probe in probes for item in ITEMS]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def check_operating_points(config, sizing, folder):
    text, probes = operating_point_deck(config, sizing)
    log = spice.run(text, folder, "operating_point")
    names = [f"{probe}[{item}]" for _, probe in probes for item in ITEMS]
    values = spice.read_print(log, names)
    return {name: {item: values[f"{probe}[{item}]"] for item in ITEMS} for name, probe in probes}
