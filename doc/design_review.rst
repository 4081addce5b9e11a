Design review
=============

The plan of the stage was reviewed before any circuit was designed, and a second time from the
specification and the plan alone. Each finding below was worked as a concrete case, the plan or
the circuit was changed for it, and a testbench or test covers it, except rows 29, 30, 32 and 33,
which belong to parts that are not built yet and stand in ``signoff/pending``. Rows 12 and 13 come from
the second review, rows 14 to 27 from the review of the first cut and of the plan for the
remaining work, and rows 28 to 36 from the review of the drawn and modelled stage and of
the plan beyond the specification. Rows 37 to 40 come from runs of the stage after the memory
fix, and rows 41 to 47 from the review of the plan for gain-boosted cascodes and for CI's run
time. Most of their fixes are still being built, so their last column names the run that is
planned to cover them, marked as planned, until that run has been made.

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
     - The droop target was 3 dB. After three recorded attempts it was met only at ff_cold,
       and the stretch row ``sfdr`` stays on the pending list at ss_hot. The droop has since
       given way to the lowest incremental gain over the range (row 45).
     - ``model`` and ``model_gain`` (``gain_min_db``), ``sfdr``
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
   * - 37
     - At 1.62 V and 85 C the plain stacks cannot keep the OTA's gain over outputs of 0.41 to
       1.21 V, because a sink at IF 10 needs 0.313 V and its cascode about 0.1 V more. After
       three recorded rebudgets the full-scale gain error is 1.35% at ss_hot, 1.39% at sf and
       1.41% at fs (1.62 V, 85 C, resistors and capacitors low), and the model's SFDR at
       1.6 Vpp is 50.2 dB at ss_hot.
     - serious
     - Both stacks get gain-boosted cascodes, each booster holding its cascode's source at a
       reference from a replica branch, and the two NMOS gates are equalised in the gaps.
       ``fullscale_gain`` left the pending list (CI figures in the README).
     - ``stage`` (``fullscale_gain_error_pct``) and ``model`` (``sfdr_db``) at every corner.
       The full-scale sequence at sf and fs at 1.62 V and 85 C is not run
   * - 38
     - A clean-clone CI run took 38 minutes of wall time and 239 CPU minutes on 8 cores, over
       the 30-minute aim. Its eighteen long transients (``stage``, ``fullscale`` and
       ``memory`` at five corners, and the model's own at three) ran in three waves of 8 to
       14 minutes each.
     - serious
     - One long sequence a corner, in ``stage``, gives the half-scale, full-scale and memory
       figures. ``make convergence`` (schematic, with the boosters, tt and ss_hot) kept the
       0.1 ns step: at tt the full-scale settling moved 18% at 0.2 ns and 14% at 0.5 ns, while
       every figure at ss_hot held to 0.5 ns.
     - CI's wall and CPU time and the CPU time of every testbench at one corner, in the README
   * - 39
     - At 1.62 V and 85 C the OTA's DC gain is 66.51 to 66.67 dB at every process (ss, sf and
       fs with resistors and capacitors low, tt with them low), 0.5 to 0.7 dB above its row,
       so any added load or drift there fails ``ota_gain``.
     - minor
     - The boosted cascodes, with an aim of 80 dB: 89.6 dB at worst over the core's seven
       corners (``signoff run signoff/kaofold_core.toml``, extracted core).
     - ``ota_ac`` at the five corners and ``make crossings`` at the twelve crossings
   * - 40
     - Every amplify phase starts from the shorted output, so the settling rows see an
       excursion of one result (0.5 V at half scale), not the 1 V change that their band is
       taken from, and the datasheet did not say so.
     - minor
     - The README and the datasheet state it. A 1 V result from the shorted output settles to
       250 uV in 67.5 ns at tt on the extracted core, against 32.7 ns before the boosters,
       because the boosters recover from the slew in its tail.
     - ``make shorted-step`` (``benches/shorted_step.sp``, tt, outside CI)
   * - 41
     - The two NMOS cascodes share one gate net today, and so do the two PMOS ones, so the
       signal coupled through their gate-drain overlap (about 47 fF at 156 um) cancels there.
       With a booster on each gate, a booster near 20 MHz holds its gate only in part at the
       loop's 43.7 MHz crossover, which puts about 30 fF a cascode (12 to 75 fF) on each
       output. That costs about 3% of ``loop_ugf`` at ss_hot and leaves about 6% of margin.
     - serious
     - ``loop`` ran at ss_hot with the boosters on the schematic before the redraw. Separate
       gates floated above the boosters' crossover and cost 5 to 11% of ``loop_ugf``, which
       the narrower NMOS cascodes, the smaller CMFB averaging capacitors and sinks mirrored at
       their own drain voltage bought back: 46.9 MHz on the schematic and 42.2 MHz on the
       extracted core at ss_hot, 5.6% above the row, but 39.4 MHz at the fs_hot crossing
       (``make crossings``), which is on the pending list. The drawn switch network's wiring budget
       is not set again yet, because the network is not drawn.
     - ``loop`` at ss_hot, schematic and extracted core (``doc/failures.rst``)
   * - 42
     - At the end of the range (0.41 V at ss_hot, 40 to 60 mV across the NMOS cascode) the
       cascode's gate-to-source gain falls from 0.73 to about 0.35, so a booster sized for
       20 MHz at rest runs at about 7 MHz there. Its slow tail (tau about 23 ns, 2 to 16 mV a
       side) adds 50 to 100 ns to the 81 ns full-scale settling, against 150 ns. A testbench
       at rest passes.
     - serious
     - ``boost_loop`` prints each stack's loop at rest and with the outputs at VDD/2 +- 0.4 V,
       from the sensed node's response to a current into its reference. At ss_hot the NMOS
       loop falls to about 5 MHz at the end of the range, and the full-scale settling at
       ss_hot is about 130 ns against 81 ns before the boosters. The model fits a doublet below
       the crossover where the loop gain shows one, and none shows. Its settling leaves out the
       boosters' recovery after slewing, so ``model_settle`` is on the pending list.
     - ``boost_loop`` (``boost_pm``) and ``stage`` (``fullscale_settle_ns``) at every corner,
       ``model`` (``settle_error_pct``) at tt, ss_cold and ss_hot
   * - 43
     - A half-scale sequence that also gave the full-scale memory would keep every cascode
       0.19 V or more from triode, so a carry-over that arises only near the ends of the range
       would not be seen.
     - minor
     - The memory at full scale stays a row of its own, from the full-scale group of the one
       sequence.
     - ``stage`` (``memory_pct``, ``memory_half_pct``) at every corner
   * - 44
     - Boosters and references of 40 uA on today's 802 uA give 842 uA at tt, against 840 uA.
       Taking the current from the cascode branches leaves ``loop_ugf`` alone, because the
       pair sets it, but erodes the sinks' margin over the whole tail, 10 uA today (350
       against 340 uA), which a full-scale step steers almost entirely to one side.
     - minor
     - The boosters and references take about 31 uA. The CMFB's share of the tail and the
       branches are unchanged, and the vcp branch of the bias went. The sinks are mirrored at
       their own drain voltage, so the pair keeps its current. ``currents`` prints the sinks'
       margin over the whole tail on the schematic, 12.6 uA at worst (ff_hot).
     - ``stage`` (``supply_current``) at tt, ``currents`` (``sink_margin``, 10 uA at least) at
       every corner
   * - 45
     - An incremental-gain aim of 73 dB mixed two definitions. HD3 is a quarter of the change
       of the large-signal gain error over the range, and on a quadratic profile the
       incremental error changes three times as fast, so 74 dB of SFDR needs an incremental
       gain of about 1,600 (64 dB) at a feedback factor of 0.26, and about 2,450 (68 dB) at
       the gain of four.
     - minor
     - The aim is 64 dB at the gain of two and 68 dB at the gain of four. The model prints the
       lowest incremental gain over the whole +-0.8 V differential output, and fails where the
       fitted transfer folds back or stops short of +-0.8 V (README for the CI figures).
     - ``model`` and ``model_gain`` (``gain_min_db``, ``gain_min_vod_v``) at every corner,
       ``tests/test_model.py``
   * - 46
     - The PMOS cascodes' gate sits at 0.197 V at ss_cold and 0.311 V at ss_hot (operating
       point of the extracted core in ``ota_ac``), so a PMOS-side booster whose output stage
       needs about 0.2 V cannot reach it at ss_cold. The NMOS cascodes' gate sits at 1.07 to
       1.16 V, so the NMOS-side booster's output must reach about 1.26 V at ss_hot with its
       input near 0.35 V.
     - minor
     - The PMOS cascodes are low-threshold devices, so their boosted gate sits at 0.5 to
       0.9 V, and the PMOS booster's output reaches it at ss_cold as well as at ss_hot.
     - ``boost_loop`` (``boost_pm``) at ss_cold and ss_hot, at rest and at the end of the range
   * - 47
     - The CMFB's reference gate ``vcb`` is built on the sinks' drain node ``rn``. Moving ``rn``
       to the sinks' saturation voltage plus 40 mV for a booster reference would take the
       CMFB tails' margin at ss_cold from 16.4 mV to between -3.6 and -73.6 mV.
     - minor
     - The boosters' references are branches of their own. ``make cmfb-range`` with them gives
       16.6 mV of tail margin at ss_cold (below).
     - ``make cmfb-range`` at ss_cold

CMFB range at ss_cold
---------------------

``make cmfb-range`` holds the CMFB at ss_cold (1.62 V, -40 C, resistors and capacitors high)
with the outputs driven from sources, and the sense node at the level that the refresh
leaves it. The pairs run below threshold by design (gm/ID near 20). Every pair and tail
device has its drain-source voltage above its saturation voltage over the whole range. The
figures are from the schematic as it stands, with the boosters and their references, whose
branches leave ``rn`` and ``vcb`` as they were.

.. list-table::
   :header-rows: 1

   * - Outputs
     - Sense node
     - Smallest pair margin (vds - vdsat)
     - Smallest tail margin (vds - vdsat)
   * - 0.41 to 1.21 V per side, common mode VDD/2
     - 0.989 V
     - 146.9 mV
     - 38.7 mV
   * - common mode VDD/2 - 100 mV
     - 0.889 V
     - 118.4 mV
     - 16.6 mV
   * - common mode VDD/2 + 100 mV
     - 1.089 V
     - 34.3 mV
     - 97.1 mV

