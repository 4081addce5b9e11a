# Kaofold

Kaofold is a fully differential switched-capacitor amplifier with a gain of two for SKY130 at
1.8 V. It drives the 1 pF sampling array of a 12-bit SAR converter at 2.5 MHz and settles a
1 V differential step to 0.025% well inside the 195 ns amplify phase. The amplifier is a
PMOS-input folded-cascode OTA whose tail is trimmed by a switched-capacitor common-mode
feedback of two NMOS pairs. Its devices were first sized by the inversion-coefficient
procedure of "Fully differential folded cascode OTA: Procedural sizing", ported to
nfet_01v8 and pfet_01v8 with EKV parameters fitted to the PDK's models (`sizing/`).
Each of the OTA's four cascodes has a gain booster, after Bult and Geelen ("A fast-settling
CMOS op amp for SC circuits with 90-dB DC gain"), which holds the cascode's source at a
reference that tracks the devices below it. The OTA's gain then holds over the whole output
range at 1.62 V and 85 C, where a plain cascode leaves saturation.

Each output is held through the sample phase by one of two feedback capacitors, which take
turns from one period to the next, so consecutive results of +0.5 V and -0.5 V differential
keep each output within 0.25 V of VDD/2. The converter samples the output on the rising
`clk` edge. In the gap before each amplify phase the outputs are shorted and the amplifier
inputs cleared, so that only the memory given in the second table below is carried into the
next result.

```
                +------------------------------ kaofold_stage ------------------------------+
 inp, inn ----> | kaofold_switches ---- xp, xn ----> kaofold_core ------- outp, outn ------+---->
                |   Cs, Cfa, Cfb       <-- outp, outn (feedback)   OTA, CMFB, bias          |
                |   hold-phase load    <-- vcm, vicm               divider                  |
                |        ^                                           ^                      |
 clk, rst_n --> | kaofold_clkgen -- p1, p1e, p2, fa, fb, fax, fbx, xr, ra, rb (to both)    |
 ibias -------> | -----------------------------------------> bias generator               |
                +---------------------------------------------------------------------------+
```

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| `vdd`, `vss` | supply | 1.62 to 1.98 V, one supply for analog and logic |
| `ibias` | input | 10 uA, sunk by the bias generator |
| `clk` | input | 2.5 MHz, high during sampling (phase 1), low during amplification (phase 2) |
| `rst_n` | input | low holds the stage in phase 1 with one feedback capacitor connected |
| `inp`, `inn` | input | differential input at a common mode of VDD/2, up to 0.8 Vpp differential |
| `outp`, `outn` | output | differential output at VDD/2, 1 pF load on each side |

## Results

The core (bias, OTA with its boosters, and CMFB) is drawn, and every testbench simulates its
extracted layout (capacitance only) with the switch network and the clock generator on the
schematic, which are not drawn. Every figure in the tables below comes from
`signoff run signoff/kaofold.toml` as `.ci/run` ran it on a clean clone (the CI run). It ended
in SIGNOFF OPEN: four rows missed, each on the pending list, one of them binding (the model's
settling). The model figures come from the `model` command bench, which fits the error model
(`model/`) to block simulations at its corner and runs the whole-stage transient at tt,
ss_cold and ss_hot.

| Row | Limit | Extracted, tt | Extracted, worst | Model, tt | Model, worst | Testbench |
| --- | --- | --- | --- | --- | --- | --- |
| OTA DC gain | 66 dB min | 96.0 dB | 91.0 dB (ss_hot) | | | `ota_ac` |
| Loop unity-gain frequency, amplify phase | 40 MHz min | 52.7 MHz | 42.2 MHz (ss_hot) | | | `loop` |
| Loop phase margin, worst phase | 60 deg min | 77.9 deg | 77.0 deg (ff_cold) | | | `loop` |
| Settling of a 1 V step to 0.025%, around its value at the phase's end | 150 ns max | 36.5 ns | 45.7 ns (ss_cold) | 26.3 ns | 34.8 ns (ss_hot) | `stage`, `model` |
| Offset sigma, 30 samples | 1.5 mV max | 1.42 mV | tt only | 0.88 mV | tt only | `offset`, `model` |
| Output common mode against VDD/2, results of +-0.5 V and +-0.8 V | 30 mV max | 11.1 mV | 11.1 mV (tt) | | | `stage` |
| Common-mode loop phase margin | 55 deg min | 67.7 deg | 67.7 deg (tt) | | | `cmloop` |
| Supply current | 840 uA max | 827.9 uA | tt only | | | `stage` |
| Gain error, typical | 0.5% max | 0.018% | tt only | 0.006% | tt only | `stage`, `model` |
| Gain error | 1% max | 0.018% | 0.047% (ss_cold) | 0.006% | 0.013% (ss_hot) | `stage`, `model` |
| Start-up after a 1 us supply ramp | 5 us max | 3.2 us | 3.6 us (ss_hot) | | | `startup` |
| Input noise at 1 MHz (stretch) | 12 nV/rtHz max | 8.82 nV/rtHz | tt only | | | `noise` |
| Model against transistors, settling | 15% max | | | 27.9% | 36.4% (ss_cold), missed | `model` |
| SFDR at 1.6 Vpp (stretch) | 70 dB min | | | 76.2 dB | 73.8 dB (ss_cold) | `model` |
| Model gain error, worse feedback capacitor | 0.5% max at tt | | | 0.006% | tt only | `model_gain` |

