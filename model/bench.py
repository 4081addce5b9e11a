import math
import re

import numpy as np

from . import decks, gain, ngspice, noise, offset, settling, spectrum
from .errors import ModelError
from .project import ROOT, measure

STAGE_CORNERS = ("tt", "ss_cold", "ss_hot")
OTA_CELL = ROOT / "ip" / "kaofold_ota.spice"

# each sink and load finger mirrors the bias generator's 10 uA reference finger
REFERENCE_CURRENT = 10e-6

MISMATCH_SEED = 20
DEVICE_PAIRS = 100
CAPACITOR_SETS = 200
CURRENT_SCALES = (0.1, 4.1)

FIT_SPAN = 0.85
OUTPUT_GRID = np.linspace(-0.88, 0.88, 177)
INPUT_GRID = np.linspace(-0.45, 0.45, 451)
# The boosted OTA's transfer is flat over most of the range and turns sharply at its ends at
# 1.62 V and 85 C, where an 11th-order fit missed it by 2.5% of its span.
FIT_ORDER = 15
HALF_SCALE_STEP = 0.5
FULL_SCALE_STEP = 0.8
GAIN_RANGE = 0.8
COMMON_MODE_LIMIT_MV = 30

# coherent record at about 1 MHz, 0.8 V of differential output amplitude
RATE = 2.5e6
SAMPLES = 1024
CYCLES = 409
OUTPUT_AMPLITUDE = 0.8

AMPLIFY_END = 195e-9
NOMINAL_GAIN = 2.0


# devices of the offset expression, from the schematic of the OTA

def ota_devices(text=None):
    """Fingers of the pair, sinks and loads: count, model, width and length of each group."""
    text = OTA_CELL.read_text() if text is None else text
    groups = {}
    for key, prefix in (("pair", "xm1_"), ("sinks", "xm3_"), ("loads", "xm9_")):
        found = re.findall(rf"^{prefix}\d+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+w=([\d.]+)\s+l=([\d.]+)",
                           text, re.MULTILINE | re.IGNORECASE)
        if not found:
            raise ModelError(f"{OTA_CELL}: no {prefix}* fingers")
        if len(set(found)) != 1:
            raise ModelError(f"{OTA_CELL}: the {prefix}* fingers differ")
        model, width, length = found[0]
        groups[key] = {"fingers": len(found), "model": model, "w": float(width),
                       "l": float(length)}
    return groups


