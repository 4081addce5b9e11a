Layout of the core
==================

``kaofold_core`` (bias, OTA and CMFB) is drawn in Magic from the PDK's device generators. The
GDS is not committed. ``make layout`` runs ``layout/kaofold_core.tcl`` in Magic and writes
``build/layout/kaofold_core.gds``, which every testbench of ``signoff/kaofold.toml`` simulates
through its extracted netlist (capacitance only). The top-level script places two parts, each
drawn by its own script, and routes the nets between them in a channel.

.. image:: kaofold_core_layout.png
   :width: 100%

The picture is drawn from the GDS by ``make picture`` (``layout/picture.py`` in KLayout).

Arrangement
-----------

The OTA part (``layout/ota.tcl``) lies below the channel and the CMFB and bias part
(``layout/cmfb.tcl``) above it. Both are mirrored about one vertical axis, so that ``outp`` and
``outn``, ``fn`` and ``fp``, and ``xp`` and ``xn`` carry equal wiring.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Group
     - Arrangement
   * - Input pair, 8 + 8 fingers
     - Two rows in common centroid, AABBAABB over BBAABBAA, so that the vertical axis maps A onto
       B. A dummy at each end. The pair has its own n-well, with the CMFB share of the tail
       (``xmb1b``) beside the lower row.
   * - Sinks, 35 + 35 fingers
     - One interdigitated row of 79 fingers with the references of the same finger in the
       middle (``xmnr``, ``xmnp``, ``xmnt`` and the CMFB tails ``xmat``, ``xmbt``) and a dummy at
       each end. The row's substrate ties carry a metal4 strap.
   * - Loads, 19 + 19 fingers
     - One interdigitated row of 62 fingers with the 20 fixed tail fingers and the PMOS
       references ``xmpr``, ``xmpt`` in the middle and a dummy at each end.
   * - Cascodes
     - Multi-finger devices beside the rows they serve, at the same distance from the axis on
       both sides.
   * - CMFB
     - Pairs cross-coupled, averaging and level-shift capacitors of each side mirrored about
       the axis. The loads are drawn in fingers of the same width as ``xmb1b``.
   * - Divider
     - Eight equal res_high_po segments side by side, with a dummy at each end.
   * - Bias
     - Beside the CMFB, with the vcb decoupling capacitor on the other side.

Every dummy has its gate, source and drain (or both ends) on one rail, so LVS drops it.

Nets that cross between the parts end in metal3 pins on the facing edges. In the channel each
net runs down or up in metal3 from its pins to a metal4 track of its own. A net whose lower pin
lies under another net's upper pin takes the lower track, so two verticals never meet, and the
script stops with an error where no such order exists. Every port and the CMFB sense node
(``sa``) are labelled on metal in the top cell. The sense node is a net of the core, so the
testbenches reach it by the same name on the schematic and on the extracted layout.

Checks
------

``signoff run signoff/kaofold_core.toml`` runs DRC in the PDK's KLayout deck and in Magic's
full rules, LVS in netgen and the extraction. Antenna and density rules are not run. The planted
layout slip of that configuration (a typing slip in the pair's pattern) must fail LVS.

Wiring capacitance
------------------

The first extraction was compared with the schematic's estimated wire loads net by net, before
anything was tuned. The extracted figures are the sums of every capacitor of the extracted
netlist on a net (``signoff extract signoff/kaofold_core.toml``, tt). The schematic carried
5 fF on each inner net of the core and 20 fF on each net between blocks, and those estimates
were removed from the core's files once it was drawn. The stage keeps its 20 fF on the nets
between the core, the switches and the clock generator, which are not drawn.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate (fF)
     - Extracted (fF)
     - Main parts
   * - ``outp``, ``outn``
     - 20
     - 67.5, 64.1
     - cascode drains' wiring, the CMFB's output-side connections, the channel
   * - ``fn``, ``fp``
     - 5
     - 206.1, 207.8
     - 35 sink fingers spread over the sink row, coupling to the tail
   * - ``tail``
     - 5
     - 431.4
     - 20 fixed tail fingers in the load row, to vdd
   * - ``pn``, ``pp``
     - 5
     - 186.8, 186.6
     - 19 load fingers spread over the load row
   * - ``xp``, ``xn``
     - 20
     - 34.3, 34.9
     - gate risers and tracks of the pair
   * - ``sa``
     - 5
     - 33.1
     - sense-side gates, 7 fF to each output in parallel with the averaging capacitors

The folding nodes carry the largest new load. The loop's unity-gain frequency at ss_hot fell
from 41.7 MHz on the schematic to 39.6 MHz on the first extraction, before the outputs were
made lighter, and the phase margin of both phases stayed above 74 degrees.