The rows below are the project's own, in `signoff/kaofold.toml`. The `stage` testbench applies
a run-in of three periods and then the inputs +, +, -, - at +-0.25 V and again at +-0.4 V. The
static gain error of each group is taken from its repeated inputs, and the memory, the share
of the previous result found in the next, from each change and the repeat after it, the
worse of the two (`benches/measure.py`). The full-scale settling is that of the slower of the
group's changes, 1.3 V from the last half-scale result and 1.6 V, each to 0.025% of its size.

| Figure, CI run | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Static gain error, inputs of +-0.4 V | 1% max | 0.008% | 0.014% | 0.052% | 0.018% | 0.019% | extracted, `stage` |
| Static gain error, inputs of +-0.4 V | | 0.008% | 0.009% | 0.062% | 0.005% | 0.008% | model, `model` |
| Settling of the full-scale changes | 150 ns max | 38.2 ns | 41.1 ns | 131.3 ns | 29.9 ns | 38.7 ns | extracted, `stage` |
| Memory, inputs of +-0.4 V | 0.025% max | 0.0066% | 0.0097% | 0.0035% | 0.031%, missed | 0.0016% | extracted, `stage` |
| Memory, inputs of +-0.25 V | 0.025% max | 0.0027% | 0.034%, missed | 0.0008% | 0.025%, missed | 0.0011% | extracted, `stage` |
| Boosters' loop phase margin, worst | 60 deg min | 59.7 deg, missed | 61.9 deg | 60.7 deg | 57.9 deg, missed | 58.3 deg, missed | extracted, `boost_loop` |
| Sinks above the whole tail | 10 uA min | 13.2 uA | 15.2 uA | 13.0 uA | 13.9 uA | 12.6 uA | schematic, `currents` |
| Lowest OTA incremental gain over +-0.8 V (aim 64 dB) | | 86.5 dB | 86.6 dB | 55.0 dB | 97.3 dB | 83.6 dB | model, `model` |
| SFDR at 1.6 Vpp (stretch, aim 74 dB) | 70 dB min | 76.2 dB | 73.8 dB | 76.0 dB | 76.1 dB | 76.1 dB | model, `model` |

Each of the OTA's four cascodes has a booster that holds its source at a reference from a
branch of the bias generator. The NMOS boosters compare the folding nodes with `vrn`, the PMOS
ones the loads' drains with `vrp`, and each reference is a triode device gated a diode above
its drain, so it follows the sinks' (or the loads') saturation voltage. Part of `vrn`'s current
grows with the supply, which puts the folding nodes 50 to 60 mV higher at 1.8 V than at
1.62 V: at 1.62 V and 85 C an output of 0.41 V still leaves the NMOS cascode 40 to 60 mV, and
at 1.8 V the sinks sit far enough above saturation that the boosters' own mismatch adds
little to the offset. The OTA's gain is 91 dB or more at every corner, and the full-scale
gain error at ss_hot fell from 1.35% to 0.052%, so `fullscale_gain` left the pending list and
the SFDR meets its stretch row at every corner. The lowest incremental gain at ss_hot (55 dB
at the end of the range) stays under its 64 dB aim, because the NMOS cascode there is in
triode whatever its gate does.

Between the phases two series pfets short the NMOS cascodes' gates (`xeq1`, `xeq2`), so each
amplify phase starts with them at their mean. Without them the gate of the low side carried
0.78% of the last result into the next at tt. With them the full-scale memory is 0.0016 to
0.0097% at four corners, but 0.031% at ff_cold, and the half-scale memory 0.034% at ss_cold
and 0.025% at ff_cold, so `memory` and `memory_half` are on the pending list. At rest the
NMOS boosters' loops keep 57.9 to 62.1 degrees of phase margin on the extracted core, under
the project's 60 degrees at tt, ff_cold and ff_hot (pending). At ss_hot they slow to 5.1 MHz
at the end of the range, which gives the full-scale settling its 131 ns there.

