Design failures
===============

Each failure met while the stage was brought up, with its cause and its fix. Figures come from
``signoff sim signoff/kaofold.toml BENCH --corner CORNER``, ``make cmfb-range`` or
``signoff run signoff/kaofold_core.toml``, on the circuit as it stood at the time. They are
from the schematic unless a row names the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 26 37 37

   * - Failure
     - Cause
     - Fix
   * - ``stage`` at tt: outputs at 1.68 V for the first periods, and the common mode still
       353 mV off VDD/2 after six periods.
     - The CMFB sense gates meet the rest of the circuit through capacitors alone, so the
       operating point gave them a meaningless level. With 96 fF of refresh capacitance
       against 47 fF of averaging capacitance, each period removed only about half of a wrong
       charge.
     - The refresh capacitors were raised to 0.5 pF against 0.15 pF of averaging capacitance
       a side. Testbenches that need a valid operating point set the sense gates through
       1 Gohm to the level the refresh reaches in steady state.
   * - ``stage`` at tt: settling read as 200 ns although the output had settled in 40 ns.
     - The converter's sampling switch couples the rising clock edge into the output at once,
       and the final value was read at the edge's midpoint, after the kick.
     - The amplify phase ends at the onset of the rising ``clk`` edge. A test with a kick
       after that point holds the measurement to it.
   * - ``stage`` at tt: gain 0.6% high.
     - The held feedback capacitor's two gates opened together. Charge from the output-side
       transmission gate, which depends on the held output, reached the amplifier input
       through the capacitor, so part of the last result leaked into the next one.
       Alternating inputs turn such a memory into a gain error.
     - The input-side gates have their own selects (``fax``, ``fbx``) that open with the early
       tap of phase 1, about 2 ns before the output side.
   * - ``phases`` at tt: ``fax`` closed again for 0.45 ns while ``fa`` opened.
     - The first ``fax`` gating used ``p1b``, which rises before ``fa`` falls.
     - ``fax`` and ``fbx`` are gated by ``hold_x``, the ``hold`` term with the early tap in place
       of ``p1_pre``.
   * - ``stage`` at tt: gain 11% low once the input side opened early.
     - The converter's array, reset to VDD/2, joins the outputs at the falling ``clk`` edge
       while the stage still holds. The kick reached the amplifier inputs through the held
       capacitor, and the input side opened 1.8 ns later, before the hold loop had
       recovered, leaving about 60 mV on the input gates for the next result.
     - Both amplifier inputs are tied to ``vicm`` between the early tap and the end of phase 1
       (select ``xr``), so the input gates start every amplify phase from the same charge.
   * - ``loop`` at ss_cold: hold-phase phase margin 54 to 59 degrees against 60.
     - With the converter's array gone, the hold loop (feedback factor near 0.55) crossed
       over above 250 MHz, close to the folding-node pole. Using the CMFB refresh capacitors
       as the missing load did not work, because the minimum-size gates on the sense side
       isolate them at that frequency, and wide gates there move the common mode (next row).
     - A separate 0.5 pF a side is switched onto the outputs in phase 1 and returned to
       ``vcm`` in phase 2. The hold-phase margin at ss_cold is above 70 degrees.
   * - ``stage`` at tt: output common mode 35 mV off VDD/2.
     - Widened sense-side CMFB gates dumped their channel charge on the sense node at the end
       of phase 1.
     - The sense-side gates are back to minimum size.
   * - ``ota_ac`` at ss_hot: 62.9 dB once the sinks were moved to strong inversion (IF 10).
     - With 0.37 V across them, the sinks sat 50 mV above their saturation voltage, and with
       0.6 um cascodes the down side of the output resistance fell to about 0.7 Mohm.
     - Sinks at L 4.35, NMOS cascodes at L 0.9 and 0.4 V across the sinks. The gain at
       ss_hot is 67 dB.
   * - ``make cmfb-range``: CMFB sense devices 34 mV into triode at +100 mV of output
       common mode, ss_cold.
     - The CMFB tails became strong-inversion copies of the sink finger and took more of the
       headroom under the pairs.
     - ``vcb`` was lowered by 60 mV through the divider under it, with the total drop that sets
       the sink voltage unchanged. The smallest margins are now 23 mV (pair) and 31 mV (tail).
   * - ``stage`` at tt: output common mode 17 mV off VDD/2, and hardly better with twice the
       CMFB share of the tail.
     - The loads and the fixed tail were mirrored from references of another finger width,
       and both came out 2% low, so the CMFB had to supply about 9 uA of tail current beyond
       its nominal share.
     - Loads and fixed tail are now built from fingers the size of their references. The
       tail needed at balance is within 2 uA of nominal at every corner, and the stage's
       common-mode error is 5.5 mV at tt.
   * - ``loop`` at ss_hot: 35 MHz against 40 once the converter's array was driven through a
       proper switch.
     - The first converter model used standard-threshold devices, which are nearly off at
       mid-rail at 1.62 V and -40 C, so its array was hidden behind a high resistance. With
       the full 1 pF visible, the output load was about 2.2 pF against 1.7 pF in the budget.
     - The tail went from 300 to 320 uA and the branches from 180 to 190 uA, both CMFB pairs
       share one sense node (0.15 pF on each output instead of 0.3 pF), and the feedback
       gates on the outputs were narrowed. The loop reaches 41.5 MHz at ss_hot.
   * - ``stage`` at tt: output common mode 18 mV off VDD/2 after the output-side CMFB gates
       were cut to minimum size to lighten the outputs.
     - Not isolated. The converter's array kicks the outputs at the falling ``clk`` edge, a
       few nanoseconds before those gates open, and the likely path is that the narrow gates
       left the level shift behind the outputs at that moment.
     - The output-side gates are wide again (4/0.15 nfet_01v8_lvt, 8/0.35 pfet_01v8_lvt),
       which gives 5.5 mV at tt.
   * - ``make cmfb-range``: sense gates 84 to 269 mV below their intended level.
     - The fixture fed the sense gates through 1e12 ohm, against which gmin and junction
       leakage of a few picoamperes are not negligible.
     - The DC run feeds them through 1 Mohm, and the AC and transient testbenches through
       1 Gohm.
   * - ``ota_ac`` at ss, 1.62 V, 85 C with resistors and capacitors low: 61.2 dB (66.0 dB
       at ff, 1.62 V, 85 C and 66.4 dB at ss, 1.62 V, -40 C, both low).
     - The sinks' drain voltage was 4 uA through res_high_po (``xra``, ``xrd1``, ``xrd2``),
       which follows the resistor corner, while the sinks' saturation voltage follows the
       transistors. At that corner the sinks sat 2 mV below saturation.
     - The resistors are replaced by a sink-length NMOS in triode (``xmt``, 0.7/4.35), gated
       by ``vcn`` under the cascode-gate diode. ``vcb`` comes from a diode of its own (``xmbd``,
       10/0.5, 2 uA from ``xmpb``) on the same node. The sinks sit 0.09 to 0.15 V above
       saturation at the five corners and the twelve crossings, and ``ota_ac`` gives 67.7 dB
       or more at every one. The gain at 1.62 V and 85 C is capped near 67.8 dB by the
       cascodes' headroom, so ``xmt`` is sized for the peak.
   * - ``loop`` at ss_hot: 41.7 MHz, too little margin over 40 MHz for the wiring that
       extraction adds to the outputs and folding nodes (41.4 MHz at fs, 1.62 V, 85 C).
     - Each output carried 422 fF of gates and CMFB coupling besides the converter's array.
       The output-side feedback pfets (27/0.35) alone put 79 fF on it while on, and the
       averaging capacitor 150 fF.
     - The output-side feedback pfets went to 9/0.35, their reset gates to 8/0.15 and
       12/0.35, and the averaging capacitors to 0.1 pF, which leaves 299 fF. The loop reaches
       44.9 MHz at ss_hot and 44.7 MHz at fs, 1.62 V, 85 C.
   * - ``loop`` at ss_cold: hold-phase margin 67.3 degrees with both devices of the
       output-side feedback gates halved.
     - The held capacitor's gate sits inside the hold loop, whose crossover is near 200 MHz,
       and halving its nfet doubled most of its resistance. Lightening the outputs also
       sped up the hold loop more than the amplify loop.
     - The nfets stay at 18/0.15 and only the pfets were narrowed. The hold load went from
       0.5 to 0.75 pF a side, which puts the hold phase's margin at 80 degrees at ss_cold
       without touching the amplify phase.
   * - DRC of the drawn core: metal3 closer than 0.4 um to a wide metal3 line in the channel
       (KLayout m3.3cd, Magic met3.3d).
     - The verticals of the channel ran 0.1 um past their tracks, so a 4 um supply vertical
       ended 0.3 um from the vertical of the net on the next track.
     - Each vertical ends at the edge of its own track, which leaves the 0.5 um track space
       between the verticals of two nets.
   * - ``stage`` at tt on the extracted core: output common mode 16.4 mV off VDD/2, against
       4.4 mV on the schematic. Removing every extracted capacitor left it there.
     - The CMFB loads were drawn in fingers of 4.9 um, while the CMFB share of the tail
       (``xmb1b``) had fingers of 29.4 um. At L 0.35 the models bin by finger width, so the
       1:6 mirror was off and the CMFB had to hold the difference with its pairs.
     - Both are drawn in fingers of 19.6 um (one finger a load, six in ``xmb1b``). A DC run
       with the sense node held by the ideal level shift gives -1.8 mV at tt on both the
       schematic and the extracted core. Fingers of 4.9 um in ``xmb1b`` were tried first, but
       they could not reach the tail strap beside the 30 um pair row.
   * - ``ota_ac`` at ss_hot on the extracted core: 66.5 dB, against 67.7 dB on the schematic.
     - The source of the NMOS cascode gate (``xmpn``, 12.8/1) was drawn as four fingers of
       3.2 um, which carry less current than one of 12.8 um at the same gate, so the sinks'
       drain voltage fell.
     - ``xmpn`` is drawn as one finger. The schematic now carries the finger counts of every
       other device that is drawn split (``xmptp``, ``xmprc``, ``xmbd``, the CMFB pairs and the
       output-side CMFB pfets), and the extracted core gives 67.7 dB at ss_hot, as the
       schematic does.
   * - LVS of the drawn core at the output-range sizes: ``outp`` and ``outn`` each lacked an
       NMOS source/drain, and the layout held two NMOS devices more than the schematic.
     - The output riser of each NMOS cascode lands on the middle column, which was a drain at
       two fingers and is a source at four, so the two drain columns were left floating.
     - A metal2 bar joins the inner drain columns under the riser.
   * - LVS of the drawn core: the drain of ``xmnd`` (3.47/0.5) open, although Magic
       extracted the part's own cell with the diode in place.
     - The via2 that rises from the drain sat on a via1 at a height off the 5 nm grid, and
       Magic dropped it when it wrote the GDS.
     - The diffusion bars of every CMFB and bias device are placed on the 5 nm grid.
   * - DRC of the drawn core: metal2 and via2 spacing at the common source of ``xmnd`` and
       ``xmbd`` (KLayout m2.2, via2.2).
     - The taller ``xmnd`` brought its source bar within 0.38 um of that of ``xmbd``, where
       each dropped to metal3 through its own via2.
     - The two bars are joined in metal2.
   * - ``fn`` and ``fp`` at 111.8 and 112.6 fF on the extracted core against 103 fF, with
       the NMOS cascodes at 156/0.5 in four fingers.
     - Full metal1 on the cascodes' columns, with four gaps of 39 um between a folding node
       and its output (15 fF between them). A single metal1 band a net (about 100 fF) leaves
       the local interconnect to carry the source current over most of the finger.
     - Four bands of 2.3 um a column, alternating between the two nets, each on its own
       metal2 bar. ``fn`` and ``fp`` are at 101.6 and 102.5 fF.

