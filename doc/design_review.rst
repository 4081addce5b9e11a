Design review
=============

The plan of the stage was reviewed before any circuit was designed, and a second time from the
specification and the plan alone. Each finding below was worked as a concrete case, the plan or
the circuit was changed for it, and a testbench or test covers it, except rows 29, 30, 32 and 33,
which belong to parts that are not built yet and stand in ``signoff/pending``. Rows 12 and 13 come from
the second review, rows 14 to 27 from the review of the first cut and of the plan for the
remaining work, and rows 28 to 36 from the review of the drawn and modelled stage and of
the plan beyond the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Output reset to zero in every sample phase: a 1 V step ends at 0.31 and 1.31 V per side at
       1.62 V, where the cascodes drop out at ss_hot.
     - serious
     - The output is held. Two feedback capacitors per side take turns, so results alternate
       between +0.5 and -0.5 V differential and each side stays within 0.25 V of VDD/2.
     - ``stage`` at every corner (``settle``, ``gain``, ``output_cm``)
   * - 2
     - An NMOS CMFB pair tied to an output at 0.56 V is cut off at ss_cold, and the output common
       mode settles far from VDD/2.
     - serious
     - The pairs sense through a switched-capacitor level shift refreshed from the divider's
       VDD/2, so each pair stays inside its own input range.
     - ``stage`` (``output_cm``) and ``startup`` at every corner, and ``make cmfb-range`` at
       ss_cold (result below)
   * - 3
     - In the open-loop AC bench, inductors from output to input set the inputs at the output
       common mode, above the PMOS pair's input range.
     - serious
     - Each inductor carries a source of VDD/2 - ``vicm``. The bench prints its operating point
       and gives no gain when the output common mode or the tail is off.
     - ``ota_ac`` at every corner
   * - 4
     - A 1:10 CMFB mirror into a tail sized like M9 puts a pole below the common-mode crossover.
     - serious
     - The tail is split into a fixed part of 200 uA from the bias and a CMFB part of 120 uA,
       mirrored 1:6 through devices of L 0.35 to keep the gate pole well above the
       common-mode crossover. The larger share than planned gives the common-mode loop its
       DC gain (row 13).
     - ``cmloop`` at every corner, both phases
   * - 5
     - The procedure's formulas as extracted miss the worked example by a factor of 4 in IF,
       its bias formula doubles I0 when it is given the 100 V/us differential slew rate (its own
       table is consistent at 50 V/us a side), and a Kp fitted in that convention puts every
       ported W/L off by n.
     - serious
     - The conventions that reproduce the worked example are used for the example and for the
       fit, and a gm/ID at or above 1/(n UT) is refused.
     - ``tests/test_sizing.py``
   * - 6
     - With 0.35 pF of input capacitance the pair alone gives 1.0 mV of offset sigma, and the
       total sits one standard error below the 1.5 mV row.
     - minor
     - Input capacitance is budgeted at 0.4 pF and the sinks and loads get their own offset
       budget.
     - ``offset`` (30 samples)
   * - 7
     - The cascodes' drains double the OTA's own output capacitance, and at ss_hot the loop
       reaches only 42 MHz.
     - minor
     - gm1 is budgeted at 2.4 mS at typical.
     - ``loop`` at ss_hot, ``supply_current``
   * - 8
     - The CI run needs 110 to 130 CPU minutes against a budget of 120.
     - minor
     - ``startup`` uses a coarse time step, and the stage run is timed.
     - CI run time, recorded in the README
   * - 9
     - A Tian probe on one side of the differential loop reads T/(2+T), about 0 dB.
     - minor
     - The loop is probed on both sides in anti-phase.
     - ``tests/test_measure.py`` on a differential loop of known gain
   * - 10
     - The clock generator's delay is 10 to 20% of the settling time and no block run gives it to
       the model.
     - minor
     - The model bench measures that delay at its corner.
     - ``model`` (``clk_to_p2_ns`` and ``model_settle`` at tt, ss_cold and ss_hot), and
       ``phases`` (``clk_delay_ns``)
   * - 11
     - ``p1e`` tapped from the same delay chain as ``p1`` can rise before ``p2`` falls, clamping
       the inputs while the OTA still amplifies.
     - minor
     - Only the falling edge of ``p1e`` is early, and it rises 2 ns or more after ``p2`` falls.
     - phase gaps printed by ``stage`` at every corner, and by ``make phases``
   * - 12
     - The converter disconnects its 1 pF in the sample phase, so each output carries about
       0.55 pF. The differential loop's crossover rises near 385 MHz and the common-mode loop's
       by 2.8 times, which costs both loops their phase margin.
     - serious
     - ``loop`` and ``cmloop`` run the hold phase with the converter's array disconnected. The
       switch network puts 0.75 pF a side onto the outputs in phase 1 in the array's place,
       and the CMFB's refresh capacitors sit on the outputs then too. The NMOS cascodes are
       kept short (L 0.9) so the folding-node pole stays above the hold-phase crossover.
     - ``loop`` and ``cmloop`` (hold phase) at every corner
   * - 13
     - Degenerated CMFB pairs that must accept the full output swing have too little gain. A 1%
       error in the sinks costs about 27 mV of output common mode.
     - serious
     - The outputs are averaged capacitively onto one sense node for both pairs, so the pairs
       see no differential swing and are not degenerated. The CMFB drives 120 uA of the
       320 uA tail (1:6), and the loads and the fixed tail are built from fingers the size of
       their references, so the tail needed at balance is within 2 uA of nominal at every
       corner (``ota_ac``).
     - ``stage`` (``output_cm``) at every corner, ``cmloop`` for the faster common-mode loop
   * - 14
     - ``ota_ac`` gave 61.2 dB at ss, 1.62 V, 85 C with the resistors and capacitors low, against
       66 dB. The sinks' drain voltage was 4 uA through res_high_po, which follows the resistor
       corner, while the sinks' saturation voltage follows the transistors.
     - serious
     - The sinks' drain voltage is set by a sink-length NMOS in triode (``xmt``) gated by the
       cascode gate, whose drop follows the sinks' saturation voltage. The resistors are gone,
       and the core's own configuration keeps those corners.
     - ``ota_ac`` in ``signoff/kaofold_core.toml`` at those corners on the extracted core, and
       ``make crossings``
   * - 15
     - ``loop`` gave 41.5 MHz at ss_hot on the schematic, 3.5% above 40 MHz before extraction
       adds wiring to the outputs and folding nodes, and the supply current (799 of 840 uA)
       could not buy the margin back.
     - serious
     - The outputs were made lighter: the output-side feedback pfets went from 27 to 9 um, the
       reset gates of the feedback capacitors shrank, and the averaging capacitors went from
       0.15 to 0.1 pF, which took 123 fF off each output. The loop reached 44.9 MHz at ss_hot
       on the schematic before the core was drawn.
     - ``loop`` at every corner on the extracted core, ``make crossings``, and the output load
       record (``doc/output_load.rst``)
   * - 16
     - ``ota_ac``, ``offset`` and ``noise`` read the tail current from device names, and
       ``stage``, ``loop`` and ``cmloop`` drove the CMFB sense node by its name inside the CMFB.
       The extracted core is flat and renumbers its devices.
     - serious
     - The sense node is a net of the core (``sa``), labelled in the top cell, and the benches
       judge the tail by the voltage across it (``tail_headroom_mv``), so no bench reads a
       device of the core.
     - every bench on the extracted core in ``signoff run``
   * - 17
     - ``stage`` spent its first microsecond in reset, and at ss_cold it was the longest run
       in CI.
     - minor
     - Reset is released before the first clock edge, so the first amplify phase starts at
       610 ns, and the run ends at 2.42 us with the same five amplify phases and the same
       two measured steps.
     - CI run time, recorded in the README
   * - 18
     - On a clean clone ``make check`` stopped with ``No module named pytest`` until
       ``make venv`` had run.
     - minor
     - ``make check``, ``make test``, ``make sizing`` and the bench targets make the Python
       environment on first use.
     - a clean-clone run of ``make check``
   * - 19
     - The hold phase sets ``pm_deg``, and each capacitance taken off the outputs or the summing
       nodes to speed the amplify phase speeds the hold loop about twice as much.
     - serious
     - Both loops print both phases. The hold load grew from 0.5 to 0.75 pF a side, which
       keeps the hold phase's margin near 80 degrees at ss_cold and leaves the amplify phase
       untouched.
     - ``loop`` and ``cmloop``, which print both phases, at every corner
   * - 20
     - ``pm_deg`` is the hold phase's margin, so a model fed with it gets the amplify phase's
       settling wrong.
     - serious
     - The model bench measures the amplify phase's own loop gain with Tian probes and fits
       its two poles there.
     - ``model_settle`` at tt, ss_cold and ss_hot
   * - 21
     - Once the core is drawn, a slip planted in its SPICE alone moves no simulated figure and
       only fails LVS.
     - serious
     - The circuit fault is planted in ``kaofold_switches``, and each fault names the item
       that must fail.
     - the ``[[fault]]`` entries of both configurations
   * - 22
     - ``Cfa`` and ``Cfb`` alternate, so a difference between them puts a tone at
       ``fs/2 - fin``, which a model with nominal capacitors cannot show.
     - serious
     - The model takes the difference from a seeded mismatch run of the capacitors, and adds
       the input switches' tracking.
     - ``sfdr`` (stretch, printed), and the planted fault on ``model_gain_typical``
   * - 23
     - The kit's cell models switch in zero time in Icarus, so gap widths are zero there.
     - minor
     - The logic bench checks order at phase granularity. Gap widths stay with ``stage`` and
       ``phases``. Because order within one time step follows gate depth there, ``xr`` taken
       from ``p1_pre`` is not caught by the logic bench.
     - ``clkgen_sim``, and ``stage`` (gaps printed)
   * - 24
     - An ABBA over BAAB pair maps A onto A about the vertical axis, so ``xp`` and ``xn`` cannot
       get mirrored wiring.
     - minor
     - The pair is drawn AABBAABB over BBAABBAA.
     - ``lvs`` and ``offset`` on the extracted core
   * - 25
     - Dummies at the row ends are extracted as devices and fail LVS unless they can be
       dropped.
     - minor
     - Every dummy has gate, source and drain on one rail.
     - ``lvs`` of ``signoff/kaofold_core.toml``
   * - 26
     - If the SystemVerilog were typed out of the SPICE, a slip planted in the RTL would never
       reach the logic bench.
     - minor
     - ``rtl/kaofold_clkgen.sv`` is the source, and ``rtl/spice.py`` types the SPICE out of it.
     - the ``[[rebuilt]]`` entry and the logic fault of ``signoff/kaofold.toml``
   * - 27
     - A slope factor below one was sized, and an absurd gain target ended in a Python
       traceback.
     - minor
     - Every number of the sizing file is checked against a physical range and stops the
       script with one line that names the key.
     - ``tests/test_sizing.py`` (``slope_below_one``, ``absurd_gain``)
   * - 28
     - With inputs of +-0.4 V the stage's gain error is 2.6% at ss_hot against 0.35% at tt, and
       no row of the specification, read at +-0.25 V, shows it.
     - serious
     - Full-scale rows of the project's own at every corner, from a sequence with repeats. The
       OTA's stacks were rebudgeted for 0.41 to 1.21 V at 1.62 V in three recorded attempts
       (NMOS cascodes near weak inversion, a lower sink drain, less drop across the loads),
       which took the full-scale gain error at ss_hot from 2.25% to 1.35%. The gain row stays
       in ``signoff/pending`` at ss_hot with that figure.
     - ``stage`` (``fullscale_gain``, ``fullscale_settle``) at every corner
   * - 29
     - In an offset-storage mode with a level-shift capacitor, the summing node has no DC path in
       phase 1, so the tracking input's charge moves the output by ``(Cs/Cls) vin``, -0.4 V a
       side at full scale with one unit.
     - serious
     - Not built. The mode comes after the second gain setting, and the choice between a
       level-shift capacitor sized from the phase-1 swing and an auxiliary nulling input is
       made at its own review.
     - not built (``signoff/pending``)
   * - 30
     - The switch network and the clock generator carry ideal wire loads, which LVS refuses, and
       the flow may clone, resize and buffer, so its routed block cannot match the typed-out
       netlist.
     - serious
     - Not built. The wire loads move into an include read only on the schematic once those
       blocks are drawn, and the flow then keeps every instance and net.
     - not built (``signoff/pending``)
   * - 31
     - A gain that halves at +-0.8 V gives an HD3 of ``1/(4 A0 beta)``, -68 dB at ss_hot, so a
       6 dB droop target misses the 70 dB stretch row.
     - minor
     - The droop target is 3 dB. The model prints the droop at +-0.5 and +-0.8 V at every
       corner. After three recorded attempts the target is met only at ff_cold, and the
       stretch row ``sfdr`` stays on the pending list at ss_hot.
     - ``model`` and ``model_gain`` (``droop_0p8_db``), ``sfdr``
   * - 32
     - A ``gain4`` register on the rising ``clk`` edge races the end of phase 2, and a copy
       gated from ``p2`` glitches at the converter's sampling instant.
     - minor
     - Not built. The register is planned inside the gap before phase 1, on the fall of the
       phase-1 start term.
     - not built (``signoff/pending``)
   * - 33
     - Once drawn, the switch network adds wiring to the summing nodes and outputs, and the
       loop's margin at ss_hot is about 65 fF a side on both together.
     - minor
     - Not built. 30 fF of wiring is budgeted on each summing node and output, to be run in
       ``loop`` at ss_hot before the network is drawn.
     - not built (``signoff/pending``)
   * - 34
     - Two extra periods at +-0.4 V in the stage transient mix memory into the gain error and
       lengthen CI's longest run.
     - minor
     - A bench of its own with a run-in and the sequence +, +, -, -, and one at +-0.25 V, each
       about as long as ``stage``.
     - the CI time in the README
   * - 35
     - A standing ``tool:`` pending row for the antenna check would block every release.
     - minor
     - The PDK's Magic antenna check is a command bench of the core's own configuration, with
       a row on its violation count.
     - ``antenna`` of ``signoff/kaofold_core.toml``, ``tests/test_antenna.py``
   * - 36
     - About 0.07% of each result was carried into the next at tt, and the gain rows, read with
       alternating inputs, took it for gain error.
     - serious
     - Static gain error and memory are measured apart. The inputs are cleared through wider
       switches and the outputs are shorted in the gap before phase 2, so both start every
       amplify phase from the same charge.
     - ``stage`` (``memory``, ``memory_half``) at every corner,
       ``tests/test_measure.py``

CMFB range at ss_cold
---------------------

``make cmfb-range`` holds the CMFB at ss_cold (1.62 V, -40 C, resistors and capacitors high)
with the outputs driven from sources, and the sense node at the level that the refresh
leaves it. The pairs run below threshold by design (gm/ID near 20). Every pair and tail
device has its drain-source voltage above its saturation voltage over the whole range. The
figures are from the schematic as it stands, after the output-range rebudget.

.. list-table::
   :header-rows: 1

   * - Outputs
     - Sense node
     - Smallest pair margin (vds - vdsat)
     - Smallest tail margin (vds - vdsat)
   * - 0.41 to 1.21 V per side, common mode VDD/2
     - 0.988 V
     - 148 mV
     - 38.5 mV
   * - common mode VDD/2 - 100 mV
     - 0.888 V
     - 119.6 mV
     - 16.4 mV
   * - common mode VDD/2 + 100 mV
     - 1.088 V
     - 35.5 mV
     - 97.0 mV

