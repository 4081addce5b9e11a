import math
from pathlib import Path

from . import fit, params, procedure
from .devices import ConstantEarly, DeviceModel


def process_models(process):
    models = {}
    for polarity in ("nmos", "pmos"):
        entry = process[polarity]
        models[polarity] = DeviceModel(polarity, entry["kp_ua_per_v2"] * 1e-6, entry["n"],
                                       ConstantEarly(entry["ua_v_per_um"]),
                                       cox=entry["cox_ff_per_um2"])
    return models


def size(data, scratch):
    if "process" in data:
        ut = data["process"]["ut_mv"] * 1e-3
        models = process_models(data["process"])
        return procedure.size(data, models, ut), models, ut

    config = data["fit"]
    ut = config["ut_mv"] * 1e-3
    folder = Path(scratch) / "fit"
    models = fit.fit_models(config, folder)
    sizing = procedure.size(data, models, ut)

    # operating point of every sized device on the kit
    points = fit.check_operating_points(config, sizing, folder)
    for name, device in sizing.devices.items():
        device.gm_op = points[name]["gm"]
    figures = sizing.figures
    figures["cin"] = points["M1/M2"]["cgg"]
    figures["cin_source"] = "cgg of M1 from its ngspice operating point"
    fold = points["M5/M6"]["css"] + points["M1/M2"]["cdd"] + points["M3/M4"]["cdd"]
    figures["fold_capacitance"] = fold
    figures["fold_pole"] = points["M5/M6"]["gm"] / (2.0 * math.pi * fold)
    return sizing, models, ut


def size_from_file(path, scratch="build/sizing"):
    data = params.load(path)
    return size(data, scratch)[0], data
