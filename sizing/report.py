ORDER = ("M1/M2", "M3/M4", "M5/M6", "M7/M8", "M9/M10", "MB1", "MB1F", "MB1C")
REPORT_LENGTHS_IF = 1.0


def _early_row(label, table):
    if not hasattr(table, "lengths"):
        return f"  {label:<24}{table.ua:g}"
    index = min(range(table.inversions.size),
                key=lambda k: abs(table.inversions[k] - REPORT_LENGTHS_IF))
    values = " ".join(f"{u:6.2f}" for u in table.ua[:, index])
    return f"  {label:<24}{values}   (IF {table.inversions[index]:g})"


def fit_table(models, ut, config=None):
    lines = [f"EKV parameters (UT = {ut * 1e3:g} mV, IS = 2 n^2 Kp UT^2 W/L, gds = ID/(Ua L))",
             f"{'device':<26}{'Kp uA/V2':>10}{'n':>7}{'gm/ID window':>15}{'max error':>11}"]
    for model in models.values():
        if model.window:
            window = f"{model.window[0]:g} to {model.window[1]:g}"
            error = f"{model.fit_error * 100:.1f}%"
        else:
            window, error = "typed in", "-"
        lines.append(f"{model.model or model.polarity:<26}{model.kp * 1e6:>10.1f}{model.n:>7.3f}"
                     f"{window:>15}{error:>11}")
    lengths = next((m.early.lengths for m in models.values() if hasattr(m.early, "lengths")), None)
    if lengths is None:
        lines.append("Ua V/um")
    else:
        lines.append("Ua V/um at L um " + " ".join(f"{l:6g}" for l in lengths))
    for model in models.values():
        name = model.model or model.polarity
        bias = f", |VDS| {config['drain_v']:g} V" if config else ""
        lines.append(_early_row(name.replace("sky130_fd_pr__", "") + bias, model.early))
        if model.pair_early:
            lines.append(_early_row(name.replace("sky130_fd_pr__", "")
                                    + f", |VDS| {config['pair_drain_v']:g} V", model.pair_early))
    return "\n".join(lines)


def _op(device):
    return "-" if device.gm_op is None else f"{device.gm_op * 1e6:.0f}"


def device_table(sizing):
    lines = [f"{'device':<8}{'type':<6}{'ID uA':>8}{'IF':>8}{'gm uS':>9}{'gm/ID':>7}{'W/L':>9}"
             f"{'L um':>7}{'W um':>8}{'Ua V/um':>9}{'gm op':>8}  set by"]
    for name in ORDER:
        device = sizing.devices.get(name)
        if device is None:
            continue
        lines.append(f"{name:<8}{device.polarity:<6}{device.drain_current * 1e6:>8.1f}"
                     f"{device.inversion:>8.3g}{device.gm * 1e6:>9.1f}"
                     f"{device.gm / device.drain_current:>7.2f}{device.w_over_l:>9.2f}"
                     f"{device.length:>7.2f}{device.width:>8.1f}{device.ua:>9.2f}"
                     f"{_op(device):>8}  {device.set_by}")
    if "MB1F" in sizing.devices:
        lines.append("MB1F is the fixed part of the tail and MB1C the part driven by the CMFB.")
    return "\n".join(lines)


def summary(sizing, offset=None, budget=None):
    f = sizing.figures
    lines = [f"I0 = {f['i0'] * 1e6:.1f} uA, I1 = {f['i1'] * 1e6:.1f} uA, gm1 = {f['gm1'] * 1e6:.1f} uS",
             f"Rup = {f['r_up'] / 1e6:.1f} Mohm, Rdown = {f['r_down'] / 1e6:.1f} Mohm, "
             f"Rout = {f['r_out'] / 1e6:.2f} Mohm (target {f['rout_target'] / 1e6:.2f}), "
             f"A0 = {f['a0_db']:.1f} dB"]
    if "cin" in f:
        line = f"Cin = {f['cin'] * 1e12:.3f} pF per side ({f.get('cin_source', 'two thirds of Cox W L')})"
        if budget:
            state = "over" if f["cin"] > budget["cin_pf"] * 1e-12 else "within"
            line += f", {state} the {budget['cin_pf']:g} pF budget"
        lines.append(line)
    if "fold_pole" in f:
        lines.append(f"folding node = {f['fold_capacitance'] * 1e12:.2f} pF (css of M5, cdd of M1 and M3), "
                     f"pole gm5/(2 pi C) = {f['fold_pole'] / 1e6:.0f} MHz")
    if "offset" in f:
        parts = f["offset_parts"]
        lines.append(f"offset sigma = {f['offset']:.3f} mV (pair {parts['pair']:.3f}, "
                     f"sinks {parts['sinks']:.3f}, loads {parts['loads']:.3f} mV) with "
                     f"AVT {offset['avt_pmos_mv_um']:g} mV um pfet, {offset['avt_nmos_mv_um']:g} mV um nfet "
                     f"and Abeta {offset['abeta_pct_um']:g} % um")
    return "\n".join(lines)
