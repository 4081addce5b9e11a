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
inputs cleared, so that no part of one result is carried into the next.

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

The core (bias, OTA and CMFB) is drawn, and every testbench simulates its extracted layout
(capacitance only) with the switch network and the clock generator on the schematic, which
are not drawn. Every figure in the tables below comes from `signoff run signoff/kaofold.toml`
as `.ci/run` ran it on a clean clone (the CI run). It ended in SIGNOFF OPEN, because its one
failure, the full-scale gain error at ss_hot, is on the pending list. The stretch SFDR row is
unmet at ss_hot too. The model figures come from the `model` command bench, which fits the error model
(`model/`) to block simulations at its corner and runs the whole-stage transient at tt,
ss_cold and ss_hot.

| Row | Limit | Extracted, tt | Extracted, worst | Model, tt | Model, worst | Testbench |
| --- | --- | --- | --- | --- | --- | --- |
| OTA DC gain | 66 dB min | 69.2 dB | 66.7 dB (ss_hot) | | | `ota_ac` |
| Loop unity-gain frequency, amplify phase | 40 MHz min | 53.1 MHz | 43.7 MHz (ss_hot) | | | `loop` |
| Loop phase margin, worst phase | 60 deg min | 81.4 deg | 79.9 deg (ss_cold) | | | `loop` |
| Settling of a 1 V step to 0.025% | 150 ns max | 29.5 ns | 40.6 ns (ss_hot) | 29.2 ns | 38.1 ns (ss_hot) | `stage`, `model` |
| Offset sigma, 30 samples | 1.5 mV max | 0.84 mV | tt only | 0.88 mV | tt only | `offset`, `model` |
| Output common mode against VDD/2 | 30 mV max | 3.5 mV | 3.6 mV (ss_cold) | | | `stage` |
| Common-mode loop phase margin | 55 deg min | 66.8 deg | 66.8 deg (tt) | | | `cmloop` |
| Supply current | 840 uA max | 802 uA | tt only | | | `stage` |
| Gain error, typical | 0.5% max | 0.20% | tt only | 0.15% | tt only | `stage`, `model` |
| Gain error | 1% max | 0.20% | 0.31% (ss_hot) | 0.15% | 0.23% (ss_hot) | `stage`, `model` |
| Start-up after a 1 us supply ramp | 5 us max | 2.8 us | 2.8 us (tt, ss_hot) | | | `startup` |
| Input noise at 1 MHz (stretch) | 12 nV/rtHz max | 7.26 nV/rtHz | tt only | | | `noise` |
| Model against transistors, settling | 15% max | | | 1.0% | 8.3% (ss_cold) | `model` |
| SFDR at 1.6 Vpp (stretch) | 70 dB min | | | 76.2 dB | 50.2 dB (ss_hot) | `model` |
| Model gain error, worse feedback capacitor | 0.5% max at tt | | | 0.14% | tt only | `model_gain` |
| Full-scale gain error, repeated inputs of +-0.4 V (own row) | 1% max | 0.22% | 1.35% (ss_hot) | 0.18% | 1.10% (ss_hot) | `stage`, `model` |
| Settling of a 1.6 V step to 0.025% (own row) | 150 ns max | 30.3 ns | 81.0 ns (ss_hot) | | | `stage` |
| Memory, inputs of +-0.4 V (own row) | 0.025% max | 0.0009% | 0.0048% (ss_hot) | | | `stage` |
| Memory, inputs of +-0.25 V (own row) | 0.025% max | 0.0010% | 0.0025% (ss_cold) | | | `stage` |

The full-scale and memory rows are the project's own, in `signoff/kaofold.toml`. `stage`
applies a run-in of three periods and then the inputs +, +, -, -, at +-0.25 V and again at
+-0.4 V, in one transient. The static gain error of each group is taken from its two repeated
inputs. The memory is the share of the previous result found in the next, taken from each
change and the repeat after it (`benches/measure.py`), the worse of the two changes. The first
full-scale change starts from a half-scale result, so it is 1.3 V, and the full-scale settling
is that of the slower change, each to 0.025% of its size. In the CI run the two groups were
still testbenches of their own, `fullscale` and `memory`, whose names the second table keeps.

