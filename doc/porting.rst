Porting the sizing procedure
============================

The OTA's devices were first sized by the inversion-coefficient procedure of "Fully
differential folded cascode OTA: Procedural sizing" (here "Procedural sizing"), which sizes a
PMOS-input folded-cascode OTA in a 180 nm-class 1.8 V process from its slew rate, bandwidth and
gain. The sizing script (``sizing/``, ``make sizing``) ports it to nfet_01v8 and pfet_01v8 with
EKV parameters fitted to the PDK's models at tt and 27 C. This report gives each guideline that
moved, its figure before and after, and the reason.

Sources of the figures
----------------------

Every figure below comes from one of these runs or files. The sizing figures are at tt and
27 C. The testbench figures come from the extracted core at the corners named, with the switch
network and the clock generator on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Tag
     - Run or file
   * - example
     - ``.venv/bin/python -m sizing tests/cases/procedural_example.toml``, the worked example on
       the source's own device parameters, with the conventions of the sizing script.
   * - sizing
     - ``make sizing``, the sizing script on ``sizing/kaofold.toml`` with the fit at tt, 27 C.
   * - balanced
     - ``python -m sizing`` on a copy of ``sizing/kaofold.toml`` with
       ``up_to_down_resistance = 1``.
   * - one tail
     - ``python -m sizing`` on a copy of ``sizing/kaofold.toml`` without its ``[tail]`` table,
       which sizes the tail as the source does.
   * - netlist
     - The committed netlists ``ip/kaofold_ota.spice``, ``ip/kaofold_bias.spice`` and
       ``ip/kaofold_cmfb.spice``, and their comments.
   * - signoff
     - ``signoff run signoff/kaofold.toml`` on the extracted core as drawn before the output
       range was rebudgeted, at the five locked corners, whose figures are the README's
       extracted columns.
   * - schematic
     - ``signoff sim CONFIG BENCH --corner CORNER`` on the current netlists, with CONFIG a copy
       of ``signoff/kaofold.toml`` without the core's layout and its faults, one testbench at
       one corner a run.
   * - failures
     - The entries of "Design failures", from runs of the circuit as it stood at the time, on
       the schematic unless the entry names the extracted core.

A figure computed with a formula as printed in the source gives the formula and its inputs, so
that it can be checked by hand.

Conventions that reproduce the worked example
---------------------------------------------

Read literally, the source's formulas do not give its worked example's own numbers. The sizing
script uses the conventions that do, for the example and for the fit alike.
``tests/test_sizing.py`` holds the example to I0 = 10 uA, gm1,2 = 37.7 uS, IF1,2 = 11.47, W/L1,2
= 4.77 and Rout = 84 Mohm.

.. list-table::
   :header-rows: 1
   :widths: 22 20 16 21 21

   * - Guideline (Procedural sizing)
     - As printed, source parameters
     - As used, source parameters (example)
     - As printed, fitted SKY130 parameters (sizing inputs)
     - As used, fitted SKY130 parameters (sizing)
   * - I0 from the slew rate, section 1.1
     - I0 = SR x 2 CL with the 50 V/us per output of the source's specification table gives
       10 uA. The same formula on the 100 V/us differential rate gives 20 uA.
     - I0 = SR CL, SR the differential output rate: 100 V/us into 100 fF, 10 uA
     - I0 = SR x 2 CL on 160 V/us into 2 pF: 640 uA
     - 320 uA
   * - Inversion factor from gm/ID, section 1.2
     - IF = (2 ID/(n UT gm) - 1)^2 - 1: 45.9
     - IF = ((2 ID/(n UT gm) - 1)^2 - 1)/4: 11.47
     - pair at 160 uA and 2416.6 uS, pfet n 1.969: 1.52
     - 0.379
   * - W/L from the inversion factor, sections 1.2 and 1.3
     - W/L = ID/(2 n Kp IF UT^2) with IF 11.47: 6.20
     - W/L = ID/(2 n^2 Kp IF UT^2): 4.77
     - pair, IF 0.379, pfet Kp 123.5 uA/V2: 1283
     - 651.8
   * - Thermal voltage
     - 26 mV
     - 26 mV
     - 26 mV
     - 26 mV

