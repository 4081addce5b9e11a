"""Regions of the CMFB pairs and tails, from the two tables that benches/cmfb_range.sp writes."""

import math
import os
import sys

PAIRS = ("xmas", "xmar", "xmbs", "xmbr")
TAILS = ("xmat", "xmbt")
DEVICES = PAIRS + TAILS
QUANTITIES = ("vgs", "vth", "vds", "vdsat", "id")
NODES = ("outp", "outn", "sa", "sense_level")
SWING_MV = tuple(range(0, 401, 50))
COMMON_MV = (-100, -30, 30, 100)
SENSE_TOLERANCE = 1e-3


class RangeError(Exception):
    pass


def device_column(device, quantity):
    return f"@m.xcmfb.{device}.msky130_fd_pr__nfet_01v8[{quantity}]"


# tables written by wrdata

def read_table(path):
    """Return the columns of a wrdata table as a dict of lists, keyed by vector name."""
    if not os.path.isfile(path):
        raise RangeError(f"{path}: no such table")
    with open(path) as handle:
        names = [name.lower() for name in handle.readline().split()]
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise RangeError(f"{path}:{number}: {len(fields)} values for {len(names)} names")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise RangeError(f"{path}:{number}: unreadable line") from None
            if not all(math.isfinite(value) for value in values):
                raise RangeError(f"{path}:{number}: a value is not finite")
            rows.append(values)
    if not names or not rows:
        raise RangeError(f"{path}: empty table")
    table = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    required = list(NODES) + [device_column(d, q) for d in DEVICES for q in QUANTITIES]
    for name in required:
        if name not in table:
            raise RangeError(f"{path}: no column {name}")
    return table


def pick_rows(table, sweep, wanted_mv, path):
    """Rows of the table whose sweep value, in mV, is one of wanted_mv, in that order."""
    index_of = {}
    for index, value in enumerate(table[sweep]):
        index_of.setdefault(round(value * 1000), index)
    rows = []
    for level in wanted_mv:
        if level not in index_of:
            raise RangeError(f"{path}: no row at {sweep} = {level} mV")
        index = index_of[level]
        rows.append({name: column[index] for name, column in table.items()})
    return rows


# regions

def region(vgs, vth, vds, vdsat):
    if vgs < vth:
        return "subthreshold"
    if vds < vdsat:
        return "triode"
    return "saturation"


def evaluate(rows):
    """One result per output condition, with each device's region and margins in volts."""
    results = []
    for row in rows:
        for gate in ("sa",):
            if abs(row[gate] - row["sense_level"]) > SENSE_TOLERANCE:
                raise RangeError(f"{gate} sits {1e3 * (row[gate] - row['sense_level']):.1f} mV off "
                                 f"its level at outp {row['outp']:.3f} V, outn {row['outn']:.3f} V")
        devices = {}
        for device in DEVICES:
            vgs, vth, vds, vdsat, current = (row[device_column(device, q)] for q in QUANTITIES)
            devices[device] = {
                "region": region(vgs, vth, vds, vdsat),
                "drain_margin": vds - vdsat,
                "gate_overdrive": vgs - vth,
                "current": current,
            }
        results.append({"outp": row["outp"], "outn": row["outn"], "sense": row["sa"],
                        "devices": devices})
    return results


def closest(results, devices):
    """The condition with the smallest vds - vdsat among devices, and the devices that share it."""
    result, device = min(((result, device) for result in results for device in devices),
                         key=lambda pair: pair[0]["devices"][pair[1]]["drain_margin"])
    margin = result["devices"][device]["drain_margin"]
    tied = [other for other in devices
            if abs(result["devices"][other]["drain_margin"] - margin) < 1e-4]
    return result, tied


# report

def format_table(results):
    cell = 20
    lines = ["cell: region, vds - vdsat (mV)",
             f"{'outp (V)':>9}{'outn (V)':>9}{'sa (V)':>8}  "
             + "".join(f"{device:<{cell}}" for device in DEVICES).rstrip()]
    for result in results:
        cells = []
        for device in DEVICES:
            entry = result["devices"][device]
            cells.append(f"{entry['region'] + ' ' + format(1e3 * entry['drain_margin'], '.1f'):<{cell}}")
        lines.append(f"{result['outp']:9.3f}{result['outn']:9.3f}{result['sense']:8.3f}  "
                     + "".join(cells).rstrip())
    return "\n".join(lines)


def summary(results):
    lines = []
    for label, devices in (("pair", PAIRS), ("tail", TAILS)):
        result, tied = closest(results, devices)
        entry = result["devices"][tied[0]]
        lines.append(f"smallest {label} margin: {' and '.join(tied)} at outp {result['outp']:.3f} V, "
                     f"outn {result['outn']:.3f} V, vds - vdsat {1e3 * entry['drain_margin']:.1f} mV, "
                     f"vgs - vth {1e3 * entry['gate_overdrive']:.1f} mV")
    weak = sorted({device for result in results for device in DEVICES
                   if result["devices"][device]["region"] == "subthreshold"})
    if weak:
        lines.append(f"below vth in some condition: {' '.join(weak)}")
    return lines


def drain_limited(results):
    return [(result, device) for result in results for device in DEVICES
            if result["devices"][device]["drain_margin"] < 0]


def run(directory):
    swing_path = os.path.join(directory, "cmfb_range_swing.txt")
    common_path = os.path.join(directory, "cmfb_range_common.txt")
    swing = read_table(swing_path)
    common = read_table(common_path)
    rows = pick_rows(swing, "v-sweep", SWING_MV, swing_path)
    rows += pick_rows(common, "v-sweep", COMMON_MV, common_path)
    return evaluate(rows)


def main(arguments):
    if len(arguments) != 1:
        print("usage: cmfb_range.py RUN_DIRECTORY", file=sys.stderr)
        return 2
    try:
        results = run(arguments[0])
    except RangeError as error:
        print(f"cmfb_range: {error}", file=sys.stderr)
        return 1
    print(format_table(results))
    print()
    for line in summary(results):
        print(line)
    failures = drain_limited(results)
    for result, device in failures:
        entry = result["devices"][device]
        print(f"cmfb_range: {device} has vds below vdsat at outp {result['outp']:.3f} V, "
              f"outn {result['outn']:.3f} V ({1e3 * entry['drain_margin']:.1f} mV)", file=sys.stderr)
    if failures:
        return 1
    print("every pair and tail device has vds above vdsat")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