| Figure, CI run | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
| --- | --- | --- | --- | --- | --- | --- |
| Static gain error, inputs of +-0.4 V | 0.22% | 0.24% | 1.35% | 0.19% | 0.25% | extracted, `fullscale` |
| Static gain error, inputs of +-0.4 V | 0.18% | 0.20% | 1.10% | 0.14% | 0.18% | model, `model` |
| Static gain error, inputs of +-0.25 V | 0.20% | 0.21% | 0.30% | 0.18% | 0.21% | extracted, `memory` |
| Static gain error, inputs of +-0.25 V | 0.15% | 0.17% | 0.23% | 0.13% | 0.15% | model, `model` |
| Memory, inputs of +-0.4 V | 0.0009% | 0.0025% | 0.0048% | 0.0003% | 0.0008% | extracted, `fullscale` |
| Memory, inputs of +-0.25 V | 0.0010% | 0.0025% | 0.0017% | 0.0019% | 0.0005% | extracted, `memory` |
| Settling of the 1.6 V step | 30.3 ns | 33.4 ns | 81.0 ns | 22.7 ns | 29.9 ns | extracted, `fullscale` |
| SFDR at 1.6 Vpp (stretch, 70 dB min) | 76.2 dB | 72.5 dB | 50.2 dB | 76.1 dB | 76.1 dB | model, `model` |

The model now prints the OTA's lowest incremental gain over the whole +-0.8 V differential
output (`gain_min_db`) in place of its droop. In `signoff sim signoff/kaofold.toml model_gain`
at each corner it is 60.4 dB at tt, 59.2 dB at ss_cold, 35.2 dB at ss_hot, 68.5 dB at ff_cold
and 62.0 dB at ff_hot, each at the end of the range, against an aim of 64 dB.

Static gain error and memory are given apart. The memory is 0.005% or less at every corner,
a fifth of a 12-bit step. The model's static gain error lies 18 to 21% below the transistors'
at full scale (tt and ss_hot), and 24% below at +-0.25 V at ss_hot. At +-0.25 V at tt it lies
26% below (0.148% against 0.201%), outside a quarter. The missing term is one that the model
leaves out, the switches' charge injection, whose measured size is the difference, 0.05% of
gain at tt at both amplitudes (0.053% at +-0.25 V and 0.046% at +-0.4 V), so it is linear in
the signal and not a compression term.