Applied to a differential slew rate, the printed bias formula doubles the current. The source's
own table is consistent, because its 50 V/us is the rate of each output. The script states the
slew rate as the differential rate, which is what the stage's 1 V differential step needs. As
it reads, the inversion-factor formula has no division by 4, and the W/L formula has n where
the example needs n^2. A Kp fitted in the printed convention would put every ported W/L off by a factor
of n (1.5 for the nfet, 2.0 for the pfet), so the fit uses the same convention as the sizing
(IS = 2 n^2 Kp UT^2 W/L). A gm/ID at or above 1/(n UT), which no inversion factor reaches,
is refused with a message naming the device. That limit is 29.6 /V for the source's PMOS and
19.5 /V for pfet_01v8, against the 15.1 /V that the SKY130 pair needs.

Two of the example's figures differ from the source by more than rounding. The script gives
L1 = 0.95 um and W1 = 4.5 um from L1 = 2 (ID1/ID3)(Uan/Uap) L3 with ID3 = I1 + I0/2 = 11 uA,
where the source prints 850 nm and 4 um, which that formula gives with 12 uA. The folded
devices and MB1 agree with the source within 3%.

Device parameters
-----------------

The source gives one Kp, n and Ua for each device type (section 1). The script fits Kp and n
to the gm/ID of a 10 um wide device at L 1 um over a window of gm/ID, and Ua, defined by
gds = ID/(Ua L), from the drain conductance at lengths of 0.25 to 4 um and inversion factors of
0.1 to 20. In SKY130 the nfet's Ua at IF 1 falls by a factor of three from 0.25 to 4 um, and
both devices' Ua moves with the inversion factor, so the script interpolates a table where the
source uses a constant. The pfet's table is taken at two
drain voltages, 0.4 V for the folded devices and 0.8 V for the input pair.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 18 18

   * - Parameter
     - Source, NMOS
     - Source, PMOS
     - nfet_01v8 (sizing)
     - pfet_01v8 (sizing)
   * - Kp (uA/V2)
     - 208
     - 40
     - 358.2
     - 123.5
   * - n
     - 1.2
     - 1.3
     - 1.507
     - 1.969
   * - gm/ID window of the fit (/V), largest error
     - 
     - 
     - 6 to 24, 10.3%
     - 10 to 17, 2.4%
   * - Ua (V/um) at IF 1, L 0.25, 0.5, 1, 2, 4 um, drain at 0.4 V
     - 5
     - 16
     - 10.66, 9.29, 8.01, 4.30, 3.44
     - 10.62, 12.85, 14.76, 13.65, 10.74
   * - Ua (V/um) at IF 1, same lengths, drain at 0.8 V
     - 
     - 
     - 
     - 13.89, 20.00, 28.29, 31.65, 29.11
   * - Ua (V/um) of each device as sized
     - 5
     - 16
     - 2.91 (M3/M4), 4.31 (M5/M6)
     - 14.57 (M1/M2), 14.54 (M7 to M10)

Guidelines that moved
---------------------

Each table gives the source's figure, the procedure as written on the SKY130 inputs where it
was run, the sizing script's figure and the committed circuit. The reason follows each table.

Slew target and bias currents
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Guideline
     - Source (section 1.1)
     - Source target on the SKY130 load
     - Sizing
     - Committed
   * - Slew rate and I0
     - 100 V/us differential into 100 fF, 10 uA
     - 100 V/us into 2 pF, 200 uA
     - 160 V/us into 2 pF, 320 uA
     - tail 200 uA fixed and 140 uA from the CMFB (netlist)
   * - I1 = k I0/2
     - k = 1.2, 6 uA
     - 
     - k = 1.1875, 190 uA
     - cascodes 180 uA, sinks 350 uA (netlist)

The slew load is 2 pF a side, the ss_hot load of ``sizing/kaofold.toml``. Slewing a 1 V
differential step into it needs 150 V/us (6.7 ns), and 160 V/us gives 6.3 ns, so the current
was not set by slew alone. The loop bandwidth needs a gm1 of 2.4 mS (next section), which a
300 uA tail reached in the first cut only until the converter's array was driven through a
real switch. Then the loop gave 35 MHz at ss_hot against 40 MHz (failures), and the tail went
from 300 to 320 uA and the branches from 180 to 190 uA. The slew target of 160 V/us is the one
that sets I0 to that tail, and 1.1875 keeps I1 at 190 uA. The wider NMOS cascodes of the
output-range rebudget then cost about 1 MHz at ss_hot, so one load finger a side went to the pair,
which puts the tail at 340 uA and the cascodes at 180 uA with the sinks unchanged. The whole
stage draws 800 uA at tt (schematic), within the specification's 840 uA.