Output range
------------

Failures met while the OTA's stacks were rebudgeted for outputs of 0.41 to 1.21 V at 1.62 V.
Droop is the fall of the OTA's incremental gain at +-0.8 V of differential output against its
value at zero. It comes from ``signoff sim CONFIG model_gain --corner CORNER`` (the model's odd
polynomial) or, where a row says so, from a DC run of the core in the amplify phase with the
output difference held by a servo on the input difference and the gain taken over steps of
20 mV. CONFIG is ``signoff/kaofold.toml`` without the core's layout and its faults, so every
figure is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 26 37 37

   * - Failure
     - Cause
     - Fix
   * - ``model_gain`` at ss_hot: incremental gain 2,199 at zero output and 42.8 at +-0.8 V
       (34.2 dB of droop, 20.6 dB at tt), 19.5 dB of droop at +-0.5 V, and a static gain
       error of 1.80% between inputs of +-0.4 V.
     - The DC run at ss_hot, outputs at 0.41 and 1.21 V. The NMOS cascode of the low output
       (``xm5``) leaves saturation first, at 0.61 V, and at 0.41 V it is 192 mV into triode
       (vds 0.051 V, vdsat 0.243 V). Its sink keeps 46 mV only because the folding node falls
       from 0.455 to 0.359 V. On the high output the PMOS cascode (``xm8``) leaves first, at
       1.21 V (vsd 0.155 V against vdsat 0.158 V), while its load keeps 124 mV. A sink at IF
       10 needs 0.313 V at ss_hot and a cascode at IF 2 needs 0.156 V, 0.47 V in all against
       0.41 V. At rest the sinks sat 142 mV and the loads 132 mV above vdsat.
     - Three rebudgets of the stacks, in the next rows. The third is kept. None reaches 3 dB
       at 1.62 V and 85 C.
   * - Attempt 1: NMOS cascodes 234/0.5 in 6 fingers, PMOS cascodes 316.6/0.5 in 8 fingers,
       ``xmt`` 0.9/4.35, ``xmpd`` 3/3. ``loop`` at ss_hot 41.96 MHz against 45 MHz.
     - The wider cascodes put their junctions and gates on the outputs and folding nodes. The
       DC run gave a droop of 7.6 dB at tt, 7.9 dB at ss_cold, 31.5 dB at ss_hot, 1.8 dB at
       ff_cold and 6.2 dB at ff_hot, and ``ota_ac`` 66.98 dB at ss_hot. At ss_hot the NMOS
       cascode is still 82 mV into triode at 0.41 V.
     - Rejected. The next attempt keeps the NMOS cascodes at twice their first width, leaves
       the PMOS cascodes as they were, and gives the pair 10 uA more a side.
   * - Attempt 2: NMOS cascodes 156/0.5 in 4 fingers, ``xmt`` 0.9, ``xmpd`` 2.5, one load
       finger a side taken off (180 uA) and two fingers added to the fixed tail, so that the
       pair carries 170 uA a side at the same supply current. ``ota_ac`` at ss_hot 66.31 dB.
     - ``loop`` gave 46.3 MHz at ss_hot. ``model_gain`` gave a droop of 31.3 dB at ss_hot,
       7.3 dB at +-0.5 V and a full-scale gain error of 0.98%, but at tt it stopped with "the
       dc transfer does not rise throughout". That run ended in a ramp that crawled at 10 ps
       steps, with the tail-gate servo ringing from step to step, until the servo lost the
       outputs (1.64 and 0.96 V). The DC operating points up to 0.97 V were sound.
     - Rejected for the gain at ss_hot, which leaves 0.3 dB for the extracted core. The model's
       OTA deck integrates with Gear, which leaves the committed design's figures unchanged
       (71.674 dB and 20.562 dB of droop at tt, 67.733 dB and 34.208 dB at ss_hot).
   * - Attempt 3, kept: as attempt 2 with ``xmt`` 0.85, and the pair's extra 20 uA in the
       CMFB share (``xmb1b`` in 7 fingers, 140 uA) with the fixed tail as it was. Droop of
       8.9 dB at tt, 8.8 dB at ss_cold, 32.5 dB at ss_hot, 2.0 dB at ff_cold and 7.3 dB at
       ff_hot, against the 3 dB aim.
     - At ss_hot ``ota_ac`` gives 66.66 dB, ``loop`` 46.4 MHz and ``stage`` a gain error of
       0.35% (0.67% before). The droop at +-0.5 V fell from 19.5 to 9.9 dB and the full-scale
       gain error from 1.80% to 1.08%. ``make cmfb-range`` keeps every pair and tail device
       above vdsat, by 35.5 mV and 16.4 mV at least. At 1.62 V and 85 C the NMOS cascode is
       still about 0.1 V into triode at 0.41 V (DC run). The sink at IF 10 takes 0.313 V of
       the 0.41 V, and its output resistance falls so fast near vdsat that the gain at ss_hot
       goes under 66 dB before the cascode reaches saturation.
     - Kept as the best design that meets every row. Plain cascodes cannot reach 3 dB at
       1.62 V and 85 C, so the remaining option is a gain-boosted NMOS cascode.