The full-scale gain error misses its own row at ss_hot (1.35% against 1%), and the SFDR its
stretch row there (50.2 dB against 70 dB), both because the OTA compresses at 1.62 V and 85 C.
The NMOS stack needs about 0.47 V there (0.31 V for the sinks at IF 10 and 0.16 V for the
cascode) against the 0.41 V that an output of VDD/2 - 0.4 V leaves, so the cascode of the low
output is about 0.1 V into triode at the end of the range. Three attempts at the stacks are
recorded in `doc/failures.rst` (NMOS cascodes nearer weak inversion, a lower sink drain, less
drop across the loads, and the pair's current raised to buy back the loop bandwidth). The kept
one took the full-scale gain error at ss_hot from 2.25% to 1.35%, the SFDR at tt from 69.1 to
76.2 dB, and the droop at +-0.8 V at tt from 20.6 to 8.9 dB, but not the 3 dB aim at ss_hot,
for which plain cascodes leave too little room. Both rows are on the pending list with those
figures. The input gates were doubled for the SFDR at ss_cold, where their tracking had set
it at 67.4 dB.

The stage used to carry 0.071% of each result into the next at tt, with inputs of +-0.25 V
or +-0.4 V, and 0.31% at ss_hot at full scale. With alternating inputs the gain rows read it
as gain error. Block runs with more nodes saved found two paths of about equal size at tt,
both through the charge left on the amplifier inputs when `xr` released them. The 2 um clear
left 0.27 mV of the converter's kick (131 mV differential for results of 0.8 V), and the input
pair sees its folding nodes through about 22 fF a side, which at the release still followed
the held output (6.6 mV apart at tt, 1/100 of the output). The clear is now 8 um, and the
outputs are shorted through three 24 um devices (ends on `xr`, middle on `p1b`) in the gap
between phase 1 and the fifth tap of the phase 2 chain, where `xr` now ends. The short stays
out of phase 1, where the CMFB's refresh capacitors turned it into a common-mode offset of
more than 100 mV. The held capacitor now leaves the outputs at the early tap and the summing
node 0.6 ns later, so that `xr` pulls its input plate to vicm in between. Released the other
way round, the plate floated just below ground and leaked from the summing node through the
next amplify phase, 0.010% at ff_hot with inputs of +-0.25 V. Every amplify phase now starts
from zero differential output, so the settling rows are read against the change between
results while the output itself moves by at most one result. The attempts are in
`doc/failures.rst`.

The model's gain error in the first table is taken between inputs of +-0.25 V, as the `stage`
testbench applies them. Its offset comes from the offset expression of "Fully differential
folded cascode OTA: Procedural sizing", section 1.5, with mismatch fitted to seeded device
pairs. The model also estimates the input-referred noise of the whole stage as 167 uV rms at
tt, kT/C and OTA noise together.

Four planted faults, each a patch in `tests/cases/faults/` that signoff applies to a copy,
were caught in the CI run: a sampling capacitor of four units in place of two fails
`loop_ugf`, one feedback capacitor's length with two digits swapped fails the model's own row
`model_gain_typical`, the reset selects swapped in the clock generator's RTL fail
`clkgen_bench`, and a typing slip in the pair's pattern in the layout script fails `lvs` of
`signoff/kaofold_core.toml`.

The drawn core alone (`signoff/kaofold_core.toml`) passes DRC, LVS and its antenna row in the
CI run (SIGNOFF PASS), and its `ota_ac` gain is 66.6 dB at worst (ff_hot_1v62) over tt,
ss_hot, ff_cold and the four crossings that it keeps. Its sinks lie in four rows,
and it measures 146.3 um by 229.4 um (33,555 um2). Its folding nodes carry 101.6 and 102.5 fF
of wiring (`signoff extract signoff/kaofold_core.toml`). Magic's antenna check with the PDK's
rules runs on it as the command bench `antenna`, with its own row, and finds no violation.
The short testbenches meet every row at the twelve crossings on the extracted core too
(`make crossings`, SIGNOFF PASS, `doc/crossings.rst`), the lowest margin being the gain at
fs_hot (66.5 dB). The phase
margins are those of the hold phase, which is the worse one at every corner. The non-overlap
gaps printed by `stage` are 2.3 ns or more at every corner, and `p1e` falls 1.7 ns or more
ahead of `p1`. The noise figure comes from `.noise` of the core alone and is an estimate,
since ngspice has no periodic noise analysis.

The clock generator's source is `rtl/kaofold_clkgen.sv`. `rtl/spice.py` types the SPICE
netlist that the transistor benches simulate out of it, and signoff holds the committed
netlist equal to the one built in CI. `clkgen_sim` runs its Icarus testbench and reset test,
and `clkgen_flow` takes it through the PDK's stock OpenROAD flow for sky130hd at its slow and
fast corners with a 5% derate. In the CI run the logic bench reported no failed check, and the
flow a worst setup slack of 198.9 ns, a worst hold slack of 0.205 ns and no routing violation.
The flow keeps the delay chains as instantiated but may clone, resize and buffer other cells,
so its routed block is a timing and routing check of the logic, not the netlist that the
transistor benches simulate.

The whole `.ci/run` on a clean clone took 16.6 minutes of wall time and 97 CPU minutes on the 8
cores of this machine, with nothing else running. Its longest runs were the `fullscale` and
`memory` transients, eight periods each, and `clkgen_flow` takes about 2 minutes on 2 cores.
Those two and the old `stage` of five amplify phases are now one `stage` transient of eleven
amplify phases a corner. Timed with `/usr/bin/time` in `signoff sim` runs of their own, with
other simulations on the machine, the three old transients took 11.9 CPU minutes at tt and 12.3
at ss_hot together, and the merged one 6.7 and 6.8.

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
locked five (`benches/crossings.toml`, outside CI, about 25 minutes on four cores).
`bash layout/antenna.sh` runs Magic's antenna check on the core's GDS and prints its violations.
`make model CORNER=ss_hot` fits and prints the error model at one corner (about 8 CPU minutes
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
