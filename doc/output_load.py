import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOOP_DECK = ROOT / "benches" / "loop.sp"

# row, then each instance of the loop testbench with its kit cell and the terminals that meet
# the output: d or s, both for a gate that is on, c for a capacitor
ROWS = [
    ("OTA cascode drains (``xm6``, ``xm8``)",
     [("xcore.xota.xm6", "nfet_01v8", "d"), ("xcore.xota.xm8", "pfet_01v8_lvt", "d")]),
    ("CMFB averaging capacitor (``xcap``)", [("xcore.xcmfb.xcap", "cap_mim_m3_1", "c")]),
    ("CMFB output-side gate, off (``xmt1n``, ``xmt1p``)",
     [("xcore.xcmfb.xmt1n", "nfet_01v8_lvt", "s"), ("xcore.xcmfb.xmt1p", "pfet_01v8_lvt", "s")]),
    ("Output short, off (``xmn_short_out_p``)",
     [("xswitches.xmn_short_out_p", "nfet_01v8_lvt", "d")]),
    ("Feedback gate ``a`` nfet, on (``xmn_fa_out_p``)",
     [("xswitches.xmn_fa_out_p", "nfet_01v8_lvt", "ds")]),
    ("Feedback gate ``a`` pfet, on (``xmp_fa_out_p``)",
     [("xswitches.xmp_fa_out_p", "pfet_01v8_lvt", "ds")]),
    ("Feedback gate ``b``, off (``xmn_fb_out_p``, ``xmp_fb_out_p``)",
     [("xswitches.xmn_fb_out_p", "nfet_01v8_lvt", "s"),
      ("xswitches.xmp_fb_out_p", "pfet_01v8_lvt", "s")]),
    ("Reset gate of ``a``, off (``xmn_ra_out_p``, ``xmp_ra_out_p``)",
     [("xswitches.xmn_ra_out_p", "nfet_01v8_lvt", "d"),
      ("xswitches.xmp_ra_out_p", "pfet_01v8_lvt", "d")]),
    ("Hold-load gate, off (``xmn_hold_p``, ``xmp_hold_p``)",
     [("xswitches.xmn_hold_p", "nfet_01v8_lvt", "s"),
      ("xswitches.xmp_hold_p", "pfet_01v8_lvt", "s")]),
    ("Converter sampling switch, on",
     [("xloadp.xn", "nfet_01v8_lvt", "ds"), ("xloadp.xp", "pfet_01v8_lvt", "ds")]),
]

# capacitors behind the devices, listed apart from their total
CAPACITORS = [
    ("Converter array", [("xloadp.xc1", "cap_mim_m3_1", "c"), ("xloadp.xc2", "cap_mim_m3_1", "c")]),
    ("Feedback capacitor ``Cfa``, to the summing node",
     [("xswitches.xcfa_p", "cap_mim_m3_1", "c")]),
    ("Hold load ``xcd_p``, phase 1 only", [("xswitches.xcd_p", "cap_mim_m3_1", "c")]),
]

TERMINALS = {"d": ["cdd", "capbd"], "s": ["css", "capbs"]}
COMMON_MODE_LIMIT_MV = 30

CONFIG = """kind = "models"
kit = "sky130"

[models]
no_liberty = "a scratch run that prints the output load"

[library]
cells = ["kaofold_core", "kaofold_switches", "kaofold_clkgen"]
schematic = "ip/{cell}.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[bench]]
name = "output_load"
deck = "DECK"
"""


def label(instance):
    return "c_" + re.sub(r"\W", "_", instance)


def parameters(instance, cell, terminals):
    if terminals == "c":
        return [f"@c.{instance}.c1[capacitance]"]
    device = f"@m.{instance}.msky130_fd_pr__{cell}"
    return [f"{device}[{name}]" for terminal in terminals for name in TERMINALS[terminal]]


def deck(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = LOOP_DECK.read_text()
    body = text[:text.index(".control")]
    relative = Path("../" * len(folder.resolve().relative_to(ROOT).parts))
    body = body.replace(".include ../ip/", f".include {relative / 'ip'}/")
    body = body.replace(".include sar_load.spice",
                        f".include {relative / 'benches'}/sar_load.spice")
    lines = [".control", "set num_threads=1", "op",
             "let vocm_error_mv = ((v(ap) + v(an))/2 - v(vcm))*1000", "print vocm_error_mv"]
    for _, instances in ROWS + CAPACITORS:
        for instance, cell, terminals in instances:
            lines.append(f"let {label(instance)} = "
                         + " + ".join(parameters(instance, cell, terminals)))
            lines.append(f"print {label(instance)}")
    lines += [".endc", ".end", ""]
    first = "kaofold output load, loop testbench in the amplify phase\n"
    (folder / "output_load.sp").write_text(first + body.split("\n", 1)[1] + "\n".join(lines))
    (folder / "output_load.toml").write_text(
        CONFIG.replace("DECK", str((folder / "output_load.sp").resolve().relative_to(ROOT))))


def read(log):
    values = {}
    for line in Path(log).read_text().splitlines():
        match = re.match(r"^\s*(c_\w+|vocm_error_mv)\s*=\s*(\S+)", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                sys.exit(f"output_load: {log}: unreadable value for {match.group(1)}")
    return values


def table(log):
    """Rows of femtofarads on outp from the run's log, the devices' total after them."""
    values = read(log)
    error = values.get("vocm_error_mv")
    if error is None or not abs(error) <= COMMON_MODE_LIMIT_MV:
        sys.exit(f"output_load: {log} gives no output common mode within "
                 f"{COMMON_MODE_LIMIT_MV} mV of vcm, so the operating point is off")

    def femtofarads(instances):
        missing = [instance for instance, *_ in instances if label(instance) not in values]
        if missing:
            sys.exit(f"output_load: {log} prints no value for {', '.join(missing)}")
        total = sum(values[label(instance)] for instance, *_ in instances) * 1e15
        if not total > 0:
            sys.exit(f"output_load: {log} gives no positive capacitance for {instances[0][0]}")
        return total

    rows = [(row, femtofarads(instances)) for row, instances in ROWS]
    rows.append(("Total of the devices above", sum(value for _, value in rows)))
    rows += [(row, femtofarads(instances)) for row, instances in CAPACITORS]
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Capacitance that the devices put on outp in the amplify phase.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("deck").add_argument("folder")
    commands.add_parser("table").add_argument("log")
    args = parser.parse_args(argv)
    if args.command == "deck":
        deck(args.folder)
    else:
        for row, value in table(args.log):
            print(f"{row:70s} {value:7.1f}")


if __name__ == "__main__":
    main()
