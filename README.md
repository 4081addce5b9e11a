# Kaofold

Kaofold is a fully differential switched-capacitor amplifier with a gain of two for SKY130 at
1.8 V. It drives the 1 pF sampling array of a 12-bit SAR converter at 2.5 MHz and settles a
1 V differential step to 0.025% well inside the 195 ns amplify phase. The amplifier is a
PMOS-input folded-cascode OTA whose tail is trimmed by a switched-capacitor common-mode
feedback of two NMOS pairs. Its devices were first sized by the inversion-coefficient
procedure of "Fully differential folded cascode OTA: Procedural sizing", ported to
nfet_01v8 and pfet_01v8 with EKV parameters fitted to the PDK's models (`sizing/`).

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
are not drawn. The extracted and model figures come from `signoff run signoff/kaofold.toml` as
`.ci/run` ran it on a clean clone. It ended in SIGNOFF PASS, and only the stretch SFDR row,
which gates nothing, is unmet. The schematic figures come from one `signoff run` of the same
configuration without the core's layout, on the same netlists (junction areas, no estimated
wire loads in the core). The model figures come from the `model` command bench, which fits the
error model (`model/`) to block simulations at its corner and runs the whole-stage transient
at tt, ss_cold and ss_hot.

| Row | Limit | Schematic, tt | Schematic, worst | Extracted, tt | Extracted, worst | Model, tt | Model, worst | Testbench |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| OTA DC gain | 66 dB min | 71.7 dB | 67.7 dB (ss_hot) | 71.7 dB | 67.7 dB (ss_hot) | | | `ota_ac` |
| Loop unity-gain frequency, amplify phase | 40 MHz min | 55.0 MHz | 45.0 MHz (ss_hot) | 52.0 MHz | 42.7 MHz (ss_hot) | | | `loop` |
| Loop phase margin, worst phase | 60 deg min | 80.6 deg | 79.2 deg (ss_cold) | 77.8 deg | 77.0 deg (ss_cold) | | | `loop` |
| Settling of a 1 V step to 0.025% | 150 ns max | 30.7 ns | 41.6 ns (ss_hot) | 31.4 ns | 41.9 ns (ss_hot) | 32.0 ns | 41.5 ns (ss_hot) | `stage`, `model` |
| Offset sigma, 30 samples | 1.5 mV max | 1.01 mV | tt only | 1.04 mV | tt only | 0.90 mV | tt only | `offset`, `model` |
| Output common mode against VDD/2 | 30 mV max | 1.1 mV | 8.7 mV (ff_hot) | 4.7 mV | 4.9 mV (ss_cold) | | | `stage` |
| Common-mode loop phase margin | 55 deg min | 65.1 deg | 65.1 deg (tt) | 68.2 deg | 68.2 deg (tt) | | | `cmloop` |
| Supply current | 840 uA max | 801 uA | tt only | 801 uA | tt only | | | `stage` |
| Gain error, typical | 0.5% max | 0.21% | tt only | 0.25% | tt only | 0.12% | tt only | `stage`, `model` |
| Gain error | 1% max | 0.21% | 0.67% (ss_hot) | 0.25% | 0.73% (ss_hot) | 0.12% | 0.44% (ss_hot) | `stage`, `model` |
| Start-up after a 1 us supply ramp | 5 us max | 2.4 us | 2.8 us (ss_hot) | 2.8 us | 2.8 us (tt, ss_hot) | | | `startup` |
| Input noise at 1 MHz (stretch) | 12 nV/rtHz max | 7.66 nV/rtHz | tt only | 7.66 nV/rtHz | tt only | | | `noise` |
| Model against transistors, settling | 15% max | | | | | 1.9% | 5.7% (ss_cold) | `model` |
| SFDR at 1.6 Vpp (stretch) | 70 dB min | | | | | 69.1 dB | 45.6 dB (ss_hot) | `model` |
| Model gain error, worse feedback capacitor | 0.5% max at tt | | | | | 0.11% | tt only | `model_gain` |
| Full-scale gain error, repeated inputs of +-0.4 V (own row) | 1% max | | | 0.28% | 2.25% (ss_hot) | | | `fullscale` |
| Settling of a 1.6 V step to 0.025% (own row) | 150 ns max | | | 30.9 ns | 94.3 ns (ss_hot) | | | `fullscale` |
| Memory, inputs of +-0.4 V (own row) | 0.025% max | | | 0.0009% | 0.0044% (ss_hot) | | | `fullscale` |
| Memory, inputs of +-0.25 V (own row) | 0.025% max | | | 0.0009% | 0.0025% (ss_cold) | | | `memory` |