Error model
-----------

Failures met while the error model (``python3 -m model``) was brought up, from
``signoff sim signoff/kaofold.toml model --corner CORNER`` on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 26 37 37

   * - Failure
     - Cause
     - Fix
   * - ``model`` at tt: the OTA's DC transfer had not finished after five minutes, although
       the same deck took 9 s when ngspice was run by hand.
     - signoff runs ngspice in its HSPICE-compatible mode (``ngbehavior=hsa``). In that mode
       every point of a DC sweep of the core fell back to gmin stepping, about 2 s a point,
       and a transient through a servo without a pole of its own did not advance past its
       first step.
     - The transfer and the output current are slow transient ramps, down and then up, whose
       two passes are averaged at each output (or input) level, so that the lag of the ramp
       cancels. The servo onto the input difference has a pole at 1 GHz.
   * - ``model`` at ss_hot: the output of the transfer reached only +-0.85 V, short of the
       fitted span, and wider servo targets or a stiffer servo stalled the transient near
       full output.
     - The cascodes leave saturation early at 1.62 V and 85 C (5.4 mV of input for 0.85 V
       of output, where the small-signal gain would need 0.35 mV), and the transient's step
       control collapsed there under reltol 1e-6 and abstol 1e-14.
     - The servo has a loop gain near 400 and a target of +-0.97 V, and the deck runs at
       reltol 1e-5, vntol 10 nV and abstol 1 pA. The transfer reaches +-0.90 V at ss_hot,
       and its gain at zero output is 67.7 dB, as ``ota_ac`` gives.
   * - ``model`` at ss_cold and ff_cold, in a CI run after the memory fix: "ngspice failed on
       switches.sp (source stepping failed)", so ``model_settle`` and ``sfdr`` gave no value
       there.
     - The switch network deck holds every select low for its operating point. The output
       short's two inner nodes then sit between open gates with 5 fF each, and at -40 C their
       leakage is too small for gmin and source stepping to converge.
     - The deck gives every node 1 Tohm to ground (``rshunt``), about six million times the
       impedance of 1 pF at the 1 MHz where the capacitors are read. The model's figures at
       tt, ss_hot and ff_hot came out unchanged to four digits, and both cold corners ran.
   * - Doublet fit of the amplify phase's loop gain at ss_cold (``loop`` on the schematic):
       two poles miss it by 0.115 rms about the crossover and by 0.061 from a tenth of the
       dominant pole to twice the crossover (0.005 and 0.002 at tt, extracted core), and its
       phase margin of 100 degrees is more than two poles can give. A doublet of 1 to 10%
       spread at 2 to 15 MHz, multiplied into the extracted core's loop gain at ss_cold, was
       not found.
     - The converter's sampling switch parts its 1 pF array from the output near the crossover,
       which puts a zero and a pole above it. In a scratch copy of ``loop`` with the array tied
       straight to the outputs, at ss_cold on the schematic, the misfits fell to 0.013 and
       0.0045 and the margin to 83.8 degrees.
     - A doublet is kept only where it halves the wide-band misfit and neither its pole nor
       its zero rests at half the crossover or at the band's low end, so the phase lead is never
       taken for a doublet and ss_cold keeps its two poles about the crossover. The phase lead
       itself is not in the model's step.

