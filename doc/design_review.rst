Design review
=============

The plan of the stage was reviewed before any circuit was designed, and a second time from the
specification and the plan alone. Each finding below was worked as a concrete case, the plan or
the circuit was changed for it, and a testbench or test covers it. A row whose cover is not
built yet says so. Rows 12 and 13 come from the second review.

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
     - The procedure's formulas as extracted miss the worked example by a factor of 4 in IF and
       of 2 in I0, and a Kp fitted in that convention puts every ported W/L off by n.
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
     - ``phases`` prints ``clk_delay_ns``. The model is not built yet.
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
       switch network puts 0.5 pF a side onto the outputs in phase 1 in the array's place,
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

CMFB range at ss_cold
---------------------

``make cmfb-range`` holds the CMFB at ss_cold (1.62 V, -40 C, resistors and capacitors high)
with the outputs driven from sources, and the sense node at the level that the refresh
leaves it. The pairs run below threshold by design (gm/ID near 20). Every pair and tail
device has its drain-source voltage above its saturation voltage over the whole range.

.. list-table::
   :header-rows: 1

   * - Outputs
     - Sense node
     - Smallest pair margin (vds - vdsat)
     - Smallest tail margin (vds - vdsat)
   * - 0.41 to 1.21 V per side, common mode VDD/2
     - 1.001 V
     - 136 mV
     - 53 mV
   * - common mode VDD/2 - 100 mV
     - 0.901 V
     - 107 mV
     - 31 mV
   * - common mode VDD/2 + 100 mV
     - 1.101 V
     - 23 mV
     - 111 mV

