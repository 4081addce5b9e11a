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

The core is 146.0 um by 232.4 um (33,932 um2, the ``kaofold_core.area_um2`` figure of
``signoff run signoff/kaofold_core.toml``). The OTA part (``layout/ota.tcl``, with its boosters
drawn by ``layout/boost.tcl``) lies below the channel and the CMFB and bias part
(``layout/cmfb.tcl``) above it. Both are mirrored about one vertical axis, so that ``outp`` and
``outn``, ``fn`` and ``fp``, ``gn`` and ``gp``, and ``xp`` and ``xn`` carry equal wiring. The
paint, via and placement helpers that both parts and the top level use are in
``layout/common.tcl``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Group
     - Arrangement
   * - Input pair, 8 + 8 fingers
     - Two rows in common centroid, AABBAABB over BBAABBAA, so that the vertical axis maps A onto
       B. A dummy at each end. Neighbouring fingers face each other with like terminals, so a
       drain column lies beside a drain of its own side and a source beside a source. The
       pair has its own n-well, with the CMFB share of the tail (``xmb1b``) beside the lower
       row.
   * - Sinks, 35 + 35 fingers
     - An array of four rows below the pair, each a row of sinks with a dummy at each end.
       Each half row holds one folding node, and the halves cross over from row to row (``fn``
       on the left in rows 0 and 3, on the right in rows 1 and 2), so both nodes share one
       centroid in y and lie 1.0 um apart in x. The references of the same finger
       (``xmnr``, ``xmnp``, ``xmnt`` and the two fingers each of the CMFB tails ``xmat``,
       ``xmbt``) lie between the halves of rows 1 to 3, the tails in common centroid about the
       array's centre. Neighbouring sinks face each other with their drains.
   * - Loads, 18 + 18 fingers
     - One interdigitated row of 60 fingers with the 20 fixed tail fingers and the PMOS
       references ``xmpr``, ``xmpt`` in the middle and a dummy at each end. Each half is
       built from groups of a load of its own side, a load of the other side and a tail
       finger, and the order of the two loads swaps from group to group, so the centroid of
       each load lies a ninth of the finger pitch (0.2 um) off the axis.
   * - Cascodes
     - Multi-finger devices beside the rows they serve, at the same distance from the axis on
       both sides. The NMOS cascodes (``xm5``, ``xm6``) have four fingers of 13 um, with the
       folding node on the two outer columns and the middle one. The PMOS cascodes (``xm7``,
       ``xm8``) are low-threshold devices with their gate contact at the bottom, facing their
       boosters.
   * - Boosters
     - Each booster is one row of its nine devices on the inner side of its cascode, 0.9 um
       from it. The NMOS boosters (``xbn1``, ``xbn2``) start level with the upper half of
       the NMOS cascodes and reach 8.2 um above them, since their input pair is 8 um wide.
       They are mirrored about the axis, and so are the PMOS boosters (``xbp1``, ``xbp2``)
       below the load row, beside the lower end of the PMOS cascodes. From the cascode
       inwards a row holds the pair, its tail, the diode of the crossing mirror and the
       output device of one type, then the other output device and the mirrors. The PMOS
       devices and their tie have an n-well of their own.
   * - Gate equaliser
     - ``xeq2`` 2 um below ``xmb1b`` and ``xeq1`` at its mirror image, 9.5 um from the axis
       in the pair's n-well, between the NMOS boosters.
   * - CMFB
     - Pairs cross-coupled, averaging and level-shift capacitors of each side mirrored about
       the axis. The loads are drawn in fingers of the same width as ``xmb1b``. The averaging
       capacitors are placed by their outer edge and the level-shift capacitors by their inner
       edge, where their wires land, so either can change size in ``cmfb_size`` alone.
   * - Divider
     - Eight equal res_high_po segments side by side, with a dummy at each end.
   * - Bias
     - Beside the CMFB, with the vcb decoupling capacitor on the other side. The booster
       references lie right of ``xmpb``, partly under the supply trunks: an NMOS row
       (``xmdf``, ``xmnf``, ``xmtf``) on a vss rail of its own just above the PMOS row's rail,
       and a PMOS row (``xmpf``, ``xmdg``, ``xmtg``, ``xmpg``) on a vdd rail of its own above
       it.