Clock generator flow
--------------------

Failures met while ``flow/clkgen.sh`` was brought up, from ``signoff sim signoff/kaofold.toml
clkgen_flow``.

.. list-table::
   :header-rows: 1
   :widths: 26 37 37

   * - Failure
     - Cause
     - Fix
   * - The clock tree step stopped with signal 11 in ``TritonCTS::separateMacroRegSinks``, with
       or without ``dont_touch`` on the delay chains.
     - The tree builder follows ``clk`` through the generator's own gates into the phase logic,
       where it crashes.
     - The tree is built on the ``clk`` input alone (``CTS_ARGS = -clk_nets clk``). The
       generator's gates carry the clock on to the flops, as they do in the netlist.
   * - With ``dont_touch`` on every cell, the flow stopped with ODB-0370 in
       ``repair_clock_inverters``.
     - That step must be free to clone the inverters on the clock path.
     - Only the delay chains and the nets between their stages are kept as instantiated
       (``flow/keep.tcl``). The routed block is therefore a timing and routing check of the
       logic, not the netlist that the transistor benches simulate.
   * - ``signoff extract signoff/kaofold_core.toml``, tt, on the first folded sink array:
       ``fn`` 153.2 fF and ``fp`` 155.4 fF of wiring, against the 103 fF set for the fold.
     - Each drain of the pair and of the sinks lay 0.3 to 0.5 um from the next finger's
       source, and every drain column carried metal1 over its whole height, beside its gate
       and under the pair's 6.5 um tail rails. Folding the row had only shortened the rails.
     - Neighbouring fingers face each other with like terminals, and a drain carries metal1
       only over the part of its column that meets its rail, which gave 118.5 and 120.7 fF.
       Moving the pair's tail rails to the row ends and narrowing the sink rails to 0.3 um gave
       103.2 and 105.5 fF. Inner spines at 3.8 um from the axis in place of 3.4 um gave 104.2
       and 105.6 fF and were dropped. Leaving out the strap pieces that no via reached and
       raising the centre reference's drain 1.2 um from the axis gave 101.8 and 102.6 fF, and
       standing the end dummies 0.6 um off with sink rails of 0.2 um gave 100.5 and 101.3 fF.
   * - LVS of the folded core: the sinks' sources open, once their metal1 was cut back
       towards the tie.
     - The generator's contact metal1 starts 0.085 um inside the diffusion, so a strap drawn
       from the diffusion edge to the tie did not reach it. For a device of one finger the
       generator's ``viasrc`` also sets the right-hand column and ``viadrn`` the left-hand
       one, so the cover of each column was swapped for half the fingers.
     - The strap reaches 0.5 um into the diffusion, and each column's cover is chosen by the
       side that its terminal lies on.
   * - DRC of the folded core: metal1 and metal2 0.1 um apart between the vias of facing drains,
       and metal3 0.08 um apart between two pins of ``cb`` in the channel (KLayout m1.2, m2.2,
       m3.2).
     - The vias of facing drains are wider than the gap between them, and the reference
       drains' pins on the OTA part now land beside the CMFB's pins of the same net.
     - Facing drains are joined in metal1 and metal2 across the gap, and the channel joins two
       pins of one net along their track where they lie closer than the metal3 spacing.


