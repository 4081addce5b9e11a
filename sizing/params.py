import math
import tomllib
from pathlib import Path

from .errors import SizingError

POSITIVE = "positive number"
NUMBER = "number"
TEXT = "string"
LENGTHS = "increasing list of positive numbers"
WINDOW = "pair of increasing positive numbers"
FRACTION = "number between 0 and 1"
PAIR_LENGTH = ("conductance", "offset")

DEVICE_PROCESS = {"kp_ua_per_v2": POSITIVE, "n": POSITIVE, "ua_v_per_um": POSITIVE,
                  "cox_ff_per_um2": POSITIVE}
DEVICE_FIT = {"model": TEXT, "gm_id_range": WINDOW}

SCHEMA = {
    "amplifier": ({"slew_rate_v_per_us": POSITIVE, "slew_load_pf": POSITIVE, "gain_db": POSITIVE,
                   "fold_ratio": POSITIVE, "bandwidth": "tables"}, True),
    "amplifier.bandwidth": ({"unity_gain_mhz": POSITIVE, "load_pf": POSITIVE,
                             "feedback_factor": FRACTION, "gm_factor": FRACTION}, True),
    "inversion": ({"sinks": POSITIVE, "nmos_cascodes": POSITIVE, "pmos_cascodes": POSITIVE,
                   "loads": POSITIVE}, True),
    "lengths": ({"sink_to_cascode": POSITIVE, "load_to_cascode": POSITIVE,
                 "minimum_um": POSITIVE, "up_to_down_resistance": POSITIVE,
                 "pair_length": PAIR_LENGTH,
                 "pair_to_sink_conductance": (POSITIVE, "optional")}, True),
    "process": ({"ut_mv": POSITIVE, "pmos": "table", "nmos": "table"}, False),
    "process.pmos": (DEVICE_PROCESS, True),
    "process.nmos": (DEVICE_PROCESS, True),
    "fit": ({"ut_mv": POSITIVE, "kit": TEXT, "corner": TEXT, "temperature_c": NUMBER,
             "width_um": POSITIVE, "kp_length_um": POSITIVE, "lengths_um": LENGTHS,
             "inversions": LENGTHS, "drain_v": POSITIVE, "pair_drain_v": POSITIVE, "sweep_step_mv": POSITIVE,
             "nmos": "table", "pmos": "table"}, False),
    "fit.nmos": (DEVICE_FIT, True),
    "fit.pmos": (DEVICE_FIT, True),
    "offset": ({"pair_mv": POSITIVE, "sinks_mv": POSITIVE, "loads_mv": POSITIVE,
                "avt_nmos_mv_um": POSITIVE, "avt_pmos_mv_um": POSITIVE,
                "abeta_pct_um": POSITIVE}, False),
    "tail": ({"fixed_fraction": FRACTION, "fixed_inversion": POSITIVE,
              "fixed_length_um": POSITIVE, "cmfb_inversion": POSITIVE,
              "cmfb_length_um": POSITIVE}, False),
    "budget": ({"cin_pf": POSITIVE}, False),
}


