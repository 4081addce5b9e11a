Output load
===========

In the amplify phase each output drives the converter's 1 pF array through its sampling
switch, the feedback capacitor of that period (0.5 pF to the summing node) and the junction
and channel capacitance of every gate that meets the output. The table lists the part that
the devices add on one side (``outp``) at tt. The circuit is that of the ``loop`` testbench
in the amplify phase, with feedback capacitor ``a`` connected and ``b`` open, on the schematic.

The figures come from an operating-point run of that circuit with ``signoff sim`` at tt, which
printed ``@m[cdd] + @m[capbd]`` (or ``@m[css] + @m[capbs]`` for a source at the node) of each
transistor and ``@c[capacitance]`` of each capacitor. A gate that is on adds both of its
terminals, because the plate of the feedback capacitor behind it moves with the output.
"Before" is the schematic with the sinks' bias repaired and the switch network as first
built, "after" is the schematic as it stands.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Device or capacitor
     - Before (fF)
     - After (fF)
     - Size after
   * - OTA cascode drains (``xm6``, ``xm8``)
     - 53.0
     - 53.0
     - unchanged
   * - CMFB averaging capacitor (``xcap``)
     - 150.0
     - 102.2
     - 7 x 7 um
   * - CMFB output-side gate, off (``xmt1n``, ``xmt1p``)
     - 4.7
     - 4.7
     - unchanged
   * - Feedback gate ``a`` nfet, on (``xmn_fa_out_p``)
     - 26.4
     - 26.4
     - unchanged
   * - Feedback gate ``a`` pfet, on (``xmp_fa_out_p``)
     - 79.2
     - 26.4
     - 9/0.35
   * - Feedback gate ``b``, off (``xmn_fb_out_p``, ``xmp_fb_out_p``)
     - 17.6
     - 10.5
     - 18/0.15, 9/0.35
   * - Reset gate of ``a``, off (``xmn_ra_out_p``, ``xmp_ra_out_p``)
     - 23.4
     - 7.8
     - 8/0.15, 12/0.35
   * - Hold-load gate, off (``xmn_hold_p``, ``xmp_hold_p``)
     - 9.4
     - 9.4
     - unchanged
   * - Converter sampling switch, on
     - 58.7
     - 58.7
     - fixed by the converter
   * - Total of the devices above
     - 422.3
     - 299.1
     -
   * - Converter array
     - 999.8
     - 999.8
     - fixed by the converter
   * - Feedback capacitor ``Cfa``, to the summing node
     - 499.9
     - 499.9
     - unchanged
   * - Hold load ``xcd_p``, phase 1 only
     - 499.9
     - 747.3
     - 19.18 x 19.18 um

The estimated wire loads (20 fF on each output in the stage, 5 fF on each feedback plate) are
not in the table. The 123 fF taken off each output raised the loop's unity-gain frequency at
ss_hot from 41.7 to 44.9 MHz (``loop`` on the schematic). The hold load grew to 0.75 pF a
side so that the hold phase, which speeds up about twice as much, keeps its phase margin
(80.1 degrees at ss_cold, against 73.4 before).

The narrower pfets raise the feedback gate's worst on-resistance over the output range at
ss_cold from 847 ohm to 2.07 kohm (``switch_ron``), at the top of the range where the pfet
conducts alone. With both outputs moved 0.35 V up in a scratch copy of the ``loop`` testbench
at ss_cold, the hold phase's margin is 73.5 degrees, against 73.8 with the first switches
and the 0.5 pF hold load.

The table was not measured again after two later changes that add to the outputs. The NMOS
cascodes doubled in width for the output range, and the output short of the memory fix
(three 24 um devices between the outputs, off in phase 2) adds about 16 fF a side, which cost
about 0.5 MHz of the loop's unity-gain frequency at ss_hot (``signoff sim signoff/kaofold.toml
loop --corner ss_hot``, extracted core). The loop's figures after both are in the README.
