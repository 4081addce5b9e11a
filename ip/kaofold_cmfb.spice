.subckt kaofold_cmfb_tg a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Low threshold on both sides, so no dead zone between 0.41 and 1.21 V at 1.62 V and
* -40 C. Minimum size keeps the charge dumped on the sense gates small.
.ends kaofold_cmfb_tg

.subckt kaofold_cmfb vdd vss outp outn vcm vicm cmo vcb vbn p1 p1b p2 p2b sa

* divider, 8 x 16 kohm
xr1 vdd d1 vss sky130_fd_pr__res_high_po w=0.35 l=15.3
xr2 d1 d2 vss sky130_fd_pr__res_high_po w=0.35 l=15.3
xr3 d2 d3 vss sky130_fd_pr__res_high_po w=0.35 l=15.3
xr4 d3 vcm vss sky130_fd_pr__res_high_po w=0.35 l=15.3
xr5 vcm d4 vss sky130_fd_pr__res_high_po w=0.35 l=15.3
xr6 d4 d5 vss sky130_fd_pr__res_high_po w=0.35 l=15.3
xr7 d5 vicm vss sky130_fd_pr__res_high_po w=0.35 l=15.3
xr8 vicm vss vss sky130_fd_pr__res_high_po w=0.35 l=15.3
* vicm at vdd/8 keeps 0.2 V across the tail at 1.62 V and -40 C

* averaging capacitors
xcap outp sa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan outn sa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* 0.07 pF a side, one sense node for both pairs, so each output carries only 0.07 pF of
* it in the amplify phase. At 0.1 pF they cost loop_ugf 0.6 MHz at ss_hot once the boosters
* had taken their share.

* level shift, refreshed in phase 2
* With five times the averaging capacitance, a wrong charge decays to under a third in one
* period.
xsap oap sap sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4
xsan oan san sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4

* output-side gates
* Wide. With minimum-size gates here the output common mode at the sampling instant came
* out 18 mV low at tt, against 5.5 mV with these.
xmt1n oap p1 outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt1p oap p1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmt2n oan p1 outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2p oan p1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* sense-side gates, minimum size, since their charge lands on the sense gates
xt5 sap sa p1 p1b vdd vss kaofold_cmfb_tg
xt6 san sa p1 p1b vdd vss kaofold_cmfb_tg

* refresh gates
xt9 oap vcm p2 p2b vdd vss kaofold_cmfb_tg
xt10 oan vcm p2 p2b vdd vss kaofold_cmfb_tg
xt13 sap vcb p2 p2b vdd vss kaofold_cmfb_tg
xt14 san vcb p2 p2b vdd vss kaofold_cmfb_tg

* pairs, 10 uA a device
xmas sense sa ca vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmar cmo vcb ca vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmbs sense sa cb vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmbr cmo vcb cb vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* gm/id 20 for loop gain, sources near the sinks' drain voltage

* tails, 20 uA
xmat ca vbn vss vss sky130_fd_pr__nfet_01v8 w=7.92 l=4.35 nf=2 ad=1.15 as=2.3 pd=8.5 ps=17.0
xmbt cb vbn vss vss sky130_fd_pr__nfet_01v8 w=7.92 l=4.35 nf=2 ad=1.15 as=2.3 pd=8.5 ps=17.0
* twice the bias reference, sink density

* loads
xmpc cq cmo vdd vdd sky130_fd_pr__pfet_01v8 w=19.6 l=0.35 ad=5.68 as=5.68 pd=39.78 ps=39.78
* 1/6 of mb1b, one finger of it
xmpcr cmo vicm cq vdd sky130_fd_pr__pfet_01v8 w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* replica of m1, so that xmpc and mb1b see the same drain voltage
xmps sq sense vdd vdd sky130_fd_pr__pfet_01v8 w=19.6 l=0.35 ad=5.68 as=5.68 pd=39.78 ps=39.78
xmpsr sense vicm sq vdd sky130_fd_pr__pfet_01v8 w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* reference decoupling
xcvcb vcb vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* 0.5 pF absorbs the refresh kicks, which the 4 uA gate bias cannot
.ends kaofold_cmfb
