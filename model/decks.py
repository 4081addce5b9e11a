import re

from .errors import ModelError
from .project import ROOT

SAR_LOAD = ROOT / "benches" / "sar_load.spice"
STAGE_DECK = ROOT / "benches" / "stage.sp"
STAGE_CELL = ROOT / "ip" / "kaofold_stage.spice"

RAMP_US = 20

# amplify phase, static, gates through 50 ohm
AMPLIFY_GATES = """vp1 p1s 0 0
vp1b p1bs 0 {vdd}
vp2 p2s 0 {vdd}
vp2b p2bs 0 0
rp1 p1s p1 50
rp1b p1bs p1b 50
rp2 p2s p2 50
rp2b p2bs p2b 50
"""

CONTROL_START = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""



def operating_point(outp="outp", outn="outn"):
    """An operating point that prints its output common mode, which the model checks."""
    return f"""op
let vocm_error_mv = ((v({outp}) + v({outn}))/2 - v(vcm))*1000
print vocm_error_mv
"""


def includes(header, netlist, *more):
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in more]
    return "\n".join(lines) + "\n"


def ota(header, netlist, sweep_v=0.97, force_v=0.5, ramp_us=RAMP_US, frequency=1e6):
    """The core alone in the amplify phase: dc transfer, output current and input capacitance.

    The transfer is swept on the output through a servo onto the input difference. Then the
    outputs and the tail gate are held at the levels of the balanced operating point, and the
    input difference is forced, which gives the output current and the input capacitance.
    Both sweeps are slow ramps down and up in a transient, after a first ramp from rest that
    is left out, and the two passes are averaged, because a dc sweep of the core falls back to gmin stepping at every point in the
    HSPICE-compatible mode that signoff runs ngspice in.
    """
    ramp = ramp_us
    return f"""kaofold model, ota transfer, output current and input capacitance
{includes(header, netlist)}
vdd vdd 0 {{vdd}}
iref vdd ibias 10u

{AMPLIFY_GATES}
* input difference from a servo on the output, or forced
* The servo has a loop gain near 400 and a pole at 1 GHz, so it crosses over near 100 MHz,
* well below its own pole and well above the ramps. Its target stops just past the fitted
* span.
vtarget target 0 pwl(0 0 {ramp}u {sweep_v} {3 * ramp}u -{sweep_v} {5 * ramp}u {sweep_v})
bservo servo 0 v=0.1*(v(target)-v(outp)+v(outn))
rservo servo vid 1k
cservo vid 0 0.16p
vforce force 0 dc 0 ac 0 pwl(0 0 {ramp}u {force_v} {3 * ramp}u -{force_v} {5 * ramp}u {force_v})
rforce force vid 1e12
exp xp vicm vid 0 0.5
exn xn vicm vid 0 -0.5

* common-mode servo on the tail gate, or the gate held
ecm cms 0 vol='0.6 + 100*((v(outp) + v(outn))/2 - v(vcm))'
rcms cms cmi 1
vcmi cmi_held 0 0
rcmi cmi_held cmi 1e12

* outputs free, or held at the balanced level
vholdp holdp 0 0
vholdn holdn 0 0
rholdp holdp outp 1e12
rholdn holdn outn 1e12

xdut vdd 0 ibias xp xn outp outn vcm vicm cmo cmi p1 p1b p2 p2b kaofold_core

* tighter tolerances than these stall the ramp near full output at ss_hot
* Gear integration, because trapezoidal steps rang on the common-mode servo near full output
* and the ramp crawled at 10 ps steps until the servo lost the outputs.
.options method=gear reltol=1e-5 vntol=1e-8 abstol=1e-12
{CONTROL_START}
{operating_point()}
let cmi_level = v(cmi)
let out_level = v(vcm)
set cmi_level = "$&cmi_level"
set out_level = "$&out_level"

tran 10n {5 * ramp}u 0 50n
let vod = v(outp) - v(outn)
wrdata ota_transfer.txt v(vid) vod

alter vcmi dc = $cmi_level
alter rcmi = 1
alter rcms = 1e12
alter vholdp dc = $out_level
alter vholdn dc = $out_level
alter rholdp = 1m
alter rholdn = 1m
alter rforce = 1
alter rservo = 1e12
tran 10n {5 * ramp}u 0 50n
let iout = (i(vholdp) - i(vholdn))/2
wrdata ota_current.txt v(vid) iout

alter @vforce[acmag] = 1
ac lin 1 {frequency:g} {frequency:g}
let cin_p = abs(imag(i(exp)))/(2*pi*frequency*0.5)
let cin_n = abs(imag(i(exn)))/(2*pi*frequency*0.5)
print cin_p cin_n
.endc
.end
"""