Every dummy has its gate, source and drain (or both ends) on one rail, so LVS drops it. The
end dummies of the sink array stand 0.6 um further off than the sinks' pitch, since the
outermost drain of a half of nine faces them.

Rows 0 and 1 of the sink array share one gate bar, rows 1 and 2 one substrate tie, and rows 2
and 3 another gate bar, and ``ibias`` rises in metal4 from both bars. Each half row's drains
meet, each through a single via, on a metal2 rail 0.14 um wide. The halves of rows 0 and 3 join
on the inner spines (metal3, 3.4 um from the axis), which rise through the pair to both of its
rows, and those of rows 1 and 2 on the outer spines (6.3 um from the axis), which rise to the
lower row of the pair. The rail of row 0 reaches on to the NMOS cascode of its side. Each
substrate tie of the array carries a metal4 strap to the ``vss`` risers, split where ``ibias``
and the references' drains rise. The references' drains rise in metal4 straight to the channel,
and their pins on the OTA part's edge are placed where they arrive.

The contacts of a drain carry metal1 only over the part of the column that reaches its own
rail, and those of a sink's source only towards its tie, because a full column of metal1
beside the gate and under the other rails loads the folding nodes. The sources of the pair and
of the PMOS cascodes keep full columns, since their currents run along them.

The NMOS cascodes' columns carry metal1 in four bands of 1.56 um (``ota_ncascode_band``, 12%
of the finger), each with its own metal2 bar: the folding node's at the bottom and above the
middle, the output's below the middle and at the top. In fingers of 39 um, full columns put
15 fF between each folding node and its output and 112 fF on each folding node. A single band
a net from the generator would reach the same capacitance, but it leaves the local
interconnect alone to carry the source current over more than half of the finger. With the
bands, the longest run of local interconnect without metal1 is 3.8 um in fingers of 13 um
(12 um in fingers of 39 um, estimated to cost the folding node 5 mV at the source side). At
three times the current per um of finger, the same estimate gives about 1.5 mV. The extraction
carries no resistance, so this drop is not simulated.

Each booster's gates face its cascode's sense point. The drains and sources rise in metal1
to metal2 tracks beyond the row (``tail``, ``da``, ``db``, the crossing mirror's node and the
output, the output farthest out), and the ties lie beyond the tracks. Gates of a mirror are
joined at their contacts, and a diode's gate rises in metal3 over its device to its track.
The NMOS booster's sense gate contact lies level with the folding node's upper metal1 band on
the cascode's inner source column, and a metal1 bar of 1.7 um joins the two, so the folding
node gains no wire beyond that bar and the gate. The PMOS booster's sense gate meets its
cascode's inner source column (``pn`` or ``pp``) the same way. Each output runs in metal3
from its track over the outermost device to the level of the cascode's gate bar. The PMOS
booster's output falls 3 um to a via on the bar. The NMOS cascode's gate bar lies level with
its booster's outer device, 6.9 um below the output's track, so that output crosses the
0.9 um gap in metal2 to a via at the end of the bar, since metal1 there would meet the outer
device's columns. The sense bar lies at the gate contacts and the output beyond the far side of
the row or 4.6 um above the gate contacts, so the two never run side by side.

The reference and bias gates run in metal2 beyond the gate contacts to metal4 risers at 38
to 44 um from the axis (``ota_booster_risers``). ``vrn``, ``vrp`` and ``ibias`` rise to pins of
their own on the OTA part's edge, and ``vbp`` to the load gates' track. Every booster tie takes
vss through a via stack from the vss strap 48 um from the axis, and vdd comes from the load
row's tie down a metal3 feeder just inside the PMOS booster's inner end. In the bias part the
references' verticals are metal3 at fixed x left of the vdd trunk at 69.5 um, and ``vrn`` and
``vrp`` end in pins where theirs reach the lower edge. The vertical of ``vcf`` reaches down to
the third gate track of the NMOS bias row, on which it gates the reference cascodes
(``xmnrc``, ``xmnpc``, ``xmntc``), and ``vcg`` runs along the fifth track of the PMOS row to
the gate of ``xmprc``. ``xmpg`` stands at the right end of the PMOS reference row, because
left of ``xmdg`` its drain would lie under that device's metal2 bars. Its drain falls in metal2
to the ``vcf`` track between the two reference rows, and its gate rises to a metal2 jumper
above the row that ends on the vss trunk.