Input pair
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Guideline
     - Source (sections 1.2 and 1.4)
     - As written on SKY130
     - Sizing
     - Committed
   * - gm1,2
     - 2 pi fGBW CL, 60 MHz open loop into 100 fF: 37.7 uS
     - 2 pi 40 MHz x 2 pF: 503 uS
     - 2 pi fu CL/(beta k) at the worst case, 40 MHz, 2 pF, beta 0.26, k 0.8: 2416.6 uS,
       and 2385 uS at the sized device's operating point
     - loop unity-gain frequency 56.5 MHz at tt and 46.4 MHz at ss_hot (schematic)
   * - IF1,2
     - 11.47
     - 0.379 (1.52 as printed)
     - 0.379
     - 0.38 at L 0.35 and 170 uA (netlist)
   * - L1,2
     - gds1 = 0.5 gds3: 850 nm
     - not run
     - from the offset area: 0.36 um, W 236.6 um, 85 um2
     - L 0.35, 8 fingers of 30 um a side, 84 um2 (netlist)
   * - Input capacitance and offset
     - 
     - 
     - cgg 0.403 pF a side against a 0.4 pF budget, offset sigma 1.086 mV estimated
     - offset sigma 0.99 mV over 30 samples at tt (schematic)

The source sizes gm1 for an open-loop bandwidth into its load. Here the OTA works in a loop
whose feedback factor is about 0.26, so gm1 is taken from the loop's unity-gain frequency, the
load and the feedback factor, at typical and at ss_hot with gm/ID 0.8 of typical. The ss_hot
case sets gm1 (the typical case, 55 MHz into 1.7 pF, needs 2259 uS). With 160 uA a side, the
pair then needs gm/ID 15.1, close to the pfet's limit of 19.5, so it works at IF 0.38 in
moderate inversion instead of the source's 11.47.

The source sets the pair's length from its share of the conductance at the folding node. Here
the gain budget takes the pair's gds into Rdown as it is, and the length comes from the gate
area that the offset budget needs. The budget gives the pair 0.9 mV through the offset
expression of Procedural sizing, section 1.5, with the AVT of 5.86 mV um and Abeta of 1% um in
``sizing/kaofold.toml``. The same area sets the input capacitance, which lowers the feedback
factor, so the budget holds it at 0.4 pF a side.

Output resistance and lengths
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Guideline
     - Source (section 1.3)
     - As written on SKY130 (balanced)
     - Sizing
     - Committed
   * - Rout for the gain
     - A0/gm1: 84 Mohm for 70 dB
     - 1.65 Mohm for 72 dB
     - 1.65 Mohm, A0 72.0 dB
     - OTA gain 69.2 dB at tt, 66.7 dB at ss_hot (schematic)
   * - Rup against Rdown
     - balanced, 168 Mohm each
     - Rdown cannot reach 3.3 Mohm within the fitted 4 um
     - 6:1, Rup 11.5 Mohm, Rdown 1.9 Mohm
     - 
   * - Sink length L3
     - 2 L5: 3.3 um
     - 
     - L3 = L5: 2.65 um
     - 4.35 um (netlist)
   * - NMOS cascode length L5
     - 1.66 um
     - 
     - 2.65 um
     - 0.5 um at IF 0.5, W/L 312 (netlist)
   * - PMOS cascode and load lengths L7, L9
     - equal, 464 nm
     - 
     - 0.93 um each, the loads' area from their offset budget
     - cascodes 0.5 um, loads 1 um with 1.66 times the sizing's gate area (netlist)
   * - Sinks' drain voltage
     - 
     - 
     - 
     - a sink-length nfet in triode (``xmt``, 0.85/4.35) under the cascode-gate diode (netlist)
   * - Output range at 1.62 V
     - 
     - 
     - 
     - 0.41 to 1.21 V wanted, droop of the incremental gain at +-0.8 V 8.9 dB at tt and
       32.5 dB at ss_hot against a 3 dB aim (schematic)