# gates of the switch network: name, its complement, and the selects that turn it on
SWITCH_GATES = [("p1", "p1b"), ("p1e", "p1eb"), ("p2", "p2b"), ("fa", "fab"), ("fb", "fbb"),
                ("fax", None), ("fbx", None), ("xr", None), ("ra", "rab"), ("rb", "rbb")]


def _gate_sources():
    lines = []
    for gate, complement in SWITCH_GATES:
        lines.append(f"vsel_{gate} sel_{gate} 0 0")
        lines.append(f"e{gate} {gate} 0 sel_{gate} 0 {{vdd}}")
        if complement:
            lines.append(f"e{complement} {complement} 0 vdd {gate} 1")
    return "\n".join(lines) + "\n"


def _select(on):
    lines = []
    for gate, _ in SWITCH_GATES:
        lines.append(f"alter vsel_{gate} dc = {1 if gate in on else 0}")
    return "\n".join(lines) + "\n"


# static configurations of the capacitor measurements: gates on, port driven, current read
CAPACITOR_RUNS = [
    ("cs_p", ("p1", "p1e"), ["vinp"], "vvicm"),
    ("cs_n", ("p1", "p1e"), ["vinn"], "vvicm"),
    ("cfa_p", ("fa", "fax"), ["voutp"], "vxn"),
    ("cfa_n", ("fa", "fax"), ["voutn"], "vxp"),
    ("cfb_p", ("fb", "fbx"), ["voutp"], "vxn"),
    ("cfb_n", ("fb", "fbx"), ["voutn"], "vxp"),
]

# summing nodes in the amplify phase with one feedback capacitor, driven in antiphase
SUMMING_RUNS = [
    ("a", ("p2", "fa", "fax", "rb")),
    ("b", ("p2", "fb", "fbx", "ra")),
]


def switches(header, netlist, frequency=1e6, level_span=0.3):
    """The switch network alone: its capacitors, the summing nodes, and the input switch."""
    runs = []
    for name, on, driven, reader in CAPACITOR_RUNS:
        drive = "\n".join(f"alter @{source}[acmag] = 1" for source in driven)
        quiet = "\n".join(f"alter @{source}[acmag] = 0" for source in driven)
        runs.append(f"""{_select(on)}{drive}
ac lin 1 {frequency:g} {frequency:g}
let c_{name} = abs(imag(i({reader})))/(2*pi*frequency)
print c_{name}
{quiet}
""")
    for name, on in SUMMING_RUNS:
        runs.append(f"""{_select(on)}alter @vxp[acmag] = 0.5
alter @vxn[acmag] = 0.5
alter @vxn[acphase] = 180
ac lin 1 {frequency:g} {frequency:g}
let cx_p_{name} = abs(imag(i(vxn)))/(2*pi*frequency*0.5)
let cx_n_{name} = abs(imag(i(vxp)))/(2*pi*frequency*0.5)
print cx_p_{name} cx_n_{name}
alter @vxp[acmag] = 0
alter @vxn[acmag] = 0
""")
    runs = "\n".join(runs)
    return f"""kaofold model, switch network capacitors and input switch
{includes(header, netlist)}
vdd vdd 0 {{vdd}}
vss vss 0 0

* ports at their operating levels
vinp inp level_in dc 0 ac 0
vinn inn level_in dc 0 ac 0
vmid mid 0 {{vdd/2}}
vlevel level_in mid 0
voutp outp 0 dc {{vdd/2}} ac 0
voutn outn 0 dc {{vdd/2}} ac 0
vvcm vcm 0 {{vdd/2}}
vvicm vicm 0 {{vdd/8}}
vxp xp 0 dc {{vdd/8}} ac 0
vxn xn 0 dc {{vdd/8}} ac 0

{_gate_sources()}
xsw vdd vss inp inn xp xn outp outn vcm vicm p1 p1b p1e p1eb p2 p2b fa fab fb fbb fax fbx xr ra rab
+ rb rbb kaofold_switches

* The output short's inner nodes sit between open gates in most selections, and at the cold
* corners their leakage is too small for an operating point, so every node gets 1 Tohm to
* ground, about six million times the impedance of 1 pF at the measuring frequency.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 rshunt=1e12
{CONTROL_START}
{runs}
* input switch against signal level, with the bottom plates shorted for a dc path
{_select(("p1", "p2"))}alter vinp dc = 5m
alter vinn dc = -5m
dc vlevel -{level_span} {level_span} 0.01
let ron_p = abs((v(inp) - v(xsw.bottom_p))/i(vinp))
let ron_n = abs((v(xsw.bottom_n) - v(inn))/i(vinp))
wrdata switch_ron.txt ron_p ron_n
.endc
.end
"""