The gate equaliser's devices lie 9.5 um from the axis, each in one finger of 4 um with its gate
contact at the top. ``gn`` and ``gp`` leave the NMOS boosters' output tracks, which run on in
metal2 towards the axis and turn down 18 um from it, and reach the equaliser's outer columns,
so each carries the same 50 um of metal2 beyond its booster. The inner columns (``geq``) meet
in metal1 below the pair's lower gate tracks. ``p1`` and ``p2`` leave the CMFB's clock wiring
at its lower edge (x = -2 and -3 um), cross the channel and come down metal4 risers 16 um from
the axis to the gates.

Nets that cross between the parts end in metal3 pins on the facing edges. In the channel each
net runs down or up in metal3 from its pins to a metal4 track of its own. A net whose lower pin
lies under another net's upper pin takes the lower track, so two verticals never meet, and the
script stops with an error where no such order exists. Otherwise the tracks follow the order of
the crossing list, which starts with ``p1`` and ``p2``, so those two clocks take the lowest
tracks and cross no output's vertical. Two pins of one net that lie closer than the metal3
spacing are joined along their track. Every port and the CMFB sense node (``sa``)
are labelled on metal in the top cell. The sense node is a net of the core, so the testbenches
reach it by the same name on the schematic and on the extracted layout. ``vrn`` and ``vrp`` are
nets of the core too, labelled on their channel tracks. The OTA's ``fn``, ``fp``, ``pn``,
``pp``, ``tail``, ``gn``, ``gp``, ``hn`` and ``hp`` are labelled in the top cell on copies of
the OTA part's metal as ``xota_fn`` and so on, the names that ``xdut.xota.fn`` takes on the
extracted layout. LVS gives them those names anyway, but the labels keep them on a layout that
fails LVS.

Sizes and placement
-------------------

Every device size is a variable at the top of its script (``ota_*`` in ``layout/ota.tcl``,
``boost_devices`` in ``layout/boost.tcl``, ``cmfb_size`` in ``layout/cmfb.tcl``). The rows of
the OTA part, the cascodes' wells and ties, the sink array's rows, ties and bars, the sinks'
pitch and contact cover, and the NMOS cascodes' gate contact follow from those sizes and finger
counts. The sink array is described by ``ota_sink_rows``, each row as the net of its left half,
its sinks a half and its reference fingers, and the script stops with an error where that table
does not hold ``ota_sink_fingers`` sinks a side or the finger counts of the references. The
following still need an edit when sizes change:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Place
     - Depends on
   * - ``ota_sink_rows``
     - The number of sinks a side and of reference fingers, and the finger width of the
       references, which must equal the sinks'.
   * - ``ota_top_pins``, ``ota_booster_risers``
     - The x of the pins on the OTA part's edge and of the boosters' risers. The cascodes
       (``xm5`` to ``xm8``) and the output pins lie ``ota_cascode_gap`` beyond the load row and
       move out as the load row or ``xm7``, ``xm8`` grow, but the supply, bias and reference
       pins and the risers stay where they are listed. The equaliser's gates rise at the x of
       the ``p1`` and ``p2`` pins. The script stops with an error where a listed pin overlaps
       one placed where its net rises.
   * - ``boost_devices``
     - The boosters' devices in row order with their terminals. The rows' length, tracks and
       ties follow from them. Each tie must still cross the vss strap (``ota_vss_strap``) by
       0.6 um, and the script stops with an error where one does not. A wider booster moves its
       inner end towards the risers and the vdd feeder.
   * - Pair rails in ``draw_ota``
     - The rails' heights and the drains' metal1 cover assume fingers of 30 um.
   * - Equaliser in ``draw_ota``
     - The devices hang 2 um below ``xmb1b`` and the ``geq`` bar runs midway between the
       pair's lower gate tracks and the first sink tie. ``gn`` and ``gp`` turn down at 18 um
       from the axis, clear of the ``cmi`` riser and the supply straps. A wider equaliser or a
       longer ``xmb1b`` must still leave the devices above the pair's lower gate tracks.
   * - ``draw_cmfb``
     - The bias devices and their pins and gate tracks are placed at fixed x (``xmnrc`` to
       ``xmpb`` from 21.5 to 64 um), sized for today's devices. A wider bias device, or an extra
       one, needs its x and its neighbours' moved. A taller one raises its whole row, since
       each row of the CMFB part is as tall as its widest finger (today the 8.67 um of
       ``xmnrc``, ``xmnpc`` and ``xmntc``). The booster references are placed in a row from
       61.7 um, with their verticals at the x listed in ``rise``, which must stay left of the
       vdd trunk and clear of the drain verticals of ``xmt`` and ``xmpb``. Each reference row
       is as tall as its widest device. The drain of ``xmpg`` must lie over the ``vcf`` track,
       which ends at the gate of ``xmtf``, and the script stops with an error where it does
       not.
   * - ``ota_ncascode_band``
     - The metal1 bands of the NMOS cascodes, in percent of the finger width. The bars at
       the bottom and the top need a band of at least 1.5 um.

