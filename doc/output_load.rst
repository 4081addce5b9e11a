Output load
===========

In the amplify phase each output drives the converter's 1 pF array through its sampling
switch, the feedback capacitor of that period (0.5 pF to the summing node) and the junction
and channel capacitance of every gate that meets the output. The table lists the part that
the devices add on one side (``outp``) at tt. The circuit is that of the ``loop`` testbench
in the amplify phase, with feedback capacitor ``a`` connected and ``b`` in reset, on the
schematic.

The figures come from an operating-point run of that circuit with ``signoff sim`` at tt on the
schematic, which printed ``@m[cdd] + @m[capbd]`` (or ``@m[css] + @m[capbs]`` for a source at
the node) of each transistor and ``@c[capacitance]`` of each capacitor. A gate that is on adds
both of its terminals, because the plate of the feedback capacitor behind it moves with the
output. "First switches" is the schematic with the sinks' bias repaired and the switch network
as first built, "lighter outputs" the schematic once the outputs were made lighter, and "now"
the schematic as it stands, with the boosted cascodes (NMOS at 52 um, PMOS of low threshold),
the CMFB's averaging capacitors at 0.07 pF and the hold load at 1.68 pF. The "now" column was printed by ``doc/output_load.py``, which writes
the deck and a configuration of one testbench into a scratch folder and reads the run's log:

.. code-block:: sh

   python3 doc/output_load.py deck build/output_load
   signoff sim build/output_load/output_load.toml output_load --corner tt --schematic
   python3 doc/output_load.py table build/signoff/output_load.sim.output_load/spec/output_load/tt/run.log

.. list-table::
   :header-rows: 1
   :widths: 40 13 13 13 21

   * - Device or capacitor
     - First switches (fF)
     - Lighter outputs (fF)
     - Now (fF)
     - Size now
   * - OTA cascode drains (``xm6``, ``xm8``)
     - 53.0
     - 53.0
     - 52.2
     - 52/0.5, 158.3/0.5 low threshold
   * - CMFB averaging capacitor (``xcap``)
     - 150.0
     - 102.2
     - 75.6
     - 6 x 6 um
   * - CMFB output-side gate, off (``xmt1n``, ``xmt1p``)
     - 4.7
     - 4.7
     - 4.8
     - 4/0.15, 8/0.35
   * - Output short, off (``xmn_short_out_p``)
     -
     -
     - 9.2
     - 24/0.15
   * - Feedback gate ``a`` nfet, on (``xmn_fa_out_p``)
     - 26.4
     - 26.4
     - 26.3
     - 18/0.15
   * - Feedback gate ``a`` pfet, on (``xmp_fa_out_p``)
     - 79.2
     - 26.4
     - 26.6
     - 9/0.35
   * - Feedback gate ``b``, off (``xmn_fb_out_p``, ``xmp_fb_out_p``)
     - 17.6
     - 10.5
     - 10.5
     - 18/0.15, 9/0.35
   * - Reset gate of ``a``, off (``xmn_ra_out_p``, ``xmp_ra_out_p``)
     - 23.4
     - 7.8
     - 7.8
     - 8/0.15, 12/0.35
   * - Hold-load gate, off (``xmn_hold_p``, ``xmp_hold_p``)
     - 9.4
     - 9.4
     - 9.4
     - 8/0.15, 16/0.35
   * - Converter sampling switch, on
     - 58.7
     - 58.7
     - 58.9
     - 8/0.15, 16/0.35, fixed by the converter
   * - Total of the devices above
     - 422.3
     - 299.1
     - 281.2
     -
   * - Converter array
     - 999.8
     - 999.8
     - 999.8
     - two 15.66 x 15.66 um units, fixed by the converter
   * - Feedback capacitor ``Cfa``, to the summing node
     - 499.9
     - 499.9
     - 499.9
     - 15.66 x 15.66 um
   * - Hold load ``xcd_p``, phase 1 only
     - 499.9
     - 747.3
     - 1699.4
     - 29 x 29 um

The estimated wire loads (20 fF on each output in the stage, 5 fF on each feedback plate) are
not in the table. Making the outputs lighter took 123 fF off each, which raised the loop's
unity-gain frequency at ss_hot from 41.7 to 44.9 MHz (``loop`` on the schematic). The hold load
grew to 0.75 pF a side so that the hold phase, which speeds up about twice as much, keeps its
phase margin (80.1 degrees at ss_cold, against 73.4 before).

The narrower pfets raise the feedback gate's worst on-resistance over the output range at
ss_cold from 847 ohm to 2.07 kohm (``switch_ron``), at the top of the range where the pfet
conducts alone. With both outputs moved 0.35 V up in a scratch copy of the ``loop`` testbench
at ss_cold, the hold phase's margin is 73.5 degrees, against 73.8 with the first switches
and the 0.5 pF hold load.

Since then the devices have put 36.7 fF more on each output. The NMOS cascodes, twice as wide
for the output range, add 27.3 fF, and the outer device of the output short, off in phase 2,
adds 9.2 fF, less than the 16 fF estimated for the short when it was added. The loop's
unity-gain frequency at ss_hot is now 45.9 MHz on the schematic
(``signoff sim signoff/kaofold.toml loop --corner ss_hot --schematic``), against 46.4 MHz
before the output short was added, and 43.7 MHz on the extracted core in the CI run. The
rebudget that widened the cascodes also gave the input pair 10 uA more a side, so the
schematic figures before and after it do not isolate the load.

With the boosters the devices put 281.2 fF on each output, 54.6 fF less than with the widened
plain cascodes: the NMOS cascode's drain at 52 um gives back 28.1 fF and the smaller CMFB
averaging capacitor 26.6 fF. The boosted gates are not in the table, because the cascode's
gate-drain overlap now reaches a node that its booster moves, and an operating point cannot
show how far. ``loop`` at ss_hot gives 46.9 MHz on the schematic and 42.2 MHz on the extracted
core in the CI run of the boosted stage. The hold load grew to 1.68 pF a side, which keeps the
hold loops' crossovers under the boosters' and leaves the amplify phase alone.