The last four rows come from `signoff sim` runs of `fullscale` and `memory` at the five
corners with the memory fix below, and the rows above them from the CI run before it.
`fullscale` and `memory` apply a lead-in of three periods and then the inputs +, +, -, -, at
+-0.4 V and +-0.25 V. The gain error is taken from the two repeated inputs. The memory is the
share of the previous result found in the next, taken from each change and the repeat after
it (`benches/measure.py`), the worse of the two.

The model's gain error is taken between inputs of +-0.25 V, as the `stage` testbench applies
them, and leaves out charge injection, which the transistors include. Its offset comes from
the offset expression of "Fully differential folded cascode OTA: Procedural sizing",
section 1.5, with mismatch fitted to seeded device pairs. The SFDR misses its stretch row at
tt and ss_hot because the OTA compresses at 1.6 Vpp, and at ss_cold because of the input
switches' tracking (`doc/datasheet.rst`). The model also estimates the input-referred noise
of the whole stage as 173 uV rms at tt, kT/C and OTA noise together.

The stage used to carry 0.071% of each result into the next at tt, with inputs of +-0.25 V
or +-0.4 V, and 0.31% at ss_hot at full scale. With alternating inputs the gain rows read it
as gain error. Block runs with more nodes saved found two paths of about equal size at tt,
both through the charge left on the amplifier inputs when `xr` released them. The 2 um clear
left 0.27 mV of the converter's kick (131 mV differential for results of 0.8 V), and the input
pair sees its folding nodes through about 22 fF a side, which at the release still followed
the held output (6.6 mV apart at tt, 1/100 of the output). The clear is now 8 um, and the
outputs are shorted through three 24 um devices (ends on `xr`, middle on `p1b`) in the gap
between phase 1 and the fifth tap of the phase 2 chain, where `xr` now ends. At the release
the outputs are 7 mV apart at tt and 21 mV at ss_hot. The short stays out of phase 1, where
the CMFB's refresh capacitors turned it into a common-mode offset of more than 100 mV. The
held capacitor now leaves the outputs at the early tap and the summing node 0.6 ns later, so
that `xr` pulls its input plate to vicm in between. Released the other way round, the plate
floated just below ground and leaked from the summing node through the next amplify phase,
0.010% at ff_hot with inputs of +-0.25 V. The attempts are in `doc/failures.rst`.

Every amplify phase now starts from zero, so the output never steps by more than one result.
`stage` gives 29.5 ns, 0.18% and 4.0 mV at tt (31.4 ns, 0.25% and 4.7 mV before the fix), and
39.5 ns, 0.63% and 3.2 mV at ss_hot (41.9 ns and 0.73% before). The loop crosses over at 51.4
MHz at tt and 42.2 MHz at ss_hot (52.0 and 42.7 MHz before) with 78.0 and 80.2 degrees, and the
common-mode loop keeps 68.3 and 72.8 degrees. The static gain error at full scale is 0.32% or
less at four corners, but 2.25% at ss_hot, where the OTA compresses, and `fullscale_gain`
stands in `signoff/pending` until the OTA's stacks are rebudgeted.