Memory of the last result
-------------------------

Attempts at the share of each result found in the next, from ``signoff sim
signoff/kaofold.toml fullscale --corner CORNER`` (``memory`` at +-0.25 V) and from block runs of
the same netlists with more nodes saved, on the extracted core. The figure is the worse of the
two changes of the sequence (``benches/measure.py``, ``sequence_figures``), at inputs of
+-0.4 V unless a row says otherwise. The limit is 0.025%, one 12-bit step.

.. list-table::
   :header-rows: 1
   :widths: 26 37 37

   * - Failure
     - Cause
     - Fix
   * - ``fullscale`` at tt: 0.071% (``memory`` 0.071%), 0.31% at ss_hot and 0.047% at
       ss_cold in a block run. An eleven-period block run at tt fits 0.071% of the last
       result and nothing of the one before it, and the share is the same whether the
       result is read 100 ns or 195 ns into the amplify phase, so it is charge and not a slow
       settling tail.
     - Two paths of about equal size at tt, both through the charge on the amplifier inputs
       when ``xr`` releases them. The 2 um clear had six time constants to remove the
       converter's kick, 131 mV differential for results of 0.8 V, and left 0.27 mV. The
       input pair also sees its folding nodes through about 22 fF a side (fitted from two
       block runs, 7.3 fF of it wiring), and at the release these still followed the held
       output (6.6 mV apart at tt for 0.66 V of output, 1/100).
     - The next rows. A block run with an ideal clear (5 ohm) gave 0.034%, which is the
       folding nodes' part.
   * - Block run at tt with the clear widened to 8 um: 0.036%.
     - The clear's part was gone (0.03 mV or less left on the inputs), the folding nodes'
       part was not.
     - Kept. The outputs must also be at zero when the inputs are released.
   * - Block run at tt with the held capacitor released one stage after the early tap, and
       ``xr`` (clear and an 8 um output short) started once both capacitors were off:
       0.27%, and 0.18% without the short.
     - The clear started 1.1 ns later and lasted 0.8 ns. The inputs floated on the
       converter's kick in the meantime, the OTA slewed open loop, and its folding nodes
       were 21 mV apart at the release.
     - The clear starts at the early tap again, and phase 1 was stretched for the short.
   * - Block runs with a short of three 24 um devices in series on ``fab``, ``xr`` and
       ``fbb`` and phase 1 two stages longer: 0.0048% at tt, 0.023% at ss_hot and 0.025% at
       ss_cold, but the output common mode 85 mV off VDD/2 at tt.
     - The short acted at the end of phase 1, where it upsets the CMFB (next row). The stack
       also loaded one output more than the other in every phase.
     - Dropped.
   * - Block runs with one 24 um short on ``xr``, made high only in phase 1 with neither
       capacitor on the outputs, and phase 1 four stages longer: 0.0015% at tt, but the
       common mode 118 to 135 mV off VDD/2, and as far with an ideal switch.
     - In phase 1 the CMFB's refresh capacitors hang on the outputs, and their
       minimum-size gates to the sense node conduct unequally for the two sides' 0.33 V
       excursions. The sense node fell 58 mV during the 2 ns short, and the common mode kept
       the offset through phase 2.
     - The short was moved out of phase 1 into the gap before phase 2.
   * - Block runs with the short in the gap (``xr`` from the early tap to the fifth tap of
       the phase 2 chain, three 24 um devices on ``xr``, ``p1b`` and ``xr``, hold ending one
       stage before phase 1) and the first sequence, with one period of run-in: 0.0017% at
       tt, 0.0046% at ss_hot, 0.0027% at ff_hot, and 0.017% against 0.0023% for the two
       changes at ss_cold.
     - At the release the outputs were 7 mV apart at tt and 21 mV at ss_hot, the folding
       nodes 0.05 and 0.5 mV, and the common mode within the first design's. At ss_cold
       the common mode was still settling from the start of the run (-18 mV after the first
       full-scale result, -4 mV three periods later), and the gain at full scale follows it.
     - Kept. The ``fullscale`` and ``memory`` benches have a run-in of three periods, which
       gave 0.0042% at ss_cold.
   * - ``memory`` at ff_hot with the short in the gap: 0.010% for both changes, against
       0.0013% at full scale there and 0.0074% or less at the other corners.
     - The released capacitor floats through the next amplify phase. Its output-side gate
       opened last, and that gate's edge took both plates about 0.3 V down, the input plate
       to between -0.02 and -0.06 V by the last result. The off input-side gate (4 um,
       nfet_01v8) then leaked from the summing node into it. A block run with ideal
       input-side gates gave 0.0006%.
     - The output side opens at the early tap and the input side 0.6 ns later (tt), and
       ``xr`` pulls the input plate to vicm in between. The plates float at 0.17 V, and a
       block run gave 0.0016% at ff_hot. The switches and the clock generator as committed,
       with the figures at the five corners in the README.
   * - ``stage`` at ss_hot, with both groups in one sequence: 0.051% for the change from the
       last half-scale result to the first full-scale one, against 0.0030% for the change in
       the middle (0.0055% and 0.0012% at tt). That first result is 0.66 mV short of its
       repeat and still rises by 98 uV in the last 20 ns of its phase, against about 50 uV
       for the other full-scale results, and its 1.3 V change settles in 135 ns.
     - Not separated in a block run yet. The likely cause is the output common mode, which
       is 6.3 mV below VDD/2 at that result and 1.3 to 1.5 mV below at the next three, since
       at the slow corners the OTA's gain at +-0.8 V follows it (the ss_cold row above). The
       full-scale bench ran its run-in at full scale, so its first result never followed a
       half-scale one.
     - Not fixed. The ``memory`` row misses at ss_hot on the stage sequence.