Balanced resistances do not port. The pair's own gds lands on the folding node beside the
sink's and caps Rdown near 3 Mohm, so the balanced run finds no length up to the fitted 4 um
that gives Rdown 3.3 Mohm. The script splits the output resistance 6:1 instead, which puts
the length on the PMOS side, where Ua is about three times larger.

The sinks keep the source's IF 10 for their noise and offset (section 1.3). In the source L3 is
twice L5. The script makes them equal, and the committed circuit moves both away from it in
opposite directions. The NMOS cascodes are 0.5 um instead of 2.65 um because their source
capacitance sets the folding-node pole. At the sizing's lengths that node carries 2.03 pF, for a
pole at 209 MHz (sizing), while the hold phase's loop crosses over at 124 MHz at tt (signoff)
and crossed over above 250 MHz at ss_cold before the hold load was added (failures). The sinks
were lengthened to 4.35 um to give the down side back the resistance that the short cascodes
lose. With the sinks at IF 10, 0.6 um cascodes and 0.37 V across the sinks, the OTA gave 62.9 dB
at ss_hot. With sinks at L 4.35, cascodes at L 0.9 and 0.4 V across the sinks it gave 67 dB
(failures).

The voltage across the sinks was first a resistor drop (4 uA through res_high_po), which moves
with the resistor corner while the sinks' saturation voltage moves with the transistors. At ss,
1.62 V, 85 C with the passives low that gave 61.2 dB. A sink-length device in triode, gated by
the cascode gate voltage, now sets it (failures, and "Design review", row 14). Before the output
range was rebudgeted it kept the sinks 0.09 to 0.15 V above saturation, and the gain at ss_hot
was 67.7 dB on the extracted core (signoff).

The PMOS cascodes are 0.5 um instead of 0.93 um for the pole at their sources, at IF 0.85
(netlist). The loads got 1.66 times the sizing's gate area at L 1 um for offset, in fingers the
size of their bias reference, at IF 0.66 against the sizing's 1 (netlist).

Output range
~~~~~~~~~~~~

The procedure sizes the stacks for gain and poles and leaves their headroom to the supply. At
1.62 V each output must swing from 0.41 to 1.21 V, so each stack has 0.41 V at its end of the
range. At ss_hot a sink at IF 10 needs 0.313 V and a cascode at the first cut's IF 2 needs
0.156 V, and with the sinks 142 mV and the loads 132 mV above vdsat at rest the NMOS cascode
left saturation at 0.61 V and the PMOS cascode at 1.21 V (failures). The droop of the
incremental gain at +-0.8 V was 34.2 dB at ss_hot and 20.6 dB at tt (schematic).

The NMOS cascodes now work at IF 0.5 instead of 2, twice the first cut's width at L 0.5, for a
vdsat of 0.09 V at ss_hot. Wider ones cost the loop more bandwidth than the pair's current can
buy back (failures). ``xmt`` is 0.85/4.35, which puts the sinks 0.08 to 0.13 V above saturation
at the five corners and the twelve crossings (the DC run of the design failures, on the
schematic). Each 0.05 um of width more costs about 0.3 dB of gain at ss_hot, because the sinks'
output resistance falls fast near vdsat. The loads carry
0.22 V at tt and 0.24 V at ss_hot (``xmpd`` 2.5/3), which leaves the PMOS cascode 23 mV above
vdsat at 1.21 V and ss_hot. One load finger a side went to the pair (170 uA a side), which
holds the loop at 46.4 MHz at ss_hot against 45.0 MHz before (schematic).

The droop is now 8.9 dB at tt, 8.8 dB at ss_cold, 2.0 dB at ff_cold and 7.3 dB at ff_hot, and
32.5 dB at ss_hot, where the NMOS cascode is still about 0.1 V into triode at 0.41 V (schematic).
Plain cascodes cannot meet the 3 dB aim at 1.62 V and 85 C. The sink takes 0.313 V of the
0.41 V, and the gain at ss_hot falls under 66 dB before the sinks are low enough to saturate the
cascode. A gain-boosted NMOS cascode, whose booster holds the folding node while the sinks sit
at vdsat, is the remaining option.

