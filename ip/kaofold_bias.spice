.subckt kaofold_bias vdd vss ibias vicm vcn vcb vbp vcp vbt

* nmos reference, 10 uA from ibias
xmnr ra ibias vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
* one finger of a sink
xmnrc ibias vcn ra vss sky130_fd_pr__nfet_01v8 w=4.11 l=0.9 ad=1.19 as=1.19 pd=8.8 ps=8.8
* 1/19 of m5, same current density

* load reference, 10 uA
xmnp rb ibias vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xmnpc vbp vcn rb vss sky130_fd_pr__nfet_01v8 w=4.11 l=0.9 ad=1.19 as=1.19 pd=8.8 ps=8.8
xmpr pa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
* 1/19 of m9
xmprc vbp vcp pa vdd sky130_fd_pr__pfet_01v8 w=8.33 l=0.5 ad=2.42 as=2.42 pd=17.24 ps=17.24
* 1/19 of m7, same current density

* tail reference, 10 uA
* The replica of the input pair, gated by vicm, gives this branch the drain voltage of
* the tail, so the fixed part of mb1 mirrors without error down to 1.62 V and -40 C.
xmnt rt ibias vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xmntc vbt vcn rt vss sky130_fd_pr__nfet_01v8 w=4.11 l=0.9 ad=1.19 as=1.19 pd=8.8 ps=8.8
xmpt pt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
* 1/20 of mb1a
xmptp vbt vicm pt vdd sky130_fd_pr__pfet_01v8 w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 1/15 of m1

* start-up mirror, 2 uA
* This branch has no cascode, so the generator has no zero-current state.
xmna sa ibias vss vss sky130_fd_pr__nfet_01v8 w=0.79 l=4.35 ad=0.23 as=0.23 pd=2.16 ps=2.16
xmpa sa sa vdd vdd sky130_fd_pr__pfet_01v8 w=4.67 l=1 ad=1.35 as=1.35 pd=9.92 ps=9.92

* nmos cascode and cmfb pair gates, 4 uA
xmpn vcn sa vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=1 ad=3.71 as=3.71 pd=26.18 ps=26.18
xra vcn vcb vss sky130_fd_pr__res_high_po w=0.35 l=41.4
* vcb about 0.17 V below vcn, splitting the headroom between the cmfb pairs and their tails
xmnd vcb vcb rd vss sky130_fd_pr__nfet_01v8 w=1.64 l=0.9 ad=0.48 as=0.48 pd=3.86 ps=3.86
* m5 at its current density
xrd1 rd rm vss sky130_fd_pr__res_high_po w=0.35 l=29.33
xrd2 rm vss vss sky130_fd_pr__res_high_po w=0.35 l=29.33
* with xra, the two resistors put 0.36 V (tt) to 0.40 V (ss_hot) across the sinks, which a
* diode's vgs would not hold over temperature

* pmos cascode gate, 4 uA
xmnc vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=1.58 l=4.35 ad=0.46 as=0.46 pd=3.74 ps=3.74
xmpd vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vsg of m7 plus about 0.25 v across the loads

cw_ra ra vss 5f
cw_rb rb vss 5f
cw_rt rt vss 5f
cw_pa pa vss 5f
cw_pt pt vss 5f
cw_sa sa vss 5f
cw_rd rd vss 5f
cw_rm rm vss 5f
.ends kaofold_bias
