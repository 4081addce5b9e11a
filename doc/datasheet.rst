Kaofold datasheet
=================

Kaofold is a fully differential switched-capacitor amplifier with a gain of two for SKY130 at
1.8 V. It drives the 1 pF sampling array of a 12-bit SAR converter clocked at 2.5 MHz, and
settles a 1 V differential output step to 0.025% well inside the 195 ns amplify phase. The
amplifier is a PMOS-input folded-cascode OTA whose tail is trimmed by a switched-capacitor
common-mode feedback of two NMOS pairs. A two-phase non-overlapping clock generator of
sky130_fd_sc_hd cells makes every switch phase from the one input clock.

Each figure below is tagged by its source. *Extracted* figures simulate the core (bias, OTA
and CMFB) from its drawn layout, extracted with capacitance only, and the switch network and
the clock generator from their schematics, which are not drawn. *Schematic* figures simulate
only schematics. *Model* figures come from the error model (``model/``), whose parameters are
measured by block simulations at the same corner. Each figure also names its run.

.. list-table:: Runs
   :header-rows: 1
   :widths: 15 85

   * - Run
     - Command
   * - CI
     - ``signoff run signoff/kaofold.toml`` in ``.ci/run`` on a clean clone, at the five corners
       of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot)
   * - core
     - ``signoff run signoff/kaofold_core.toml`` in the same ``.ci/run``
   * - crossings
     - ``make crossings``, the short testbenches at twelve corners outside the five
       (``doc/crossings.rst``)
   * - crossings stage
     - ``signoff sim benches/crossings.toml stage --corner CORNER``, at the four crossings
       where ``make crossings`` runs the ``stage`` testbench
   * - phases
     - ``signoff sim signoff/kaofold.toml phases --corner tt``
   * - switch_ron
     - ``signoff sim signoff/kaofold.toml switch_ron --corner tt``
   * - model_gain
     - ``signoff sim signoff/kaofold.toml model_gain --corner CORNER``, at each of the five
       corners
   * - layout
     - ``make layout``, the core's GDS, measured in KLayout

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - one supply for the analog blocks and the logic
   * - ``ibias``
     - input
     - 10 uA bias current, sunk by the bias generator
   * - ``clk``
     - input
     - 2.5 MHz clock, high in the sample phase (phase 1), low in the amplify phase (phase 2)
   * - ``rst_n``
     - input
     - low holds the stage in phase 1 with one feedback capacitor connected
   * - ``inp``, ``inn``
     - input
     - differential input at a common mode of VDD/2
   * - ``outp``, ``outn``
     - output
     - differential output at a common mode of VDD/2

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Note
   * - Supply
     - 1.62 to 1.98 V
     -
   * - Temperature
     - -40 to 85 C
     -
   * - Clock
     - 2.5 MHz, 50% duty cycle
     - edges of 1 ns through 50 ohm in the testbenches
   * - Bias current
     - 10 uA
     -
   * - Input, differential
     - up to 0.8 Vpp
     - through 100 ohm a side in the testbenches
   * - Output load
     - 1 pF a side
     - the converter's array, switched in phase 2

Operation
---------

The stage samples in phase 1 and amplifies in phase 2. Each side has one 1 pF sampling
capacitor and two 0.5 pF feedback capacitors (``Cfa`` and ``Cfb``), which take turns from one
period to the next. In phase 1 the capacitor that amplified last holds the output through the
converter's sampling instant while the other one is reset. In the gap after phase 1 the held
capacitor leaves the outputs, the outputs are shorted together and the amplifier inputs are
tied to ``vicm``, so every amplify phase starts from zero differential output and only the
memory given under Full signal range is carried into the next result. In phase 2 the
sampling capacitor's charge moves onto the freshly reset feedback capacitor, so
``outp - outn = 2 (inp - inn)`` at the end of the phase. The converter samples the output at
the rising ``clk`` edge. A 1.68 pF hold load a side is switched onto the outputs in phase 1,
when the converter's array leaves them.

The amplify phase moves the output from zero by at most one result (0.8 V differential at
full scale), while the settling rows hold it to 0.025% of the change between results, around
the output's own value at the end of the same amplify phase. The first result after a change
also carries the memory (Full signal range). A 1 V result from the shorted output is given
under Performance.