Spectrum at full scale
----------------------

Attempts at the stretch row ``sfdr`` (70 dB at 1.6 Vpp differential, model) beyond the three
output-range attempts above, which took it from 45.6 to 50.4 dB at ss_hot and from 69.1 to
76.2 dB at tt. The figures come from a command bench that runs the model's OTA and switch
network decks at one corner and prints ``sfdr_figures`` with the seeded capacitor difference
held at 0.031%, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 26 37 37

   * - Failure
     - Cause
     - Fix
   * - ``sfdr`` at ss_cold: 67.4 dB, with 78.6 dB from compression, 76.2 dB from the
       alternating feedback capacitors and 67.8 dB from tracking.
     - The input switches' on-resistance rises from 421 ohm at mid-scale to 636 ohm at the
       ends at 1.62 V and -40 C, and the sampled sine takes a signal-dependent delay through
       it into the 1 pF sampling capacitor.
     - The input gates were doubled (48 and 72 um). Tracking gives 73.8 dB and the row
       72.6 dB at ss_cold. At ss_hot the row stays at 50.4 dB, set by compression, and the
       input gates' extra charge lands on the bottom plates after the top plates have opened,
       so the result does not see it.

Gain-boosted cascodes
---------------------

Failures met while the boosters were brought up on the schematic. The short testbenches ran
through ``signoff sim`` at one corner. The full-scale figures come from the full-scale
sequence of the time (a run-in of three periods, then +, +, -, - at +-0.4 V, 1.6 V changes),
and the offset from 30 seeded samples at tt. ``vrn`` is the nmos boosters' reference, set by
the length of ``xmtf``.