def loop(header, netlist):
    """Differential loop gain of the amplify phase, feedback capacitor a, by Tian probes."""
    return f"""kaofold model, amplify-phase loop gain
{includes(header, netlist, SAR_LOAD)}
vdd vdd 0 {{vdd}}
ibias vdd ibias 10u

* static gates, amplify phase with feedback capacitor a, b in reset
vp1 p1 0 0
vp1b p1b 0 {{vdd}}
vp1e p1e 0 0
vp1eb p1eb 0 {{vdd}}
vp2 p2 0 {{vdd}}
vp2b p2b 0 0
vfa fa 0 {{vdd}}
vfab fab 0 0
vfb fb 0 0
vfbb fbb 0 {{vdd}}
vra ra 0 0
vrab rab 0 {{vdd}}
vrb rb 0 {{vdd}}
vrbb rbb 0 0

vinp inp_source 0 {{vdd/2}}
vinn inn_source 0 {{vdd/2}}
rinp inp_source inp 100
rinn inn_source inn 100

xcore vdd 0 ibias xp xn ap an vcm vicm cmfb cmfb p1 p1b p2 p2b kaofold_core
xswitches vdd 0 inp inn xp xn bp bn vcm vicm p1 p1b p1e p1eb p2 p2b fa fab fb fbb fa fb 0 ra rab rb
+ rbb kaofold_switches

* the cmfb sense node set through 1 Gohm where the refresh leaves it in steady state, and
* the floating inputs through 1 Tohm
* The boosted OTA puts the loop's dominant pole near 1 kHz, so the sweep starts at 100 Hz, and
* the inputs' bias must stay open down there.
bsense sense_level 0 v=v(xcore.vcb)+(v(ap)+v(an))/2-v(vcm)
rsensea sense_level xcore.sa 1e9
rdcp xp vicm 1e12
rdcn xn vicm 1e12

* converter array, tracking
vsar sar_clk 0 0
vsarb sar_clkb 0 {{vdd}}
vref sar_ref 0 {{vdd/2}}
xloadp vdd 0 bp sar_clk sar_clkb sar_ref sar_load
xloadn vdd 0 bn sar_clk sar_clkb sar_ref sar_load

* tian probes in anti-phase
vprobep bp ap dc 0 ac 1
vproben bn an dc 0 ac 1 180
iprobep 0 bp dc 0 ac 0
iproben 0 bn dc 0 ac 0 180

{CONTROL_START}
{operating_point('ap', 'an')}
ac dec 40 100 10g
wrdata loop_amplify_v.txt v(bp) v(bn) i(vprobep) i(vproben)
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
ac dec 40 100 10g
wrdata loop_amplify_i.txt v(bp) v(bn) i(vprobep) i(vproben)
.endc
.end
"""


def noise(header, netlist):
    """Input-referred noise density of the core in the amplify phase."""
    return f"""kaofold model, ota noise
{includes(header, netlist)}
vdd vdd 0 {{vdd}}
iref vdd ibias 10u

{AMPLIFY_GATES}
* dc feedback holding the inputs at vicm, grounded above a few hertz
lfbp outp fbp 1e6
efbp fbp xdp vcm vicm 1
lfbn outn fbn 1e6
efbn fbn xdn vcm vicm 1
cfbp fbp 0 1
cfbn fbn 0 1

* common-mode servo on the tail gate
ecm cms 0 vol='0.6 + 100*((v(outp) + v(outn))/2 - v(vcm))'
lcm cms cmi 1e6
ccm cmi 0 1

vin in 0 dc 0 ac 1
einp xp xdn in 0 0.5
einn xn xdp in 0 -0.5

xdut vdd 0 ibias xp xn outp outn vcm vicm cmo cmi p1 p1b p2 p2b kaofold_core

* converter array
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

{CONTROL_START}
{operating_point()}
noise v(outp, outn) vin dec 20 1e4 1e9
setplot noise1
wrdata ota_noise.txt inoise_spectrum
.endc
.end
"""