Four planted faults, each a patch in `tests/cases/faults/` that signoff applies to a copy,
were caught in the CI run: a sampling capacitor of four units in place of two fails
`loop_ugf`, one feedback capacitor's length with two digits swapped fails the model's own row
`model_gain_typical` (2.79% against 0.5%), the reset selects swapped in
the clock generator's RTL fail `clkgen_bench`, and a typing slip in the pair's pattern in the
layout script fails `lvs` of `signoff/kaofold_core.toml`.

The drawn core alone (`signoff/kaofold_core.toml`) passes DRC and LVS (SIGNOFF PASS), and its
`ota_ac` gain is 67.68 dB at worst (sf_hot) over tt, ss_hot, ff_cold and the four crossings
that it keeps. The core has since been redrawn with its sinks folded into four rows, at 148.0 um
by 225.7 um in place of 410.8 um by 209.9 um, and the figures above predate that. On the
redrawn core DRC, LVS and the antenna row pass (`signoff run signoff/kaofold_core.toml --only
drawn`, `signoff sim signoff/kaofold_core.toml antenna`), and `ota_ac` gives 71.67 dB at tt and
67.73 dB at ss_hot. The short testbenches meet every row at the twelve crossings on the extracted
core too (`doc/crossings.rst`). The phase margins are those of the hold phase, which is the
worse one at every corner. The non-overlap gaps printed by `stage` are 2.3 ns or more at every
corner, and `p1e` falls 1.5 ns or more ahead of `p1`. The noise figure comes from `.noise` of
the core alone and is an estimate, since ngspice has no periodic noise analysis.

The clock generator's source is `rtl/kaofold_clkgen.sv`. `rtl/spice.py` types the SPICE
netlist that the transistor benches simulate out of it, and signoff holds the committed
netlist equal to the one built in CI. `clkgen_sim` runs its Icarus testbench and reset test,
and `clkgen_flow` takes it through the PDK's stock OpenROAD flow for sky130hd at its slow and
fast corners with a 5% derate. In the CI run the logic bench reported no failed check, and the
flow a worst setup slack of 198.9 ns, a worst hold slack of 0.185 ns and no routing violation.
The flow keeps the delay chains as instantiated but may clone, resize and buffer other cells,
so its routed block is a timing and routing check of the logic, not the netlist that the
transistor benches simulate.

The whole `.ci/run` on a clean clone took 18.3 minutes of wall time and 126 CPU minutes on the
8 cores of this machine. Its longest runs are the `stage` transient and the `model` bench at
ss_cold (about 8 CPU minutes each), and `clkgen_flow` takes about 2 minutes on 2 cores. The
`fullscale` and `memory` benches, added since, take 4.0 to 4.8 CPU minutes a run, the longest
being `memory` at ss_hot (4.8 CPU minutes).

## Use

The stage is simulated with ngspice on the PDK under `$PDK_ROOT` (sky130A), and the core is
drawn with Magic. On a fresh clone each of these works alone, and makes the Python
environment (`.venv`, from `requirements.txt`) and the core's GDS that it needs:

    make stage      # the whole stage at typical, five periods of alternating half-scale inputs
    make check      # the tests, then signoff run on every configuration in signoff/

`make BENCH CORNER=ss_hot` runs one testbench at one corner, `make layout` draws the core into
`build/layout/kaofold_core.gds`, `make picture` draws `doc/kaofold_core_layout.png` from it,
`make sizing` prints the ported sizing table, `make cmfb-range` runs the CMFB over the output
swing at ss_cold, and `make crossings` runs the short testbenches at the corners outside the
locked five (`benches/crossings.toml`, outside CI, about 25 minutes on four cores).
`bash layout/antenna.sh` runs Magic's antenna check on the core's GDS and prints its violations.
`make model CORNER=ss_hot` fits and prints the error model at one corner (about 8 CPU minutes
where it runs the stage transient), and `make model_gain` prints its gain error alone.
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
