import math
from dataclasses import dataclass, field

from scipy.optimize import brentq

from . import ekv
from .errors import SizingError


@dataclass
class Device:
    name: str
    polarity: str
    drain_current: float
    inversion: float
    gm: float
    w_over_l: float
    length: float = 0.0
    set_by: str = ""
    ua: float = 0.0
    gm_op: float = None

    @property
    def width(self):
        return self.w_over_l * self.length

    @property
    def area(self):
        return self.width * self.length

    @property
    def gds(self):
        return self.drain_current / (self.ua * self.length)


@dataclass
class Sizing:
    devices: dict
    figures: dict = field(default_factory=dict)


def _make(name, polarity, model, ut, drain_current, inversion):
    return Device(name, polarity, drain_current, inversion,
                  ekv.gm_over_id(inversion, model.n, ut) * drain_current,
                  ekv.w_over_l(drain_current, model.kp, model.n, ut, inversion))


def _set_length(device, model, length, reason):
    device.length = length
    device.ua = model.ua(length, device.inversion, "pair" if device.name == "M1/M2" else "folded")
    device.set_by = reason


def _solve(resistance, target, low, high, what):
    if resistance(low) >= target:
        return low
    if resistance(high) < target:
        raise SizingError(f"{what} cannot reach {target / 1e6:.4g} Mohm within {high:g} um")
    return brentq(lambda length: resistance(length) - target, low, high, xtol=1e-9, rtol=1e-12)


# smallest gate area in um2 that keeps one group's part of the offset within its budget
def _offset_area(gm_ratio, current_ratio, avt, abeta_pct, budget):
    return 2.0 * ((gm_ratio * avt) ** 2 + (current_ratio * 1e3 * abeta_pct / 100.0) ** 2) / budget**2