def clock(header, netlist, stop_ns=640):
    """The clock generator driving the switch network, from a clock pin with real edges."""
    wires = "\n".join(f"cw_{net} {net} vss 20f" for net in
                      ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "fa", "fab", "fb", "fbb", "fax",
                       "fbx", "xr", "ra", "rab", "rb", "rbb"))
    return f"""kaofold model, clock generator delay
{includes(header, netlist)}
vdd vdd 0 {{vdd}}
vss vss 0 0

* clock and reset through 50 ohm, as in the stage testbench
vclk clk_source 0 pulse(0 {{vdd}} 10n 1n 1n 199n 400n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 5n 0 6n {{vdd}})
rrst rst_source rst_n 50

vin inp 0 {{vdd/2}}
vinn inn inp 0
vout outp 0 {{vdd/2}}
voutn outn outp 0
vcm vcm 0 {{vdd/2}}
vicm vicm 0 {{vdd/8}}
vx xp vicm 0
vxn xn vicm 0

xclkgen vdd vss clk rst_n p1 p1b p1e p1eb p2 p2b fa fab fb fbb fax fbx xr ra rab rb rbb
+ kaofold_clkgen
xswitches vdd vss inp inn xp xn outp outn vcm vicm p1 p1b p1e p1eb p2 p2b fa fab fb fbb fax fbx xr
+ ra rab rb rbb kaofold_switches

{wires}

.save v(clk) v(p1) v(p2) v(xr)
.tran 0.05n {stop_ns}n 0 0.1n

{CONTROL_START}run
wrdata clock.txt v(clk) v(p1) v(p2) v(xr)
.endc
.end
"""


def mismatch_header(header_text, seed):
    """A copy of the corner's header with mismatch on and the model's own seed."""
    if not re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", header_text, re.MULTILINE):
        raise ModelError("the header sets no MC_MM_SWITCH=0 to turn mismatch on from")
    if not re.search(r"^\.option\s+seed\s*=\s*\d+\s*$", header_text, re.MULTILINE):
        raise ModelError("the header sets no seed to replace")
    text = re.sub(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", header_text,
                  flags=re.MULTILINE)
    return re.sub(r"^\.option\s+seed\s*=\s*\d+\s*$", f".option seed={seed}", text,
                  flags=re.MULTILINE)


def device_pairs(header, devices, pairs, scales):
    """Diode-connected device pairs, each device its own instance, at a range of currents.

    devices: (name, model, polarity, w, l, current per device at scale 1).
    """
    lines = []
    nodes = []
    for name, model, polarity, width, length, current in devices:
        area = 0.29 * width
        perimeter = 2 * (width + 0.29)
        junctions = f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
        for index in range(2 * pairs):
            node = f"g_{name}_{index}"
            nodes.append(f"v({node})")
            if polarity == "p":
                lines.append(f"x{name}_{index} {node} {node} vdd vdd {model} w={width} l={length} "
                             f"{junctions}")
                lines.append(f"b{name}_{index} {node} 0 i={current:g}*v(scale)")
            else:
                lines.append(f"x{name}_{index} {node} {node} 0 0 {model} w={width} l={length} "
                             f"{junctions}")
                lines.append(f"b{name}_{index} vdd {node} i={current:g}*v(scale)")
    body = "\n".join(lines)
    start, stop = scales
    step = (stop - start) / 20
    return f"""kaofold model, device pairs with mismatch
.include {header}
vdd vdd 0 {{vdd}}
vscale scale 0 1

{body}

.options reltol=1e-6 vntol=1e-9 abstol=1e-15
{CONTROL_START}dc vscale {start:g} {stop:g} {step:g}
wrdata device_pairs.txt {' '.join(nodes)}
.endc
.end
"""


def capacitor_sets(header, width, length, sets, frequency=1e6):
    """Separate feedback capacitor units in sets of four (a and b, both sides), mismatch on."""
    lines = []
    measures = []
    for index in range(sets):
        for unit in ("ap", "an", "bp", "bn"):
            measures.append(f"let c_{unit}_{index} = abs(imag(i(v{unit}_{index})))/omega\n"
                            f"print c_{unit}_{index}")
            lines.append(f"v{unit}_{index} c{unit}_{index} 0 dc 0 ac 1")
            lines.append(f"x{unit}_{index} c{unit}_{index} 0 sky130_fd_pr__cap_mim_m3_1 "
                         f"w={width} l={length}")
    body = "\n".join(lines)
    return f"""kaofold model, feedback capacitors with mismatch
.include {header}

{body}

{CONTROL_START}ac lin 1 {frequency:g} {frequency:g}
let omega = 2*pi*frequency
{chr(10).join(measures)}
.endc
.end
"""


def stage(header, netlist):
    """The stage testbench's deck, with the three cells from the netlist."""
    deck = STAGE_DECK.read_text()
    cell = STAGE_CELL.read_text()
    include = ".include ../ip/kaofold_stage.spice"
    load = ".include sar_load.spice"
    if deck.count(include) != 1 or deck.count(load) != 1:
        raise ModelError(f"{STAGE_DECK}: the includes of the stage and its load are not as expected")
    if ".subckt kaofold_stage" not in cell:
        raise ModelError(f"{STAGE_CELL}: no kaofold_stage subcircuit")
    body = "\n".join(line for line in cell.splitlines()
                     if not line.lower().startswith(".include"))
    deck = deck.replace(include, includes(header, netlist) + body)
    return deck.replace(load, f".include {SAR_LOAD}")