Checks
------

``signoff run signoff/kaofold_core.toml`` runs DRC in the PDK's KLayout deck and in Magic's
full rules, LVS in netgen and the extraction. Density rules are not run. The planted layout slip
of that configuration (a typing slip in the pair's pattern) must fail LVS.

The antenna rules are checked by the command bench ``antenna`` of the same configuration.
``layout/antenna.sh`` reads ``build/layout/kaofold_core.gds`` into Magic, extracts it and runs
Magic's ``antennacheck`` with the sky130A tech file's antenna rules, and ``layout/antenna.py``
prints the count of violations as ``violations``. The row ``antenna`` holds it to zero. A
missing GDS or log, a check that did not finish, a report line that cannot be read, or a count
that disagrees with Magic's feedback areas fails the bench without a figure.

The core with the current NMOS booster reference (``xmpf`` of 1.2/1, ``xmpg`` of 0.42/5 and
``xmtf`` of 0.42/4) was checked by one whole ``signoff run signoff/kaofold_core.toml`` (SIGNOFF
PASS), whose figures are in the first five rows, and the stage's rows by the CI run of
``signoff/kaofold.toml`` on a clean clone, whose figures are in the last three.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Run
   * - DRC, KLayout deck and Magic's full rules
     - clean
     - ``signoff run signoff/kaofold_core.toml``
   * - LVS
     - match
     - ``signoff run signoff/kaofold_core.toml``
   * - Antenna
     - 0 violations
     - ``signoff run signoff/kaofold_core.toml``
   * - Planted pair pattern slip
     - fails LVS
     - ``signoff run signoff/kaofold_core.toml``
   * - OTA DC gain, extracted core
     - 96.01 dB at tt, 91.00 dB at ss_hot, 89.64 dB at worst (ff_hot_1v62) over the seven
       corners (66 dB min)
     - ``signoff run signoff/kaofold_core.toml``
   * - Offset sigma, 30 samples
     - 1.42 mV at tt (1.5 mV max)
     - CI run, ``offset``
   * - Loop unity-gain frequency, amplify phase
     - 42.2 MHz at ss_hot (40 MHz min), 4.7 MHz under the schematic's 46.9 MHz
     - CI run, ``loop``
   * - Booster loops' phase margin, worst
     - 57.9 degrees at ff_cold, 59.7 at tt, 60.7 at ss_hot (60 degrees min, missed at tt,
       ff_cold and ff_hot)
     - CI run, ``boost_loop``

On the revised core before ``xmpg`` the offset was 1.59 mV at tt over 30 samples (1.28 mV on
the schematic), and with 100 samples the two gave 1.51 and 1.20 mV at seed 1 and 1.47 and
1.54 mV at seed 2, so the draws, not the drawing, set that difference. The extracted netlist
writes the sensed nodes' columns as ``v(xdut.xota_fn)`` and so on, which the measure reads as
well as the schematic's names. On the extracted core the PMOS boosters' loops cross over at
45.5 MHz at tt against 53.5 MHz on the schematic and lose 10 degrees, because ``pn`` and
``pp``, which those loops sense, carry the load row's 182 fF of wiring.

Wiring capacitance
------------------

The first extraction was compared with the schematic's estimated wire loads net by net, before
anything was tuned. The extracted figures are the sums of every capacitor of the extracted
netlist on a net (``signoff extract signoff/kaofold_core.toml``, tt). The schematic carried
5 fF on each inner net of the core and 20 fF on each net between blocks, and those estimates
were removed from the core's files once it was drawn. The stage keeps its 20 fF on the nets
between the core, the switches and the clock generator, which are not drawn.

The core was first drawn with the sinks in one row of 79 fingers, 410 um long, at 410.8 um by
209.9 um (86,202 um2). That row put 206 fF on each folding node. The sink array, the pair's
facing fingers and the drains' partial metal1 were drawn to hold each folding node to at most
103 fF, half of that. The output-range column is the folded array redrawn at the output-range
sizes (NMOS cascodes of 156/0.5 in four fingers, 18 loads a side, seven fingers in ``xmb1b``)
with the NMOS cascodes' banded metal1, the next one is the core with its boosters, and the last
one the core redrawn at the revised booster sizes, with NMOS cascodes of 52/0.5 and the gate
equaliser. Every column of extracted figures comes from ``signoff extract
signoff/kaofold_core.toml`` (tt), on the single row, on the folded array, on the redrawn array,
on the core with boosters and on the revised core.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate (fF)
     - Single sink row (fF)
     - Folded array (fF)
     - Output-range sizes (fF)
     - Boosters (fF)
     - Revised (fF)
     - Main parts on the folded array
   * - ``outp``, ``outn``
     - 20
     - 67.5, 64.1
     - 67.4, 64.1
     - 72.0, 68.7
     - 72.1, 68.4
     - 65.1, 61.3
     - cascode drains' wiring, the CMFB's output-side connections, the channel
   * - ``fn``, ``fp``
     - 5
     - 206.1, 207.8
     - 100.5, 101.3
     - 101.6, 102.5
     - 101.3, 102.1
     - 91.0, 91.8
     - the pair's drain columns beside their sources (25 fF to the tail), the sink rails over
       the sink gates (21 fF to ``ibias``), the substrate (19 fF)
   * - ``tail``
     - 5
     - 431.4
     - 365.6
     - 371.4
     - 374.0
     - 375.4
     - 20 fixed tail fingers in the load row, to vdd
   * - ``pn``, ``pp``
     - 5
     - 186.8, 186.6
     - 186.7, 186.5
     - 180.7, 180.4
     - 182.0, 181.8
     - 182.4, 182.2
     - the load fingers spread over the load row (19 a side, 18 at the output-range sizes)
   * - ``xp``, ``xn``
     - 20
     - 34.3, 34.9
     - 36.6, 36.7
     - 36.6, 37.0
     - 36.6, 36.9
     - 37.0, 37.3
     - gate risers and tracks of the pair, which now also cross the sink array to the pins
   * - ``sa``
     - 5
     - 33.1
     - 33.1
     - 33.6
     - 33.6
     - 30.9
     - sense-side gates, 7 fF to each output in parallel with the averaging capacitors

The folding nodes carried the largest new load of the single row. The loop's unity-gain
frequency at ss_hot fell from 41.7 MHz on the schematic to 39.6 MHz on the first extraction,
before the outputs were made lighter, and the phase margin of both phases stayed above 74
degrees. On the folded array ``fp`` carries 0.9 fF more than ``fn``, mostly from the centre
reference's drain, which rises beside the inner spine of ``fp``.


At the output-range sizes each output carries 4.6 fF more, from the wider NMOS cascodes, and
the tail 5.8 fF more, from the seventh finger of ``xmb1b``. The folding nodes kept 0.5 fF of
margin under 103 fF. The loop's unity-gain frequency at ss_hot was 44.2 MHz on the extracted
core (``signoff sim signoff/kaofold.toml loop --corner ss_hot``), against 46.4 MHz on the
schematic.

With the boosters each folding node also carries its booster's sense gate and the metal1 bar
to it, 0.77 fF in all: 0.34 fF to the booster's own drain beside the gate, 0.15 fF to its
tail and 0.32 fF to its n-well. Sink rails of 0.14 um in place of 0.2 um took 0.54 fF off each
folding node, and single vias on the sink drains in place of stacks of 0.46 by 0.5 um another
0.57 fF, so ``fn`` and ``fp`` carry 101.3 and 102.1 fF, 0.9 fF under 103 fF at the worse one.
The outputs keep their wiring, because each cascode gate's bar was there before as ``vcn`` or
``vcp``. ``pn`` and ``pp`` carry 1.3 fF more, from the PMOS boosters' sense gates, and the tail
2.6 fF more, where the boosters' risers cross the load row's tail rail. The nets that the
boosters and the equaliser brought carry:

.. list-table::
   :header-rows: 1

   * - Net
     - Boosters (fF)
     - Revised (fF)
     - Main parts on the revised core
   * - ``gn``, ``gp``
     - 16.2, 16.2
     - 17.2, 17.3
     - the NMOS cascode's gate beside its columns (2.2 fF to the output and 2.1 fF to the
       folding node), and the route to the equaliser over the substrate and the pair's well
   * - ``hn``, ``hp``
     - 18.7, 18.8
     - 18.8, 18.8
     - the PMOS cascode's gate beside its columns, 7.1 fF to the output and 5.9 fF to ``pn``
       or ``pp``, as ``vcp`` had
   * - ``vrn``, ``vrp``
     - 54.3, 48.6
     - 60.4, 48.9
     - the metal4 risers down to the boosters (``vrn`` 16.8 fF to ``vbp`` beside it), the
       channel and the references' wiring in the bias part
   * - ``geq``
     -
     - 6.1
     - the bar below the pair and the inner columns, 0.7 fF to each of ``gn`` and ``gp``
   * - ``p1``, ``p2``
     -
     - 38.2, 37.6
     - the CMFB's clock wiring and the leads down to its lower edge, side by side (9.5 fF
       between the two), the channel and the risers to the equaliser