.. list-table::
   :header-rows: 1
   :widths: 26 37 37

   * - Failure
     - Cause
     - Fix
   * - First cut at ss_hot: the folding nodes held at 0.19 V and the supply current at
       682 uA, against 791 uA without boosters.
     - ``vrn`` sat below the sinks' saturation voltage, so the sinks ran in triode and the
       common-mode servo cut the tail to match them.
     - ``xmtf`` lengthened from 4.35 to 5.5 um.
   * - At the next length, ``vrn`` at 1.44 V and ``vrp`` at 0.17 V at ss_hot, with every
       cascode gate at a rail.
     - Each reference was a current into a triode device gated from elsewhere (``vcn`` or
       ``vcp``). Once its drain passed the gate's overdrive the device saturated, and the
       branch had a second operating point at the far rail.
     - A diode of its own above each triode device gates it (``xmdf``, ``xmdg``), so its
       gate stays a threshold above its drain and it cannot saturate.
   * - The pmos boosters could not hold ``pn``: 0.25 V below ``vrp`` at ss_cold, with the
       cascode gate at 0.02 V.
     - The standard pfet diodes of the boosters' loads need 1.0 to 1.2 V of vsg at 1 uA,
       which left the nmos input pair in triode, and the standard pmos cascodes needed a
       gate under 0.2 V at ss_cold.
     - Low-threshold loads in both boosters and low-threshold pmos cascodes (gate 0.5 to
       0.9 V at rest).
   * - ``boost_loop``: 31 degrees for the pmos boosters at ss_hot.
     - Mirrors of L 1 and a ratio of four at the output put two poles near 70 and 130 MHz
       under a 39 MHz crossover.
     - L 0.5 mirrors and a ratio of two with twice the tail: 67 degrees.
   * - ``boost_loop`` read 5 to 12 dB of low-frequency loop gain.
     - The converter's capacitors alone loaded the outputs, so at low frequency the cascode
       could not move the folding node, whatever its gate did.
     - The bench holds the outputs at ac ground with 1 uF, where the booster loop is
       fastest.
   * - ``loop`` at ss_cold: 61.4 MHz and a hold-phase margin of 62.9 degrees, against
       69.2 MHz and 80.2 degrees without boosters.
     - The two gates of each stack had shared one bias net, on which the differential
       signal cancelled. Each boosted gate floats above its booster's crossover. The sinks,
       closer to triode, also lost 2% of their current and doubled their drain capacitance.
     - A gate-to-gate capacitor restored the margin but took the bandwidth, so none was
       kept. The hold load grew to 1.68 pF (below), the nmos cascodes were narrowed to
       52 um and the reference cascodes were gated from the boosters' references, so the
       sinks mirror at their own drain voltage. 73.9 and 62.7 degrees at the worst corners,
       47.2 MHz at ss_hot.
   * - Full scale at ss_hot: memory -0.51% to -0.67%, settling 99 to 169 ns.
     - Replacing each stack's boosters with fixed gate voltages gave -0.265% with the nmos
       boosters alone and 0.0075% with the pmos ones alone. The gate of the low side ended
       each hold phase high and was pulled back by a booster slowed by the cascode's triode
       end. A 0.5 pF gate-to-gate capacitor halved the memory (-0.10%).
     - Two series pfets short the nmos gates in both gaps (``xeq1``, ``xeq2``), so each
       amplify phase starts from their mean: -0.0185% at ss_hot. Without them, -0.78% at tt.
   * - ``offset`` at tt: 3.62 mV sigma, against 0.84 mV without boosters.
     - The nmos boosters' own mismatch moves the folding nodes 36 mV sigma apart. Near
       triode the sinks turn that into current. Without the nmos boosters, 0.98 mV.
     - ``vrn`` raised (8 um: 1.4 mV, but no booster left at the end of the range at ss_hot),
       then mirrors of 1 um2 (1.34 mV), then 1:1 mirrors of 2 um2 carrying the whole tail,
       so their poles stay near 250 MHz: 1.21 to 1.28 mV.
   * - ``cmloop`` at tt: 49 degrees in the hold phase.
     - The boosters' common-mode loops cross over at 40 to 60 MHz, near the common-mode
       loop's own crossover. A capacitor on the tail gate made it worse (38 degrees), and
       gate capacitors of 0.2 pF to ground gave 59 degrees but boosters so slow that the
       full-scale settling took 176 ns and the memory 0.07%.
     - The hold load from 0.75 to 1.68 pF a side, which moves the hold loops' crossovers
       down and leaves the amplify phase alone: 59.6 degrees at worst (ff_cold).
   * - Full scale at ss_hot with ``xmtf`` at 5.5 and 6 um: settling 155 and 172 ns, and at tt
       a memory of 0.029%.
     - The nmos booster's loop at the end of the range fell to 1 to 4 MHz, because the
       cascode's drain-source voltage shrinks as ``vrn`` rises.
     - ``xmtf`` at 4.8 um and the cascodes at 52 um: 5.6 MHz at the end of the range,
       134 ns at ss_hot and 0.020% at tt.
   * - ``offset`` of the extracted core at tt: 1.59 mV sigma over 30 samples, against 1.5 mV.
       Over 100 samples of the schematic, 1.20 and 1.54 mV with two seeds (0.98 and 1.06 mV
       without boosters).
     - The nmos boosters still move the folding nodes 14 mV sigma apart, and with the sinks
       about 50 mV above saturation at tt the draws in the tails reached far.
     - Part of the reference branch's current comes from a pfet gated at ground (``xmpg``),
       so ``vrn`` rises with the supply. The folding nodes sit at 0.36 V at tt instead of
       0.30 V and at 0.35 V at ss_hot: 1.18 and 1.24 mV over 100 samples, and a full-scale
       memory of 0.0008% at tt.
   * - ``boost_loop`` for the nmos boosters at the fast corners: 58.0 degrees at ff_cold on
       the schematic with the supply-fed reference, 57.9 degrees on the extracted core, against
       60 degrees.
     - The folding nodes sit higher at 1.98 V, so the cascode follows its gate more closely
       and the booster's loop crosses over near 47 MHz, under mirror poles near 150 MHz.
     - Not fixed. A tail of 5.5 um gave 59.5 degrees and slower full-scale settling. Gate
       capacitors of 40 fF to ground gave 69 degrees but cost 2.9 MHz of ``loop_ugf`` at
       ss_hot, which the extracted core could not spare. The row is on the pending list.