# physical range of each number, inclusive; keys not listed need only be positive
RANGES = {
    "slew_rate_v_per_us": (0.01, 1e4),
    "slew_load_pf": (1e-3, 1e3),
    "gain_db": (20.0, 120.0),
    "fold_ratio": (1.0, 10.0),
    "unity_gain_mhz": (1e-3, 1e4),
    "load_pf": (1e-3, 1e3),
    "sinks": (1e-3, 1e3),
    "nmos_cascodes": (1e-3, 1e3),
    "pmos_cascodes": (1e-3, 1e3),
    "loads": (1e-3, 1e3),
    "sink_to_cascode": (0.05, 20.0),
    "load_to_cascode": (0.05, 20.0),
    "minimum_um": (0.01, 10.0),
    "up_to_down_resistance": (0.01, 100.0),
    "pair_to_sink_conductance": (0.01, 100.0),
    "ut_mv": (15.0, 40.0),
    "kp_ua_per_v2": (1.0, 2000.0),
    "n": (1.0, 3.0),
    "ua_v_per_um": (0.01, 100.0),
    "cox_ff_per_um2": (0.5, 50.0),
    "temperature_c": (-55.0, 150.0),
    "width_um": (0.1, 1000.0),
    "kp_length_um": (0.1, 100.0),
    "drain_v": (0.05, 5.0),
    "pair_drain_v": (0.05, 5.0),
    "sweep_step_mv": (0.1, 100.0),
    "pair_mv": (0.01, 1e3),
    "sinks_mv": (0.01, 1e3),
    "loads_mv": (0.01, 1e3),
    "avt_nmos_mv_um": (0.1, 100.0),
    "avt_pmos_mv_um": (0.1, 100.0),
    "abeta_pct_um": (0.01, 100.0),
    "fixed_inversion": (1e-3, 1e3),
    "fixed_length_um": (0.01, 100.0),
    "cmfb_inversion": (1e-3, 1e3),
    "cmfb_length_um": (0.01, 100.0),
    "cin_pf": (1e-3, 100.0),
}


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _check_value(where, key, kind, value):
    problem = None
    if isinstance(kind, tuple) and kind[-1] != "optional":
        if value not in kind:
            problem = f"must be one of {', '.join(repr(k) for k in kind)}, not {value!r}"
    elif kind == TEXT:
        if not isinstance(value, str) or not value.strip():
            problem = "must be a non-empty string"
    elif kind in (LENGTHS, WINDOW):
        if (not isinstance(value, list) or not value or not all(_is_number(v) for v in value)
                or any(v <= 0 for v in value)
                or any(b <= a for a, b in zip(value, value[1:]))):
            problem = f"must be an {kind}" if kind == LENGTHS else f"must be a {kind}"
        elif kind == WINDOW and len(value) != 2:
            problem = f"must be a {kind}"
        elif kind == LENGTHS and len(value) < 2:
            problem = "needs at least two entries"
    elif not _is_number(value):
        problem = f"must be a number, not {value!r}"
    elif kind == POSITIVE and value <= 0:
        problem = f"must be positive, not {value!r}"
    elif kind == FRACTION and not 0 < value <= 1:
        problem = f"must lie in (0, 1], not {value!r}"
    if not problem and key in RANGES and _is_number(value):
        low, high = RANGES[key]
        if not low <= value <= high:
            problem = f"must lie between {low:g} and {high:g}, not {value!r}"
    if problem:
        raise SizingError(f"{where}: {key} {problem}")


def _check_table(source, name, table):
    keys, _ = SCHEMA[name]
    where = f"{source}: [{name}]"
    if not isinstance(table, dict):
        raise SizingError(f"{where} must be a table")
    for key in table:
        if key not in keys:
            raise SizingError(f"{where}: unknown key {key}")
    for key, kind in keys.items():
        if isinstance(kind, tuple) and kind[-1] == "optional":
            kind = kind[0]
            if key not in table:
                continue
        if key not in table:
            raise SizingError(f"{where}: missing key {key}")
        value = table[key]
        if kind == "table":
            _check_table(source, f"{name}.{key}", value)
        elif kind == "tables":
            if not isinstance(value, list) or not value:
                raise SizingError(f"{where}: {key} must hold at least one [[{name}.{key}]] table")
            for entry in value:
                _check_table(source, f"{name}.{key}", entry)
        else:
            _check_value(where, key, kind, value)


def check(data, source="parameters"):
    top = {name for name in SCHEMA if "." not in name}
    for name in data:
        if name not in top:
            raise SizingError(f"{source}: unknown section [{name}]")
    for name in top:
        required = SCHEMA[name][1]
        if name in data:
            _check_table(source, name, data[name])
        elif required:
            raise SizingError(f"{source}: missing section [{name}]")
    if ("process" in data) == ("fit" in data):
        raise SizingError(f"{source}: give exactly one of [process] and [fit]")
    lengths = data["lengths"]
    by_conductance = lengths["pair_length"] == "conductance"
    if by_conductance != ("pair_to_sink_conductance" in lengths):
        raise SizingError(f"{source}: [lengths]: pair_to_sink_conductance is needed with "
                          "pair_length = 'conductance' and with it only")
    if lengths["pair_length"] == "offset" and "offset" not in data:
        raise SizingError(f"{source}: pair_length = 'offset' needs an [offset] section")
    # below 1 the cascodes would starve while the amplifier slews
    if data["amplifier"]["fold_ratio"] <= 1:
        raise SizingError(f"{source}: [amplifier]: fold_ratio must exceed 1")
    tail = data.get("tail")
    if tail and tail["fixed_fraction"] >= 1:
        raise SizingError(f"{source}: [tail]: fixed_fraction must be below 1")
    return data


def load(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"{path}: no such parameter file") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None
    return check(data, str(path))