At ss_hot the loop's unity-gain frequency lost 2.4 MHz to the wiring of the core with
boosters (40.13 MHz on the extracted core against 42.53 MHz on the schematic), where the core
without them lost 2.2 MHz.

On the revised core the NMOS cascodes' columns are a third as long, which takes 4.3 fF to the
output, 2.9 fF to the gate and 3.4 fF to the substrate off each folding node, so ``fn`` and
``fp`` carry 91.0 and 91.8 fF, 11.2 fF under 103 fF at the worse one. The outputs lose the same
4.3 and 3.0 fF to the folding node and the gate and 1.2 fF to ``sa``, from the smaller
averaging capacitors, and gain 1.4 fF to the substrate, since ``p1`` and ``p2`` take the two
lowest channel tracks and lengthen the outputs' channel verticals. Those two clocks were first
drawn on the top tracks, where each crossed one output's vertical (Design failures, Layout of
the boosters). ``gn`` and ``gp`` lose their coupling to the narrower cascode and gain the
equaliser's wiring, 1.0 fF net. ``vrn`` carries 6.0 fF more, because the NMOS boosters'
reference track moved 17.2 um down with the booster and its riser now runs that much longer
beside that of ``vbp``. The revised core's loop loses 4.7 MHz at ss_hot to its wiring (see
Checks), although its outputs and folding nodes carry less than before. The cause was not
separated.

The later change of the NMOS booster reference (``xmpg`` added, ``xmpf`` and ``xmtf``
resized) lies entirely in the bias part. ``signoff extract signoff/kaofold_core.toml`` (tt) on
that core gives every net of the tables above within 0.1 fF of the revised column.