def feedback_unit(netlist_text):
    """Width and length of the feedback capacitor xcfa_p in the switch network."""
    match = re.search(r"^xcfa_p\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)",
                      netlist_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ModelError("the netlist has no cap_mim_m3_1 xcfa_p in the switch network")
    return float(match.group(1)), float(match.group(2))


# block runs

def common_mode_checked(text, source):
    values = ngspice.printed(text, ["vocm_error_mv"], source)
    if abs(values["vocm_error_mv"]) > COMMON_MODE_LIMIT_MV:
        raise ModelError(f"{source}: output common mode {values['vocm_error_mv']:.1f} mV off "
                         "VDD/2, so the operating point is off")


def run_ota(corner):
    text = ngspice.run(corner.folder, "ota", decks.ota(corner.header, corner.netlist))
    common_mode_checked(text, "ota")
    transfer = ngspice.table(corner.folder / "ota_transfer.txt", ["v(vid)", "vod"])
    currents = ngspice.table(corner.folder / "ota_current.txt", ["v(vid)", "iout"])
    capacitance = ngspice.printed(text, ["cin_p", "cin_n"], "ota")
    passes = [{name: column[table["time"] > decks.RAMP_US * 1e-6] for name, column in table.items()}
              for table in (transfer, currents)]
    vod = OUTPUT_GRID
    vid = gain.average_passes(passes[0]["vod"], passes[0]["v(vid)"], vod)
    current = gain.average_passes(passes[1]["v(vid)"], passes[1]["iout"], INPUT_GRID)
    return {
        "vid": vid,
        "vod": vod,
        "current": settling.OutputCurrent(INPUT_GRID, current),
        "cin_p": capacitance["cin_p"],
        "cin_n": capacitance["cin_n"],
    }


def run_switches(corner):
    text = ngspice.run(corner.folder, "switches", decks.switches(corner.header, corner.netlist))
    names = [f"c_{name}" for name, *_ in decks.CAPACITOR_RUNS]
    names += [f"cx_{side}_{name}" for name, _ in decks.SUMMING_RUNS for side in ("p", "n")]
    values = ngspice.printed(text, names, "switches")
    ron = ngspice.table(corner.folder / "switch_ron.txt", ["ron_p", "ron_n"])
    values["level"] = ron["v-sweep"]
    values["ron_p"] = ron["ron_p"]
    values["ron_n"] = ron["ron_n"]
    return values


def half_circuits(switches, ota):
    """(ratio Cs/Cf, beta) of each half circuit, for feedback capacitors a and b.

    The p half (Cs_p, Cf_p) sums at xn, whose OTA input capacitance is that of xn.
    """
    halves = {}
    for feedback in ("a", "b"):
        halves[feedback] = []
        for side, summing, cin in (("p", "n", ota["cin_n"]), ("n", "p", ota["cin_p"])):
            cs = switches[f"c_cs_{side}"]
            cf = switches[f"c_cf{feedback}_{side}"]
            total = switches[f"cx_{side}_{feedback}"] + cin
            halves[feedback].append((cs / cf, gain.feedback_factor(cf, total)))
    return halves


def gain_errors(halves, a0):
    return {feedback: gain.differential_gain_error(pairs, a0, NOMINAL_GAIN)
            for feedback, pairs in halves.items()}


def static_gain_error(coefficients, halves, step):
    """Gain error of the static closed-loop transfer between inputs of +-step/2, worse of the
    two feedback capacitors. The stage testbench applies a step of 0.5 V, the full-scale one 0.8 V."""
    errors = {}
    for feedback, pairs in halves.items():
        gains = []
        for ratio, beta in pairs:
            high = gain.static_output(step / 2, ratio, beta, coefficients, FIT_SPAN)
            low = gain.static_output(-step / 2, ratio, beta, coefficients, FIT_SPAN)
            gains.append((high - low) / step)
        errors[feedback] = abs(np.mean(gains) / NOMINAL_GAIN - 1)
    return worst_gain_error(errors)


def lowest_gain_figures(coefficients, vod):
    """Lowest incremental gain of the OTA over the whole differential output range."""
    reach = gain.fitted_reach(vod, FIT_SPAN)
    lowest, output = gain.lowest_incremental_gain(coefficients, reach, GAIN_RANGE)
    return {"gain_min_db": 20 * math.log10(lowest), "gain_min_vod_v": output}


def worst_gain_error(errors):
    return max(errors.values())


def amplify_start(delays):
    """The amplify phase starts once p2 has risen and xr has released the inputs."""
    return max(delays["p2"], delays["xr"])


def run_loop(corner):
    text = ngspice.run(corner.folder, "loop", decks.loop(corner.header, corner.netlist))
    common_mode_checked(text, "loop")
    try:
        frequency, loop_gain = measure.probe_gain(str(corner.folder), "loop_amplify",
                                                  differential=True)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    return settling.fit_loop(frequency, loop_gain)


def run_noise(corner):
    text = ngspice.run(corner.folder, "noise", decks.noise(corner.header, corner.netlist))
    common_mode_checked(text, "noise")
    table = ngspice.table(corner.folder / "ota_noise.txt", ["inoise_spectrum"])
    return table["frequency"], np.abs(table["inoise_spectrum"])


def run_clock(corner):
    ngspice.run(corner.folder, "clock", decks.clock(corner.header, corner.netlist))
    table = ngspice.table(corner.folder / "clock.txt", ["v(clk)", "v(p2)", "v(xr)"])
    return clock_delay(table, corner.vdd, "v(p2)", "v(xr)")


def clock_delay(table, vdd, p2="v(p2)", xr="v(xr)"):
    """Delays from the last falling clk edge at the pin to p2 rising and to xr falling."""
    time = table["time"]
    falling = measure.crossings(time, table["v(clk)"], vdd / 2, rising=False)
    p2_rising = measure.crossings(time, table[p2], vdd / 2, rising=True)
    xr_falling = measure.crossings(time, table[xr], vdd / 2, rising=False)
    for edge in falling[::-1]:
        p2_after = p2_rising[p2_rising > edge]
        xr_after = xr_falling[xr_falling > edge]
        if p2_after.size and xr_after.size:
            return {"p2": p2_after[0] - edge, "xr": xr_after[0] - edge}
    raise ModelError("no falling clk edge followed by p2 rising and xr falling")


def run_device_pairs(corner, header, groups, pair_current):
    devices = []
    polarity = {"pair": "p", "sinks": "n", "loads": "p"}
    currents = {"pair": pair_current / groups["pair"]["fingers"], "sinks": REFERENCE_CURRENT,
                "loads": REFERENCE_CURRENT}
    for key, group in groups.items():
        devices.append((key, group["model"], polarity[key], group["w"], group["l"], currents[key]))
    ngspice.run(corner.folder, "device_pairs",
                decks.device_pairs(header, devices, DEVICE_PAIRS, CURRENT_SCALES))
    columns = [f"v(g_{key}_{index})" for key in groups for index in range(2 * DEVICE_PAIRS)]
    table = ngspice.table(corner.folder / "device_pairs.txt", columns)
    scale = table["v-sweep"]
    results = {}
    for key, group in groups.items():
        gates = np.array([table[f"v(g_{key}_{index})"] for index in range(2 * DEVICE_PAIRS)])
        if polarity[key] == "p":
            gates = corner.vdd - gates
        current = currents[key] * scale
        slope = offset.nominal_slope(current, gates)
        deviations = [offset.pair_deviations(current, gates[2 * k], gates[2 * k + 1], slope)
                      for k in range(DEVICE_PAIRS)]
        vt, beta = zip(*deviations)
        results[key] = {
            "avt": offset.pelgrom(vt, group["w"], group["l"]),
            "abeta": offset.pelgrom(beta, group["w"], group["l"]),
            "i_over_gm": float(np.interp(1.0, scale, slope)),
            "current": currents[key] * group["fingers"],
        }
    return results


def run_capacitor_sets(corner, header, width, length):
    text = ngspice.run(corner.folder, "capacitor_sets",
                       decks.capacitor_sets(header, width, length, CAPACITOR_SETS))
    names = [f"c_{unit}_{index}" for index in range(CAPACITOR_SETS)
             for unit in ("ap", "an", "bp", "bn")]
    values = ngspice.printed(text, names, "capacitor_sets")
    deltas = []
    for index in range(CAPACITOR_SETS):
        a = 1 / values[f"c_ap_{index}"] + 1 / values[f"c_an_{index}"]
        b = 1 / values[f"c_bp_{index}"] + 1 / values[f"c_bn_{index}"]
        deltas.append(2 * (a - b) / (a + b))
    return float(np.sqrt(np.mean(np.square(deltas))))


# model figures

def offset_figures(groups, pairs, gm1):
    sigma = {}
    for key, group in groups.items():
        sigma[key] = (offset.pair_sigma(pairs[key]["avt"], group["w"], group["l"], group["fingers"]),
                      offset.pair_sigma(pairs[key]["abeta"], group["w"], group["l"],
                                        group["fingers"]))
    gm3 = pairs["sinks"]["current"] / pairs["sinks"]["i_over_gm"]
    gm9 = pairs["loads"]["current"] / pairs["loads"]["i_over_gm"]
    total, parts = offset.offset_sigma(
        gm1, pairs["pair"]["current"], *sigma["pair"],
        gm3, pairs["sinks"]["current"], *sigma["sinks"],
        gm9, pairs["loads"]["current"], *sigma["loads"])
    return total, parts


def sfdr_figures(coefficients, halves, delta_random, switches):
    """SFDR of a coherently sampled sine: compression, alternating feedback capacitors and the
    input switches' tracking, each alone and together."""
    ratio_a = np.mean([ratio for ratio, _ in halves["a"]])
    ratio_b = np.mean([ratio for ratio, _ in halves["b"]])
    beta_a = np.mean([beta for _, beta in halves["a"]])
    beta_b = np.mean([beta for _, beta in halves["b"]])
    ratio = (ratio_a + ratio_b) / 2
    _, ideal, slope = spectrum.coherent_sine(SAMPLES, CYCLES, OUTPUT_AMPLITUDE / ratio, RATE)

    # each input switch at its own level, p side up and n side down
    level = switches["level"]
    resistance_p = np.interp(ideal / 2, level, switches["ron_p"])
    resistance_n = np.interp(-ideal / 2, level, switches["ron_n"])
    sampled = (spectrum.tracked(ideal / 2, slope / 2, resistance_p, switches["c_cs_p"])
               - spectrum.tracked(-ideal / 2, -slope / 2, resistance_n, switches["c_cs_n"]))

    def output(record, ratios, betas):
        first = gain.static_output(record, ratios[0], betas[0], coefficients, FIT_SPAN)
        second = gain.static_output(record, ratios[1], betas[1], coefficients, FIT_SPAN)
        return spectrum.alternate(first, second)

    beta = (beta_a + beta_b) / 2
    spread = (1 + delta_random / 2, 1 - delta_random / 2)
    alternating = (ratio_a * spread[0], ratio_b * spread[1])
    figures = {
        "sfdr_compression_db": spectrum.sfdr_db(output(ideal, (ratio, ratio), (beta, beta)), CYCLES),
        "sfdr_alternating_db": spectrum.sfdr_db(
            spectrum.alternate(alternating[0] * ideal, alternating[1] * ideal), CYCLES),
        "sfdr_tracking_db": spectrum.sfdr_db(sampled, CYCLES),
        "sfdr_db": spectrum.sfdr_db(output(sampled, alternating, (beta_a, beta_b)), CYCLES),
    }
    return figures


def model_step(ota, coefficients, loop, halves, delay, vin):
    ratio = np.mean([ratio for pairs in halves.values() for ratio, _ in pairs])
    beta = np.mean([beta for pairs in halves.values() for _, beta in pairs])
    final = gain.static_output(vin, ratio, beta, coefficients, FIT_SPAN)
    previous = gain.static_output(-vin, ratio, beta, coefficients, FIT_SPAN)
    omega0 = 2 * math.pi * settling.crossover_gain_bandwidth(loop)
    omega2 = 2 * math.pi * loop["f2"]
    doublet = None
    if loop["doublet"] is not None:
        doublet = tuple(2 * math.pi * value for value in loop["doublet"])

    # the outputs are shorted in the gap before phase 2, so the output starts from zero, while
    # the settling band stays a share of the change from the previous result, as on the stage
    # A slow booster had the whole hold phase to settle at the previous result and only the few
    # nanoseconds of the short to leave it, so a doublet's slow state starts there.
    time, value = settling.step_response(ota["current"], beta, ratio, coefficients, omega0, omega2,
                                         vin, 0.0, delay, AMPLIFY_END, doublet=doublet,
                                         held=previous)
    return time, value, final - previous


def write_table(path, names, columns):
    columns = [np.asarray(column, dtype=float) for column in columns]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# commands

def gain_command(corner):
    ota = run_ota(corner)
    switches = run_switches(corner)
    a0 = gain.open_loop_gain(ota["vid"], ota["vod"])
    coefficients, _ = gain.fit_odd_polynomial(ota["vid"], ota["vod"], FIT_SPAN, FIT_ORDER)
    halves = half_circuits(switches, ota)
    errors = gain_errors(halves, a0)
    figures = {
        "gain_error_pct": worst_gain_error(errors) * 100,
        "gain_error_a_pct": errors["a"] * 100,
        "gain_error_b_pct": errors["b"] * 100,
        "gain_error_halfscale_pct": static_gain_error(coefficients, halves, HALF_SCALE_STEP) * 100,
        "gain_error_fullscale_pct": static_gain_error(coefficients, halves, FULL_SCALE_STEP) * 100,
        "a0_db": 20 * math.log10(a0),
        "beta": np.mean([beta for pairs in halves.values() for _, beta in pairs]),
    }
    figures.update(lowest_gain_figures(coefficients, ota["vod"]))
    report(figures)


def bench_command(corner):
    stage_run = None
    if corner.name in STAGE_CORNERS:
        stage_run = ngspice.start(corner.folder, "stage", decks.stage(corner.header, corner.netlist))
    try:
        figures = bench_figures(corner, stage_run)
    finally:
        if stage_run is not None and stage_run[0].poll() is None:
            stage_run[0].kill()
            stage_run[0].wait()
    report(figures)


def bench_figures(corner, stage_run):
    figures = {}
    groups = ota_devices()

    # blocks at the corner
    ota = run_ota(corner)
    switches = run_switches(corner)
    loop = run_loop(corner)
    frequency, density = run_noise(corner)
    delays = run_clock(corner)
    header = corner.folder / "header_mismatch.spice"
    header.write_text(decks.mismatch_header(corner.header.read_text(), MISMATCH_SEED))
    pairs = run_device_pairs(corner, header, groups, ota["current"].slewing)
    width, length = feedback_unit(corner.netlist.read_text())
    delta_random = run_capacitor_sets(corner, header, width, length)

    # finite gain and compression
    a0 = gain.open_loop_gain(ota["vid"], ota["vod"])
    coefficients, _ = gain.fit_odd_polynomial(ota["vid"], ota["vod"], FIT_SPAN, FIT_ORDER)
    halves = half_circuits(switches, ota)
    errors = gain_errors(halves, a0)
    beta = np.mean([beta for pairs_ in halves.values() for _, beta in pairs_])
    figures["gain_error_model_pct"] = worst_gain_error(errors) * 100
    figures["gain_error_model_halfscale_pct"] = static_gain_error(coefficients, halves,
                                                                  HALF_SCALE_STEP) * 100
    figures["gain_error_model_fullscale_pct"] = static_gain_error(coefficients, halves,
                                                                  FULL_SCALE_STEP) * 100
    figures.update(lowest_gain_figures(coefficients, ota["vod"]))
    figures["a0_db"] = 20 * math.log10(a0)
    figures["beta"] = beta
    figures["cin_ff"] = (ota["cin_p"] + ota["cin_n"]) / 2 * 1e15

    # loop of the amplify phase
    figures["loop_gain_db"] = 20 * math.log10(loop["t0"])
    figures["a0_beta_db"] = 20 * math.log10(a0 * beta)
    figures["ugf_mhz"] = loop["ugf"] / 1e6
    figures["ugf_model_mhz"] = settling.loop_unity_gain(loop) / 1e6
    figures["f2_mhz"] = loop["f2"] / 1e6
    figures["loop_misfit"] = loop["wide_misfit"]
    figures["doublet_found"] = 0 if loop["doublet"] is None else 1
    if loop["doublet"] is not None:
        figures["doublet_pole_mhz"] = loop["doublet"][0] / 1e6
        figures["doublet_zero_mhz"] = loop["doublet"][1] / 1e6
    figures["pm_amplify_deg"] = loop["pm"]
    figures["slew_current_ua"] = ota["current"].slewing * 1e6
    figures["gm_ms"] = ota["current"].gm * 1e3
    figures["clk_to_p2_ns"] = delays["p2"] * 1e9
    figures["clk_to_xr_ns"] = delays["xr"] * 1e9
    delay = amplify_start(delays)

    # offset
    total, parts = offset_figures(groups, pairs, 2 * ota["current"].gm)
    figures["offset_model_mv"] = total * 1e3
    for key, value in parts.items():
        figures[f"offset_{key}_mv"] = value * 1e3
    figures["avt_pmos_mv_um"] = pairs["pair"]["avt"] * 1e3
    figures["avt_nmos_mv_um"] = pairs["sinks"]["avt"] * 1e3
    figures["abeta_pmos_pct_um"] = pairs["pair"]["abeta"] * 100
    figures["abeta_nmos_pct_um"] = pairs["sinks"]["abeta"] * 100

    # noise, an estimate from .noise and kT/C
    ratio = np.mean([ratio for pairs_ in halves.values() for ratio, _ in pairs_])
    cs = (switches["c_cs_p"] + switches["c_cs_n"]) / 2
    cf = np.mean([switches[f"c_cf{f}_{s}"] for f in "ab" for s in "pn"])
    sampled = noise.sampled_noise(corner.temperature, cs, cf)
    amplified = noise.amplifier_noise(frequency, density, beta, loop["ugf"], ratio)
    figures["noise_model_uv_rms"] = math.sqrt(sampled + amplified) * 1e6
    figures["noise_ktc_uv_rms"] = math.sqrt(sampled) * 1e6
    figures["noise_ota_uv_rms"] = math.sqrt(amplified) * 1e6
    figures["vn_1mhz_nv_rthz"] = noise.density_at(frequency, density, 1e6) * 1e9

    # spectrum
    figures["delta_cf_pct"] = delta_random * 100
    figures.update(sfdr_figures(coefficients, halves, delta_random, switches))

    # tables for the datasheet
    write_table(corner.folder / "ota_dc.txt", ["vid", "vod"], [ota["vid"], ota["vod"]])
    write_table(corner.folder / "model_noise.txt", ["frequency", "density"], [frequency, density])

    # settling against the transistors
    if stage_run is not None:
        ngspice.finish(corner.folder, "stage", stage_run)
        figures.update(stage_comparison(corner, ota, coefficients, loop, halves, delay))
    return figures


def stage_comparison(corner, ota, coefficients, loop, halves, delay):
    table = ngspice.table(corner.folder / "stage.txt",
                          measure.STAGE_COLUMNS + ["v(xdut.p1)", "v(xdut.p2)", "v(xdut.p1e)"])
    try:
        transistors = measure.stage_figures(table)
        vdd = float(np.mean(table["v(vdd)"][table["time"] > table["time"][-1] / 2]))
        group = measure.group_periods(measure.stage_periods(table, vdd), measure.GROUP)
    except measure.MeasureError as error:
        raise ModelError(f"stage: {error}") from None
    time = table["time"]
    into = table["v(inp)"] - table["v(inn)"]

    # both half-scale changes, the slower against the transistors' slower
    changes = []
    for start, end in (group[1], group[3]):
        vin = measure.sample(time, into, start)
        model_time, model_value, step = model_step(ota, coefficients, loop, halves, delay, vin)
        changes.append((start, end, model_time, model_value,
                        settling.settling_time(model_time, model_value, step)))
    t_model = max(change[-1] for change in changes)
    t_transistors = transistors["t_settle_ns"] * 1e-9

    # the last 1 V change, which the datasheet plots
    start, end, model_time, model_value, _ = changes[-1]
    inside = (time >= start) & (time <= end)
    since = time[inside] - start
    out = (table["v(outp)"] - table["v(outn)"])[inside]
    write_table(corner.folder / "model_step.txt", ["time", "vod_model", "vod_transistors"],
                [since, np.interp(since, model_time, model_value), out])
    p2 = measure.crossings(time, table["v(xdut.p2)"], vdd / 2, rising=True)
    p2 = p2[p2 > start]
    if not p2.size:
        raise ModelError("stage: p2 does not rise in the last half-scale change")
    return {
        "settle_error_pct": abs(t_model - t_transistors) / t_transistors * 100,
        "t_settle_model_ns": t_model * 1e9,
        "t_settle_transistors_ns": t_transistors * 1e9,
        "gain_error_transistors_halfscale_pct": transistors["gain_error_pct"],
        "gain_error_transistors_fullscale_pct": transistors["fullscale_gain_error_pct"],
        "clk_to_p2_transistors_ns": (p2[0] - start) * 1e9,
    }
