.subckt kaofold_ota vdd vss xp xn outp outn vbn vrn vrp vbp vbt cmi p1 p2

* tail
xmb1a_1 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xmb1a_2 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xmb1a_3 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xmb1a_4 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xmb1a_5 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xmb1a_6 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xmb1a_7 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xmb1a_8 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xmb1a_9 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xmb1a_10 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xmb1a_11 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xmb1a_12 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xmb1a_13 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xmb1a_14 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xmb1a_15 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xmb1a_16 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xmb1a_17 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xmb1a_18 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xmb1a_19 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xmb1a_20 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
* fixed 200 uA, 20 fingers the size of the tail reference, IF 0.66 against the table's 1
* at L 0.5
xmb1b tail cmi vdd vdd sky130_fd_pr__pfet_01v8 w=137.2 l=0.35 nf=7 ad=22.74 as=22.74 pd=159.12 ps=159.12
* cmfb part, 140 uA, 1:7 from the cmfb loads, L 0.35 for a fast gate
* Seven fingers the size of a cmfb load. At L 0.35 the models bin by finger width, and loads
* drawn in 4.9 um fingers against 29.4 um here put the output common mode 15 mV low.
* A large cmfb share gives the common-mode loop the gain to absorb the mirrors' spread. It
* took the 20 uA that the pair gained from the loads, so the fixed part keeps its reference.

* input pair, 170 uA a side
* IF 0.38 and W/L 686 at L 0.35, the sizing table's 0.38 and 652 at L 0.36. The 10 uA over
* the table buys back the loop bandwidth that the wider nmos cascodes cost.
* 84 um2 a device for 0.9 mV of offset, cgg about 0.38 pF a side.
xm1_1 fn xp tail vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 ad=4.35 as=4.35 pd=30.29 ps=30.29
xm1_2 fn xp tail vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 ad=4.35 as=4.35 pd=30.29 ps=30.29
xm1_3 fn xp tail vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 ad=4.35 as=4.35 pd=30.29 ps=30.29
xm1_4 fn xp tail vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 ad=4.35 as=4.35 pd=30.29 ps=30.29
xm1_5 fn xp tail vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 ad=4.35 as=4.35 pd=30.29 ps=30.29
xm1_6 fn xp tail vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 ad=4.35 as=4.35 pd=30.29 ps=30.29
xm1_7 fn xp tail vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 ad=4.35 as=4.35 pd=30.29 ps=30.29
xm1_8 fn xp tail vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 ad=4.35 as=4.35 pd=30.29 ps=30.29
xm2_1 fp xn tail vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 ad=4.35 as=4.35 pd=30.29 ps=30.29
xm2_2 fp xn tail vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 ad=4.35 as=4.35 pd=30.29 ps=30.29
xm2_3 fp xn tail vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 ad=4.35 as=4.35 pd=30.29 ps=30.29
xm2_4 fp xn tail vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 ad=4.35 as=4.35 pd=30.29 ps=30.29
xm2_5 fp xn tail vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 ad=4.35 as=4.35 pd=30.29 ps=30.29
xm2_6 fp xn tail vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 ad=4.35 as=4.35 pd=30.29 ps=30.29
xm2_7 fp xn tail vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 ad=4.35 as=4.35 pd=30.29 ps=30.29
xm2_8 fp xn tail vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 ad=4.35 as=4.35 pd=30.29 ps=30.29

* sinks, 350 uA
* IF 10 and W/L 32 as in the sizing table, strong inversion for noise and offset.
* L 4.35 rather than 2.65 for output resistance, since the short cascodes below leave
* the down side short of the table's. 35 fingers a side, each the size of the bias reference.
xm3_1 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_2 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_3 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_4 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_5 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_6 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_7 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_8 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_9 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_10 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_11 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_12 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_13 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_14 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_15 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_16 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_17 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_18 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_19 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_20 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_21 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_22 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_23 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_24 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_25 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_26 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_27 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_28 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_29 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_30 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_31 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_32 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_33 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_34 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_35 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_1 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_2 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_3 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_4 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_5 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_6 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_7 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_8 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_9 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_10 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_11 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_12 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_13 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_14 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_15 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_16 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_17 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_18 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_19 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_20 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_21 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_22 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_23 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_24 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_25 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_26 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_27 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_28 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_29 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_30 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_31 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_32 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_33 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_34 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm4_35 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5

* nmos cascodes, 180 uA
xm5 outn gn fn vss sky130_fd_pr__nfet_01v8 w=52 l=0.5 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74
xm6 outp gp fp vss sky130_fd_pr__nfet_01v8 w=52 l=0.5 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74
* IF 1.5 and W/L 104 rather than the table's 2 and 87. L 0.5 rather than 2.65 keeps the
* folding pole above the hold-phase crossover. Each gate is driven by its own booster, which
* holds the folding node at vrn, so the cascode may enter triode at the low end of the output
* while the sinks stay saturated. A third of the plain cascode's width, because with boosted
* gates the width no longer buys headroom, and the smaller gate and drain gave 4 MHz of
* loop_ugf at ss_hot and a booster twice as fast at the end of the range.

* pmos cascodes, 180 uA
xm7 outn hn pn vdd sky130_fd_pr__pfet_01v8_lvt w=158.3 l=0.5 nf=4 ad=22.95 as=34.43 pd=159.46 ps=239.19
xm8 outp hp pp vdd sky130_fd_pr__pfet_01v8_lvt w=158.3 l=0.5 nf=4 ad=22.95 as=34.43 pd=159.46 ps=239.19
* IF 0.85 against the table's 1, L 0.5 rather than 0.93 for the pole at their sources.
* Low threshold, so that the boosted gate sits 0.5 V or more above ground at ss_cold, where
* a standard device's gate sat at 0.2 V and left the booster's output no room to fall.

* loads, 180 uA
* 18 fingers a side the size of the load reference, IF 0.66 against the table's 1, with
* 1.66 times the table's gate area for offset
xm9_1 pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm9_2 pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm9_3 pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm9_4 pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm9_5 pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm9_6 pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm9_7 pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm9_8 pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm9_9 pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm9_10 pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm9_11 pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm9_12 pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm9_13 pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm9_14 pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm9_15 pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm9_16 pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm9_17 pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm9_18 pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm10_1 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm10_2 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm10_3 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm10_4 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm10_5 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm10_6 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm10_7 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm10_8 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm10_9 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm10_10 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm10_11 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm10_12 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm10_13 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm10_14 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm10_15 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm10_16 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm10_17 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
xm10_18 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24

* boosters, one a cascode, each holding its cascode's source at the reference
xbn1 vdd vss fn vrn gn vbp kaofold_boostn
xbn2 vdd vss fp vrn gp vbp kaofold_boostn
xbp1 vdd vss pn vrp hn vbn kaofold_boostp
xbp2 vdd vss pp vrp hp vbn kaofold_boostp
* gate equaliser, on in both gaps
* Each amplify phase starts with the two gates at their mean, whatever the last result. A
* gate left where the hold phase put it carried 0.26% of the last result into the next at
* ss_hot, while the booster of the low side pulled it back.
xeq1 gn p1 geq vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xeq2 geq p2 gp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends kaofold_ota