Layout of the boosters
----------------------

Failures met while the boosters and their references were drawn into the core, and while the
core was redrawn at the revised booster sizes with the gate equaliser, from ``signoff run
signoff/kaofold_core.toml --only drc,lvs`` and ``signoff extract signoff/kaofold_core.toml``
(tt).

.. list-table::
   :header-rows: 1
   :widths: 26 37 37

   * - Failure
     - Cause
     - Fix
   * - DRC of the core: tap contacts and local interconnect outside the ties of the right-hand
       boosters and of the PMOS boosters (KLayout li.5 and m1.4, Magic licon.7 and
       diff/tap.10).
     - A booster is drawn outwards from the axis and in the direction of its row, so its ties'
       corners reached the tap helper in reverse order there, and the helper insets the
       contacts from the first corner.
     - The tap helper orders the corners it is given.
   * - LVS of the core: the gates of the three diodes in each booster open, and DRC found
       metal2 0.035 um apart at each of them (KLayout m2.2).
     - A diode's gate rises in metal3 at the middle of its device, 0.4 um beyond its drain
       column, where each drain track ended.
     - Each drain track reaches over the rises of its diodes.
   * - DRC of the core: diffusion, contact and local interconnect spacing between the guard
       rings of the booster references (KLayout difftap.3, licon.2 and li.3), and the CMFB part
       0.15 um wider than its supply pins.
     - The references were spaced by the generator's box, but each guard ring reaches 0.3 um
       beyond it.
     - The references are placed in rows with their rings 0.3 um apart.
   * - ``fn`` and ``fp`` at 102.4 and 103.3 fF on the extracted core against 103 fF, once the
       NMOS boosters sensed them.
     - Each sense gate and its metal1 bar add 0.77 fF, mostly beside the booster's own drain
       and tail and over its n-well.
     - The sink rails went from 0.2 to 0.14 um and the sink drains from via stacks of 0.46 by
       0.5 um to single vias, which gives 101.3 and 102.1 fF.
   * - LVS of the revised core: the gates of the CMFB's ``p1`` and ``p2`` switches on two nets
       of their own, apart from the ports, once the equaliser took its clocks from the CMFB's
       lower edge.
     - The new lower pins of ``p1`` and ``p2`` were 0.4 um wide, so that they would fit 1 um
       apart. The channel draws its via3 0.2 um narrower than the pin, and Magic writes no cut
       for a via3 under 0.32 um.
     - The two pins are 0.6 um wide, which leaves 0.4 um of metal3 between them.
   * - ``p1`` 1.04 fF to ``outn`` and ``p2`` 0.73 fF to ``outp`` on the extracted revised core,
       against 0.22 fF from ``p1`` to each output before, so every clock edge kicked the outputs
       apart.
     - The two clocks were last in the crossing list and took the top channel tracks, so the
       vertical from each OTA pin rose past the outputs' track on its own side.
     - ``p1`` and ``p2`` come first in the crossing list and take the lowest tracks. Each output
       sees 0.22 fF of ``p1`` and 0.01 fF or less of ``p2``, and carries 1.4 fF more from its
       longer channel vertical.

Crossings with the boosted core
-------------------------------

Misses of the project's own full-scale and memory rows at the crossings outside the five
corners, from ``signoff sim benches/crossings.toml stage --corner CORNER`` on the extracted
core with the boosters, their references and the gate equaliser. Neither has a fix yet, and
both stand on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 26 37 37

   * - Failure
     - Cause
     - Fix
   * - ``stage`` at ``sf_cold`` (sf, 1.62 V, -40 C, passives high): memory 0.599% at half
       scale and 0.538% at full scale, and at ``ff_cold_1v62`` (ff, 1.62 V, -40 C, passives
       low) 0.055% and 0.026%, against 0.025%.
     - Not separated yet. The memory is negative at both scales, each result pushed away from
       the one before, and at ``sf_cold`` it shows as a static gain error of 0.64% at half
       scale and 0.52% at full scale, since a gain taken from repeated inputs is
       g / (1 - mu).
     - None yet.
   * - ``stage`` at ``fs_hot`` (fs, 1.62 V, 85 C, passives high): full-scale settling
       168.5 ns against 150 ns, with the half-scale changes settled in 38.0 ns.
     - Not separated yet.
     - None yet.