Each cascode of the OTA has a gain booster of its own. The NMOS boosters hold the folding
nodes ``fn`` and ``fp`` at ``vrn``, and the PMOS boosters hold the loads' drains ``pn`` and
``pp`` at ``vrp``. Both references are branches of the bias generator built like the devices
below the sensed nodes: a triode device gated a diode above its drain, which tracks the sinks'
(or the loads') saturation voltage over process and temperature. Part of ``vrn``'s current
rises with the supply, so the folding nodes sit about 60 mV higher at 1.8 V than at 1.62 V,
where an output of 0.41 V leaves the NMOS cascode 40 to 60 mV. In both gaps two series pfets
short the two NMOS cascode gates, so that every amplify phase starts with them at their
mean.

.. list-table:: Gain boosters
   :header-rows: 1
   :widths: 22 26 52

   * - Booster
     - Senses, drives
     - Circuit
   * - ``xbn1``, ``xbn2``
     - ``fn``, ``fp``; ``gn``, ``gp``
     - Low-threshold pfet pair, 1:1 nfet and low-threshold pfet mirrors of 2 um2, about 7.5 uA
   * - ``xbp1``, ``xbp2``
     - ``pn``, ``pp``; ``hn``, ``hp``
     - nfet pair, low-threshold pfet loads, output ratio of two, about 6 uA


.. list-table:: Clock phases at tt
   :header-rows: 1
   :widths: 40 15 15 30

   * - Interval
     - Value
     - Source
     - Run
   * - Falling ``clk`` to rising ``p2``
     - 6.70 ns
     - schematic
     - phases
   * - Non-overlap, ``p1`` to ``p2`` and ``p2`` to ``p1``
     - 3.40 ns, 3.59 ns
     - schematic
     - phases
   * - ``p1e`` falling ahead of ``p1``
     - 2.32 ns
     - schematic
     - phases
   * - Held capacitor's summing-node side opening after its output side
     - 0.63 ns
     - schematic
     - phases
   * - Non-overlap gaps, every corner
     - 2.3 ns or more
     - extracted
     - CI (``stage``)

Performance
-----------

The limits are those of the specification unless a row names its own. Worst means the worst
of the five corners unless the row names fewer.

.. list-table::
   :header-rows: 1
   :widths: 26 11 16 16 10 21

   * - Figure
     - Limit
     - tt
     - Worst
     - Source
     - Run
   * - OTA differential DC gain
     - 66 dB min
     - 96.0 dB
     - 91.0 dB (ss_hot)
     - extracted
     - CI (``ota_ac``)
   * - Loop unity-gain frequency, amplify phase
     - 40 MHz min
     - 52.7 MHz
     - 42.2 MHz (ss_hot)
     - extracted
     - CI (``loop``)
   * - Loop phase margin, worse phase
     - 60 deg min
     - 77.9 deg
     - 77.0 deg (ff_cold)
     - extracted
     - CI (``loop``)
   * - Settling of a 1 V step to 0.025%, around its value at the phase's end
     - 150 ns max
     - 36.5 ns
     - 45.7 ns (ss_cold)
     - extracted
     - CI (``stage``)
   * - Settling of a 1 V step to 0.025%, around its value at the phase's end
     -
     - 26.3 ns
     - 34.8 ns (ss_hot)
     - model
     - CI (``model``)
   * - Model against transistors, settling
     - 15% max
     - 27.9%, missed
     - 36.4% (ss_cold), missed
     - model
     - CI (``model``, tt, ss_cold and ss_hot)
   * - Settling of a 1 V result from the shorted output to 250 uV
     -
     - 67.5 ns
     - tt only
     - extracted
     - make shorted-step
   * - Closed-loop gain error against 2
     - 1% max, 0.5% at tt
     - 0.018%
     - 0.047% (ss_cold)
     - extracted
     - CI (``stage``)
   * - Closed-loop gain error against 2, inputs of +-0.25 V
     -
     - 0.006%
     - 0.013% (ss_hot)
     - model
     - CI (``model``)
   * - Closed-loop gain error against 2, worse feedback capacitor
     - 0.5% max at tt
     - 0.006%
     - tt only
     - model
     - CI (``model_gain``)
   * - Output common mode against VDD/2, results of +-0.5 V and +-0.8 V
     - 30 mV max
     - 11.1 mV
     - 11.1 mV (tt)
     - extracted
     - CI (``stage``)
   * - Common-mode loop phase margin, worse phase
     - 55 deg min
     - 67.7 deg
     - 67.7 deg (tt)
     - extracted
     - CI (``cmloop``)
   * - OTA offset sigma, 30 samples
     - 1.5 mV max
     - 1.42 mV
     - tt only
     - extracted
     - CI (``offset``)
   * - OTA offset sigma, offset expression, without the boosters
     -
     - 0.88 mV
     - tt only
     - model
     - CI (``model``)
   * - Supply current
     - 840 uA max
     - 827.9 uA
     - tt only
     - extracted
     - CI (``stage``)
   * - Start-up after a 1 us supply ramp
     - 5 us max
     - 3.2 us
     - 3.6 us (ss_hot)
     - extracted
     - CI (``startup``)
   * - OTA input noise density at 1 MHz (estimate)
     - 12 nV/rtHz max (stretch)
     - 8.82 nV/rtHz
     - tt only
     - extracted
     - CI (``noise``)
   * - Input-referred noise, kT/C and OTA (estimate)
     -
     - 223 uV rms
     -
     - model
     - CI (``model``)
   * - SFDR at 1.6 Vpp differential
     - 70 dB min (stretch)
     - 76.2 dB
     - 73.8 dB (ss_cold)
     - model
     - CI (``model``)
   * - Boosters' loop phase margin, worst of both stacks
     - 60 deg min (own row)
     - 59.7 deg, missed
     - 57.9 deg (ff_cold), missed
     - extracted
     - CI (``boost_loop``)
   * - Sinks above the whole tail
     - 10 uA min (own row)
     - 13.2 uA
     - 12.6 uA (ff_hot)
     - schematic
     - CI (``currents``)
   * - Core area
     -
     - 146.0 x 232.4 um
     -
     - layout
     - CI (``signoff/kaofold_core.toml``)

The output common mode is read at the end of the last eight amplify phases of the ``stage``
sequence (Full signal range), whose results are all +-0.5 V or +-0.8 V. At the cold corners a
result near zero after larger ones, which no testbench here applies, leaves it further from
VDD/2.

The short testbenches meet every row at the twelve crossings but one (crossings):
``loop_ugf`` is 39.4 MHz at fs, 1.62 V, 85 C with the passives high, against 40 MHz. The model's
settling time is held to the transistors' at tt, ss_cold and ss_hot only, where the model bench
also runs the whole-stage transient. It misses there because it leaves out the boosters'
recovery after the slew, which the transistors show as a slow, slightly ringing tail.

Full signal range
-----------------

The rows below are the project's own, in ``signoff/kaofold.toml``, at every corner. The
``stage`` testbench applies a run-in of three periods and then the inputs +, +, -, - at
+-0.25 V and again at +-0.4 V (1 V output changes, then 1.3 V and 1.6 V). The static gain error
of each group comes from its two repeated inputs, and the memory, the share of the previous
result found in the next, from each change and the repeat after it, the worse of the two. The
lowest incremental gain is that of the OTA over the whole +-0.8 V differential output, from the
odd polynomial that the model fits to the DC transfer.

.. list-table:: Full signal range (CI)
   :header-rows: 1
   :widths: 26 10 9 9 9 9 9 19

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Source, run
   * - Static gain error, inputs of +-0.4 V
     - 1% max
     - 0.008%
     - 0.014%
     - 0.052%
     - 0.018%
     - 0.019%
     - extracted, ``stage``
   * - Static gain error, inputs of +-0.4 V
     -
     - 0.008%
     - 0.009%
     - 0.062%
     - 0.005%
     - 0.008%
     - model, ``model``
   * - Static gain error, inputs of +-0.25 V
     -
     - 0.018%
     - 0.047%
     - 0.023%
     - 0.010%
     - 0.017%
     - extracted, ``stage``
   * - Static gain error, inputs of +-0.25 V
     -
     - 0.006%
     - 0.008%
     - 0.013%
     - 0.005%
     - 0.006%
     - model, ``model``
   * - Settling of the full-scale changes to 0.025%
     - 150 ns max
     - 38.2 ns
     - 41.1 ns
     - 131.3 ns
     - 29.9 ns
     - 38.7 ns
     - extracted, ``stage``
   * - Memory, inputs of +-0.4 V
     - 0.025% max
     - 0.0066%
     - 0.0097%
     - 0.0035%
     - 0.031%
     - 0.0016%
     - extracted, ``stage``
   * - Memory, inputs of +-0.25 V
     - 0.025% max
     - 0.0027%
     - 0.034%
     - 0.0008%
     - 0.025%
     - 0.0011%
     - extracted, ``stage``
   * - Lowest OTA incremental gain over +-0.8 V, at 0.8 V
     - 64 dB aim
     - 86.5 dB
     - 86.6 dB
     - 55.0 dB
     - 97.3 dB
     - 83.6 dB
     - model, ``model``
   * - SFDR at 1.6 Vpp
     - 70 dB min (stretch)
     - 76.2 dB
     - 73.8 dB
     - 76.0 dB
     - 76.1 dB
     - 76.1 dB
     - model, ``model``

The boosters hold the OTA's gain at 91 dB or more at every corner, so the full-scale gain
error is 0.052% at worst (ss_hot) and the SFDR meets its stretch row everywhere. At 1.62 V and
85 C the NMOS cascode of the low output is still in triode at the end of the range, which sets
the lowest incremental gain there (55 dB, under the 64 dB aim) and slows the NMOS booster to
about 5 MHz, so the full-scale settling takes 131 ns. The memory misses its rows at ss_cold
(half scale) and ff_cold (both), which stand on the pending list with the model's settling and
the boosters' phase margin at tt, ff_cold and ff_hot.

Curves
------

.. figure:: kaofold_settling.png

   Settling of the last 1 V step at tt, transistors (extracted) and model (CI, ``stage`` and
   ``model``).

.. figure:: kaofold_loop_gain.png

   Differential loop gain of the amplify and hold phases at tt (extracted, CI, ``loop``).

.. figure:: kaofold_dc_transfer.png

   DC transfer of the OTA and its incremental gain against the differential output at tt
   (extracted, CI, ``model``). The model's compression is an odd polynomial fitted to it.

.. figure:: kaofold_offset.png

   Input-referred offset of 30 seeded samples at tt (extracted, CI, ``offset``).

.. figure:: kaofold_noise.png

   Input-referred noise density of the OTA at tt, from ``.noise`` of the core alone
   (extracted, CI, ``noise``).

The curves are drawn by ``make plots`` from the folders of a ``signoff run``.

Error model
-----------

The model predicts the stage's errors from block simulations at the same corner. Finite gain
comes from the OTA's DC gain ``A0`` and the feedback factor ``beta``, which includes the OTA's
input capacitance, as ``1 / (1 + A0 beta)``. Compression comes from an odd polynomial fitted
to the OTA's DC transfer, and the closed-loop transfer is solved point by point. Settling is
counted from the falling ``clk`` edge through the clock generator's delay, and is slewing on
the OTA's measured output current followed by a two-pole linear response. The two poles are
fitted to the amplify phase's own loop gain, measured with Tian probes. Where that loop gain
shows a pole and a nearby zero below the crossover, as a booster slower than the main loop
leaves, the model fits them as a doublet over a band from below the dominant pole to above the
crossover and carries the doublet's slow tail into its step. The stage's present loop gain
shows none at any corner. The offset comes from
the offset expression of "Fully differential folded cascode OTA: Procedural sizing",
section 1.5, with ``AVT`` and ``Abeta`` fitted to 100 seeded pairs of each device at the sizes
used. The noise is the kT/C noise of the capacitors in both phases plus the OTA's ``.noise``
density over the closed-loop bandwidth. ngspice has no periodic noise analysis, so this is an
estimate. The SFDR is taken from a coherently sampled sine at 1.6 Vpp differential output,
with the compression, the alternating gain of ``Cfa`` and ``Cfb`` (their difference taken from
200 seeded capacitor pairs) and the input switches' signal-dependent tracking.

.. list-table:: Model parameters at tt (CI, ``model``)
   :header-rows: 1
   :widths: 50 25 25

   * - Parameter
     - Value
     - Measured by
   * - OTA DC gain ``A0``
     - 97.2 dB
     - DC transfer
   * - Feedback factor ``beta``
     - 0.248
     - switch network and OTA input capacitance
   * - Amplify phase unity-gain frequency and second pole
     - 52.9 MHz, 343 MHz
     - loop gain, Tian probes
   * - Slewing current
     - 171 uA
     - OTA output current
   * - Falling ``clk`` to ``p2``
     - 6.75 ns
     - clock generator with its loads
   * - ``AVT``, pfet and nfet
     - 7.15, 4.74 mV um
     - seeded device pairs
   * - ``Abeta``, pfet and nfet
     - 0.040, 0.16 % um
     - seeded device pairs
   * - Offset sigma, pair, sinks and loads
     - 0.78, 0.17, 0.38 mV
     - offset expression
   * - ``Cfa`` against ``Cfb``, sigma
     - 0.031%
     - seeded capacitor pairs
   * - SFDR limited by compression, alternating gain and tracking
     - 105.6, 76.2, 89.9 dB
     - model

Clock generator logic
---------------------

The clock generator's source is ``rtl/kaofold_clkgen.sv``, a structural netlist of
sky130_fd_sc_hd cells. ``rtl/spice.py`` types ``ip/kaofold_clkgen.spice`` out of it, which the
transistor benches simulate. An Icarus testbench (``tests/clkgen/``) checks the phases against
a reference model at phase granularity, and a reset test fails on any unknown output. The
PDK's cell models switch in zero time there, so gap widths are judged by the transistor
benches.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Figure
     - Limit
     - Value
     - Run
   * - Failed checks of the logic bench and the reset test
     - 0
     - 0
     - CI (``clkgen_sim``)
   * - Setup slack, slow and fast, 5% derate
     - 0 ns min
     - 198.9 ns
     - CI (``clkgen_flow``)
   * - Hold slack, slow and fast, 5% derate
     - 0 ns min
     - 0.205 ns
     - CI (``clkgen_flow``)
   * - Routing violations
     - 0
     - 0
     - CI (``clkgen_flow``)

``flow/clkgen.sh`` takes the RTL through the PDK's stock OpenROAD flow for sky130hd. The flow
keeps the delay chains as instantiated but may clone, resize and buffer other cells, so its
routed block (622 um2 of cells) checks the logic's timing and routing and is not the netlist
that the transistor benches simulate.

Layout
------

.. image:: kaofold_core_layout.png
   :width: 100%

The core is 146.0 um by 232.4 um (layout) and passes DRC in KLayout and in Magic's full rules,
LVS in netgen and Magic's antenna check (core). ``doc/layout.rst`` describes it.

Limitations
-----------

- The switch network and the clock generator are not drawn. Their figures come from their
  schematics, with estimated wire loads of 5 fF on the clock generator's nets and 20 fF on
  the nets between blocks.
- Density rules are not run on the core.
- The model's settling misses its row at tt, ss_cold and ss_hot (22.6 to 36.4% against 15%,
  CI), because it leaves out the boosters' recovery after the slew.
- The memory misses its rows at ss_cold (half scale, 0.034%) and ff_cold (0.031% and 0.025%)
  (extracted, CI). It also misses them at two crossings outside the five, ``sf_cold`` (sf,
  1.62 V, -40 C, passives high) with 0.599% at half scale and 0.538% at full scale, and
  ``ff_cold_1v62`` (ff, 1.62 V, -40 C, passives low) with 0.055% and 0.026% (extracted,
  crossings stage).
- The NMOS boosters' loops keep 57.9 to 59.7 degrees at tt, ff_cold and ff_hot against the
  project's 60 degrees (extracted, CI).
- At 1.62 V and 85 C the NMOS cascode of the low output is in triode at the end of the range,
  so the lowest incremental gain there is 55 dB (model, CI) and the full-scale settling takes
  131 ns (extracted, CI). The tone of the alternating feedback capacitors lies at 76 dB at
  every corner.
- At the crossing ``fs_hot`` (fs, 1.62 V, 85 C, passives high) the full-scale settling takes
  168.5 ns, over the project's 150 ns (extracted, crossings stage). Its cause has not been
  separated.
- The noise figures are estimates from ``.noise``, since ngspice has no periodic noise
  analysis.