def size(data, models, ut):
    amplifier = data["amplifier"]
    inversion = data["inversion"]
    ratios = data["lengths"]
    nmos, pmos = models["nmos"], models["pmos"]
    minimum = ratios["minimum_um"]
    figures = {}

    # bias currents
    i0 = amplifier["slew_rate_v_per_us"] * 1e6 * amplifier["slew_load_pf"] * 1e-12
    i1 = amplifier["fold_ratio"] * i0 / 2.0
    figures.update(i0=i0, i1=i1)

    # input pair from the loop bandwidth
    gm1 = max(2.0 * math.pi * case["unity_gain_mhz"] * 1e6 * case["load_pf"] * 1e-12
              / (case["feedback_factor"] * case["gm_factor"]) for case in amplifier["bandwidth"])
    if1 = ekv.inversion_factor(gm1 / (i0 / 2.0), pmos.n, ut, "M1/M2")
    pair = Device("M1/M2", "pmos", i0 / 2.0, if1, gm1,
                  ekv.w_over_l(i0 / 2.0, pmos.kp, pmos.n, ut, if1))
    figures["gm1"] = gm1

    # folded cascode
    sinks = _make("M3/M4", "nmos", nmos, ut, i1 + i0 / 2.0, inversion["sinks"])
    ncasc = _make("M5/M6", "nmos", nmos, ut, i1, inversion["nmos_cascodes"])
    pcasc = _make("M7/M8", "pmos", pmos, ut, i1, inversion["pmos_cascodes"])
    loads = _make("M9/M10", "pmos", pmos, ut, i1, inversion["loads"])

    # output resistance target, split between the two sides (twice rout each when balanced)
    a0 = 10.0 ** (amplifier["gain_db"] / 20.0)
    rout = a0 / gm1
    figures["rout_target"] = rout
    balance = ratios["up_to_down_resistance"]
    up_target, down_target = rout * (1.0 + balance), rout * (1.0 + 1.0 / balance)
    offset = data.get("offset")

    # pair length, from its share of the down-side conductance or from its offset area
    if ratios["pair_length"] == "offset":
        needed = _offset_area(1.0, pair.drain_current / gm1, offset["avt_pmos_mv_um"],
                              offset["abeta_pct_um"], offset["pair_mv"])
        length = math.sqrt(needed / pair.w_over_l)
        if length > minimum:
            _set_length(pair, pmos, length, "offset")
        else:
            _set_length(pair, pmos, minimum, "minimum")

    def pair_gds(l_sink):
        if ratios["pair_length"] == "offset":
            return pair.gds
        return ratios["pair_to_sink_conductance"] * sinks.drain_current / (
            nmos.ua(l_sink, sinks.inversion) * l_sink)

    def r_up(l_casc, l_load):
        return (pcasc.gm * pmos.ua(l_casc, pcasc.inversion) * l_casc
                * pmos.ua(l_load, loads.inversion) * l_load / (pcasc.drain_current * loads.drain_current))

    def r_down(l_casc, l_sink):
        gds_sink = sinks.drain_current / (nmos.ua(l_sink, sinks.inversion) * l_sink)
        return (ncasc.gm * nmos.ua(l_casc, ncasc.inversion) * l_casc
                / (ncasc.drain_current * (gds_sink + pair_gds(l_sink))))

    # lengths for the gain with fixed ratios
    up_ratio, down_ratio = ratios["load_to_cascode"], ratios["sink_to_cascode"]
    up_high = min(pmos.early.length_range[1], pmos.early.length_range[1] / up_ratio)
    down_high = min(nmos.early.length_range[1], nmos.early.length_range[1] / down_ratio)
    l7 = _solve(lambda l: r_up(l, up_ratio * l), up_target, minimum, up_high, "Rup")
    l5 = _solve(lambda l: r_down(l, down_ratio * l), down_target, minimum, down_high, "Rdown")
    for device, model, length in ((pcasc, pmos, l7), (loads, pmos, up_ratio * l7),
                                  (ncasc, nmos, l5), (sinks, nmos, down_ratio * l5)):
        if length > minimum:
            _set_length(device, model, length, "gain")
        else:
            _set_length(device, model, minimum, "minimum")
    figures["up_length_product"] = pcasc.length * loads.length
    figures["down_length_product"] = ncasc.length * sinks.length

    # larger sinks and loads where the offset budget asks for area, then the cascode rebalanced
    if offset:
        for device, model, cascode, budget, avt, resistance, side in (
                (loads, pmos, pcasc, offset["loads_mv"], offset["avt_pmos_mv_um"], r_up, up_target),
                (sinks, nmos, ncasc, offset["sinks_mv"], offset["avt_nmos_mv_um"], r_down, down_target)):
            needed = _offset_area(device.gm / gm1, device.drain_current / gm1, avt,
                                  offset["abeta_pct_um"], budget)
            if device.area < needed:
                _set_length(device, model, math.sqrt(needed / device.w_over_l), "offset")
                length = _solve(lambda l: resistance(l, device.length), side, minimum,
                                model.early.length_range[1], device.name + " cascode")
                _set_length(cascode, model, length, "gain" if length > minimum else "minimum")

    # pair length from its share of the down-side conductance, procedural sizing section 1.4
    if ratios["pair_length"] == "conductance":
        target_gds = pair_gds(sinks.length)

        def gds_at(length):
            return pair.drain_current / (pmos.ua(length, pair.inversion, "pair") * length)

        low, high = minimum, pmos.early.length_range[1]
        if gds_at(low) <= target_gds:
            _set_length(pair, pmos, low, "minimum")
        elif gds_at(high) > target_gds:
            raise SizingError(f"M1/M2 cannot reach gds of {target_gds * 1e9:.4g} nS within {high:g} um")
        else:
            length = brentq(lambda l: gds_at(l) - target_gds, low, high, xtol=1e-9, rtol=1e-12)
            _set_length(pair, pmos, length, "gds ratio")
        if offset:
            needed = _offset_area(1.0, pair.drain_current / gm1, offset["avt_pmos_mv_um"],
                                  offset["abeta_pct_um"], offset["pair_mv"])
            if pair.area < needed:
                _set_length(pair, pmos, math.sqrt(needed / pair.w_over_l), "offset")

    # tail
    tail = data.get("tail")
    devices = {d.name: d for d in (pair, sinks, ncasc, pcasc, loads)}
    if tail:
        fixed = _make("MB1F", "pmos", pmos, ut, tail["fixed_fraction"] * i0, tail["fixed_inversion"])
        cmfb = _make("MB1C", "pmos", pmos, ut, (1.0 - tail["fixed_fraction"]) * i0,
                     tail["cmfb_inversion"])
        _set_length(fixed, pmos, tail["fixed_length_um"], "chosen")
        _set_length(cmfb, pmos, tail["cmfb_length_um"], "chosen")
        devices.update({fixed.name: fixed, cmfb.name: cmfb})
    else:
        # the procedure copies M9 at the tail current
        mb1 = Device("MB1", "pmos", i0, loads.inversion, loads.gm * i0 / loads.drain_current,
                     loads.w_over_l * i0 / loads.drain_current)
        _set_length(mb1, pmos, loads.length, "copy of M9")
        devices[mb1.name] = mb1

    # resulting output resistance and gain
    r_up_final = pcasc.gm / (pcasc.gds * loads.gds)
    r_down_final = ncasc.gm / (ncasc.gds * (pair.gds + sinks.gds))
    r_out = r_up_final * r_down_final / (r_up_final + r_down_final)
    figures.update(r_up=r_up_final, r_down=r_down_final, r_out=r_out,
                   a0_db=20.0 * math.log10(gm1 * r_out))

    # input capacitance from the oxide, where the process gives it
    if pmos.cox:
        figures["cin"] = 2.0 / 3.0 * pmos.cox * 1e-15 * pair.area

    # offset, procedural sizing section 1.5
    if offset:
        parts = {}
        for key, device, avt in (("pair", pair, offset["avt_pmos_mv_um"]),
                                 ("sinks", sinks, offset["avt_nmos_mv_um"]),
                                 ("loads", loads, offset["avt_pmos_mv_um"])):
            scale = math.sqrt(2.0 / device.area)
            sigma_vt = avt * scale
            sigma_beta = offset["abeta_pct_um"] / 100.0 * scale
            parts[key] = math.hypot(device.gm / gm1 * sigma_vt,
                                    device.drain_current / gm1 * 1e3 * sigma_beta)
        figures["offset_parts"] = parts
        figures["offset"] = math.sqrt(sum(v**2 for v in parts.values()))

    return Sizing(devices, figures)