The model's settling misses its row at all three corners (27.9% at tt, 36.4% at ss_cold,
22.6% at ss_hot), which the specification binds. The transistors settle 36.5 ns at tt against
the model's 26.3 ns: after the slew the boosters recover with a slow, slightly ringing tail,
which the model's loop gain, measured with the OTA at rest, does not show, and the model has
no term for it yet. The row is on the pending list. Its static gain error lies within 0.011
points of the transistors' at full scale, and 0.04 points below at half scale at ss_cold,
where the transistors' half-scale gain error carries the memory above.

Every amplify phase starts from the shorted output, so the output moves from zero by at most
one result (0.8 V differential at full scale), while the settling rows hold it to 0.025% of
the change between results, around the output's own value at the end of the same amplify
phase. The first result after a change also carries the memory (second table). A 1 V result
from the shorted output settles to 250 uV in 67.5 ns at tt on the extracted core
(`make shorted-step`). The review of the stage before the boosters gave 32.7 ns for the same
result, so most of the difference is the boosters' recovery after the slew. The attempts
behind these choices are in `doc/failures.rst`.

The model's gain error in the first table is taken between inputs of +-0.25 V, as the `stage`
testbench applies them. The output common mode is read at the end of the last eight amplify
phases of the same sequence. At the cold corners a result near zero after larger ones, which
no testbench here applies, leaves the common mode further from VDD/2. The model's offset
comes from the offset expression of "Fully differential folded cascode OTA: Procedural
sizing", section 1.5, with mismatch fitted to seeded device pairs, and leaves out the
boosters, which the transistors' 1.42 mV includes. The model also estimates the
input-referred noise of the whole stage as 223 uV rms at tt, kT/C and OTA noise together.

Four planted faults, each a patch in `tests/cases/faults/` that signoff applies to a copy,
were caught in the CI run: a sampling capacitor of four units in place of two fails
`loop_ugf`, one feedback capacitor's length with two digits swapped fails the model's own row
`model_gain_typical`, the reset selects swapped in the clock generator's RTL fail
`clkgen_bench`, and a typing slip in the pair's pattern in the layout script fails `lvs` of
`signoff/kaofold_core.toml`.

The drawn core alone (`signoff/kaofold_core.toml`) passes DRC, LVS and its antenna row in the
CI run (SIGNOFF PASS), and its `ota_ac` gain is 89.6 dB at worst over tt, ss_hot, ff_cold and
the four crossings that it keeps. It measures 146.0 um by 232.4 um (33,932 um2), with the
boosters beside their cascodes, and its folding nodes carry 91.0 and 91.8 fF of wiring
(`signoff extract signoff/kaofold_core.toml`). Magic's antenna check with the PDK's rules
finds no violation. At the twelve crossings outside the locked five (`make crossings`,
`doc/crossings.rst`) the short testbenches meet every row but one: `loop_ugf` is 39.4 MHz at
fs, 1.62 V, 85 C with the passives high, which stands on the pending list. The `stage`
testbench there (`signoff sim benches/crossings.toml stage --corner CORNER`, extracted core)
gives a memory above its 0.025% row at `sf_cold` (0.599% at half scale) and `ff_cold_1v62`
(0.055%), and a full-scale settling of 168.5 ns at `fs_hot`, over its 150 ns row, also on the
pending list. The phase margins in the tables are those of the amplify phase, the worse one at
every corner once the hold load grew to 1.68 pF. The noise figure comes from `.noise` of the
core alone and is an estimate, since ngspice has no periodic noise analysis.

The clock generator's source is `rtl/kaofold_clkgen.sv`. `rtl/spice.py` types the SPICE
netlist that the transistor benches simulate out of it, and signoff holds the committed
netlist equal to the one built in CI. `clkgen_sim` runs its Icarus testbench and reset test,
and `clkgen_flow` takes it through the PDK's stock OpenROAD flow for sky130hd at its slow and
fast corners with a 5% derate. In the CI run the logic bench reported no failed check, and the
flow a worst setup slack of 198.9 ns, a worst hold slack of 0.205 ns and no routing violation.
The flow keeps the delay chains as instantiated but may clone, resize and buffer other cells,
so its routed block is a timing and routing check of the logic, not the netlist that the
transistor benches simulate.

The whole `.ci/run` on a clean clone took 33.5 minutes of wall time and 240.9 CPU minutes
(`/usr/bin/time`) on the 8 cores of this machine, with nothing else running. An earlier
clean-clone run of the same design on a machine of the same size with faster cores took 12.6
and 85.6 minutes, against 38 and 239 there before the stage, full-scale and memory transients
became one `stage` sequence a corner. `startup` at ss_hot takes 114 CPU seconds here when it
runs alone, and 182 s in CI beside seven other runs. The `stage` and `model` testbenches take
up to 29 minutes a corner in CI here, and the stage at ss_hot took 30.4 minutes in a CI run with
`make stage` beside it, so each has a time-out of 60 minutes in place of the default 30. The convergence run (`make convergence`, schematic with the boosters) kept the
0.1 ns maximum step, because at tt the full-scale settling moved by 18% at 0.2 ns and 14% at
0.5 ns, while every figure at ss_hot held to 0.5 ns.

