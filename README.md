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
`clk` edge.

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

All figures are from the schematic, with junction areas and estimated wire loads, and come
from `signoff run signoff/kaofold.toml` as `.ci/run` ran it on a clean clone (SIGNOFF OPEN,
with the rows of parts not built yet on the pending list). The core is not drawn yet, so no
figure is from an extracted layout, and the error model does not exist yet.

| Row | Limit | tt | Worst corner | Testbench |
| --- | --- | --- | --- | --- |
| OTA DC gain | 66 dB min | 70.9 dB | 67.0 dB (ss_hot) | `ota_ac` |
| Loop unity-gain frequency, amplify phase | 40 MHz min | 50.6 MHz | 41.5 MHz (ss_hot) | `loop` |
| Loop phase margin, worst phase | 60 deg min | 76.9 deg | 74.1 deg (ss_cold) | `loop` |
| Settling of a 1 V step to 0.025% | 150 ns max | 33.2 ns | 43.3 ns (ss_hot) | `stage` |
| Offset sigma, 30 samples | 1.5 mV max | 0.88 mV | tt only | `offset` |
| Output common mode against VDD/2 | 30 mV max | 5.5 mV | 11.3 mV (ss_cold) | `stage` |
| Common-mode loop phase margin | 55 deg min | 65.6 deg | 65.6 deg (tt) | `cmloop` |
| Supply current | 840 uA max | 799 uA | tt only | `stage` |
| Gain error, typical | 0.5% max | 0.22% | tt only | `stage` |
| Gain error | 1% max | 0.22% | 0.44% (ss_hot) | `stage` |
| Start-up after a 1 us supply ramp | 5 us max | 2.0 us | 2.4 us (ss_hot) | `startup` |
| Input noise at 1 MHz (stretch) | 12 nV/rtHz max | 7.6 nV/rtHz | tt only | `noise` |
| Model against transistors, settling | 15% max | not built | not built | `model` |
| SFDR at 1.6 Vpp (stretch, model) | 70 dB min | not built | not built | `model` |

The non-overlap gaps printed by `stage` are 2.3 ns or more at every corner, and `p1e` falls
1.5 ns or more ahead of `p1`. One `stage` run at tt takes 198 s of CPU time and one
`startup` run 50 s, from which the whole CI run is estimated at 22 CPU minutes against a
budget of 120. It took 5.2 minutes of wall time on this machine.
The noise figure comes from `.noise` of the core alone and is an estimate, since ngspice has
no periodic noise analysis.

## Use

The stage is simulated with ngspice on the PDK under `$PDK_ROOT` (sky130A). `make venv`
makes a Python environment with the packages of `requirements.txt`. Then:

    make stage      # the whole stage at typical, five periods of alternating half-scale inputs
    make check      # the tests, then signoff run on every configuration in signoff/

`make BENCH CORNER=ss_hot` runs one testbench at one corner, `make sizing` prints the ported
sizing table, and `make cmfb-range` runs the CMFB over the output swing at ss_cold.

The project needs `signoff`, the sign-off command of this design flow, which runs the
testbenches in `benches/` at the corners of `signoff/kaofold.limits.toml` and holds every
figure to its row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list in `signoff/pending`, which CI prints.

## Documents

- `doc/design_review.rst`: faults found in the plan, their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met while the stage was brought up, with cause and fix.