That option is now built. Each cascode has a booster, and the NMOS cascodes went to 52 um, a
third of the plain width, because a boosted gate no longer buys headroom with width and the
smaller gate left the boosters and the loop faster. ``xmt`` keeps its role for ``vcb``. The
``vcp`` branch (``xmpd``) went, because the load reference's cascode is gated from the PMOS
boosters' reference branch now, and the boosters' references are branches of their own
(``xmtf``, ``xmtg``). The droop figure gave way to the lowest incremental gain over the range,
86 dB or more at four corners and 55 dB at ss_hot, where the NMOS cascode is still in triode at
0.41 V (model, CI run). The procedure has no term for a booster, so these sizes come from the
runs recorded in the design failures and not from its guidelines.

Tail and common-mode feedback
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Guideline
     - Source (sections 1.4 and 1.6)
     - As written on SKY130 (one tail)
     - Sizing
     - Committed
   * - Tail MB1
     - one device like M9 at I0, tuned by the CMFB: L 464 nm, W 49.5 um
     - MB1 at 320 uA, W/L 494, L 0.93 um, W 458 um
     - MB1F 200 uA, IF 1, 154.4/0.5, and MB1C 120 uA, IF 1, 92.7/0.5
     - ``xmb1a``, 20 fingers of 23.33/1 from the tail reference (200 uA, IF 0.66), and
       ``xmb1b``, 137.2/0.35 in 7 fingers (140 uA, mirrored 1:7 from the CMFB loads) (netlist)
   * - Common-mode loop
     - two differential pairs on the gate of MB1
     - 
     - 
     - phase margin 63.9 degrees at worst (tt), output common mode 7.1 mV off VDD/2 at
       ss_hot (schematic)

The source drives the whole tail from the CMFB. Mirrored 1:10 into a device the size of M9,
the large gate puts a pole below the common-mode loop's crossover ("Design review", row 4).
The tail is split into a fixed part from the bias and a part from the CMFB through a short
device whose gate pole stays well above that crossover. The first-cut netlist had 240 uA fixed
and 60 uA from the CMFB. The CMFB share became 120 uA to give the common-mode loop the DC gain
that holds the output common mode against the mirrors' spread ("Design review", row 13), and
140 uA when the pair took the current of one load finger a side.
``xmb1b`` is drawn in fingers of the CMFB loads' width, because at L 0.35 the models bin by
finger width, and fingers of 29.4 um against loads of 4.9 um put the extracted core's output
common mode 16.4 mV off VDD/2 (failures).

Devices as sized and as committed
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 11 9 11 11 11 35

   * - Device
     - ID (uA)
     - IF
     - W/L
     - L (um)
     - W (um)
     - Committed (netlist)
   * - M1/M2
     - 160
     - 0.379
     - 651.8
     - 0.36
     - 236.6
     - 8 x 30/0.35 a side, W/L 686, 170 uA
   * - M3/M4
     - 350
     - 10
     - 31.8
     - 2.65
     - 84.1
     - 35 x 3.96/4.35 a side, W/L 31.9
   * - M5/M6
     - 190
     - 2
     - 86.3
     - 2.65
     - 228.4
     - 156/0.5 in 4 fingers, W/L 312, 180 uA, IF 0.5
   * - M7/M8
     - 190
     - 1
     - 293.4
     - 0.93
     - 271.6
     - 158.3/0.5 in 4 fingers, W/L 317, 180 uA
   * - M9/M10
     - 190
     - 1
     - 293.4
     - 0.93
     - 272.1
     - 18 x 23.33/1 a side, W/L 420, 180 uA
   * - MB1F
     - 200
     - 1
     - 308.9
     - 0.5
     - 154.4
     - ``xmb1a``, 20 x 23.33/1, W/L 467
   * - MB1C
     - 120
     - 1
     - 185.3
     - 0.5
     - 92.7
     - ``xmb1b``, 137.2/0.35 in 7 fingers, W/L 392, 140 uA

The first five columns are the sizing run. The sizing table is where the design started, and
the committed netlist is what every testbench simulates and what is drawn.