The CPU time of each testbench in that clean-clone run was read every half second from
`/proc` for every process in its run folder. The readings add up to 239.1 CPU minutes, against
the 240.9 that `/usr/bin/time` gave for the whole run.

| Testbench | Corners | CPU time, all corners | CPU time at ss_hot |
| --- | --- | --- | --- |
| `stage` | 5 | 7,146 s | 1,428 s |
| `model` (block runs, and its own stage transient at tt, ss_cold and ss_hot) | 5 | 5,268 s | 1,766 s |
| `startup` | 5 | 1,062 s | 182 s |
| `offset` (30 samples) | tt | 128 s | |
| `clkgen_flow` (OpenROAD, Yosys and KLayout) | none | about 112 s | |
| `boost_loop` | 5 | 107 s | 18 s |
| `loop` | 5 | 68 s | 15 s |
| `antenna` (`signoff/kaofold_core.toml`) | tt | 62 s | |
| `cmloop` | 5 | 61 s | 9 s |
| `ota_ac` | 5 | 41 s | 7 s |
| `ota_ac` (`signoff/kaofold_core.toml`) | 7 | 35 s | 6 s |
| `model_gain` | tt | 32 s | |
| `currents` | 5 | 10 s | 1 s |
| `noise` | tt | 8 s | |

The planted faults took about 80 CPU seconds, DRC, LVS and the extraction of the core about
32, and `clkgen_sim` under one. `phases` and `switch_ron` are not run in CI, since no row uses
them.

## Use

The stage is simulated with ngspice on the PDK under `$PDK_ROOT` (sky130A), and the core is
drawn with Magic. On a fresh clone each of these works alone, and makes the Python
environment (`.venv`, from `requirements.txt`) and the core's GDS that it needs:

    make stage      # the whole stage at typical, the half-scale and full-scale sequence
    make check      # the tests, then signoff run on every configuration in signoff/

`make BENCH CORNER=ss_hot` runs one testbench at one corner, `make layout` draws the core into
`build/layout/kaofold_core.gds`, `make picture` draws `doc/kaofold_core_layout.png` from it,
`make sizing` prints the ported sizing table, `make cmfb-range` runs the CMFB over the output
swing at ss_cold, and `make crossings` runs the short testbenches at the corners outside the
locked five (`benches/crossings.toml`, outside CI, 13 minutes on four cores of the
faster machine above).
`bash layout/antenna.sh` runs Magic's antenna check on the core's GDS and prints its violations.
`make model CORNER=ss_hot` fits and prints the error model at one corner (about 30 CPU minutes
where it runs the stage transient), and `make model_gain` prints its gain error alone.
`make boost_loop CORNER=ff_cold` prints the boosters' loops at rest and at the end of the
range, and `make currents` the sinks' margin over the whole tail. `make convergence` runs the
stage sequence at four maximum time steps at tt and ss_hot and names the coarsest one that
moves no figure beyond its tolerance, and `make shorted-step` settles a 1 V result from the
shorted output at tt (`benches/shorted_step.toml`, outside CI).
`make rtl` types the clock generator's netlist out of its RTL into `build/rtl/`,
`make clkgen-sim` runs its Icarus testbench and `make clkgen-flow` its OpenROAD flow (about
2 minutes). `make plots RUN=build/signoff/kaofold` draws the datasheet's curves into `doc/`
from the folders of a `signoff run`.

The logic bench and the flow need Icarus Verilog 13, Yosys, OpenROAD and the OpenROAD flow
scripts under `$FLOW_HOME`, which `.ci/run` expects on the machine.

The project needs `signoff`, the sign-off command of this design flow, which runs the
testbenches in `benches/` at the corners of `signoff/kaofold.limits.toml` and holds every
figure to its row. For the drawn core (`signoff/kaofold_core.toml`) it also runs DRC, LVS and
the extraction. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the list in `signoff/pending`, which CI prints.

## Documents

- `doc/datasheet.rst`: the stage as a user sees it, with every figure tagged by its source
  and run, and its main curves.
- `doc/porting.rst`: each guideline of the sizing procedure that moved in SKY130, and why.
- `doc/layout.rst`: the drawn core, its checks and its extracted wiring capacitance.
- `doc/crossings.rst`: the short testbenches at the corners outside the locked five.
- `doc/output_load.rst`: what each device puts on the outputs, before and after they were
  made lighter.
- `doc/design_review.rst`: faults found in the plan, their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met while the stage was brought up, with cause and fix.
