.subckt kaofold_bias vdd vss ibias vicm vcn vcb vbp vcp vbt

* nmos reference, 10 uA from ibias
xmnr ra ibias vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=2.12 as=2.12 pd=15.18 ps=15.18
* one finger of a sink
xmnrc ibias vcn ra vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1/18 of m5, same current density

* load reference, 10 uA
xmnp rb ibias vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=2.12 as=2.12 pd=15.18 ps=15.18
xmnpc vbp vcn rb vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpr pa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=22.83 l=1 ad=6.62 as=6.62 pd=46.24 ps=46.24
* 1/18 of m9, same width bin
xmprc vbp vcp pa vdd sky130_fd_pr__pfet_01v8 w=8.33 l=0.5 ad=2.42 as=2.42 pd=17.24 ps=17.24
* 1/18 of m7, same current density

* tail reference, 10 uA
* The replica of the input pair, gated by vicm, gives this branch the drain voltage of
* the tail, so the fixed part of mb1 mirrors without error down to 1.62 V and -40 C.
xmnt rt ibias vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=2.12 as=2.12 pd=15.18 ps=15.18
xmntc vbt vcn rt vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpt pt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
* 1/24 of mb1a
xmptp vbt vicm pt vdd sky130_fd_pr__pfet_01v8 w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 1/15 of m1, same current density

* start-up mirror, 2 uA
* This branch has no cascode, so the generator has no zero-current state.
xmna sa ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmpa sa sa vdd vdd sky130_fd_pr__pfet_01v8 w=4.67 l=1 ad=1.35 as=1.35 pd=9.92 ps=9.92

* nmos cascode and cmfb pair gates, 4 uA
xmpn vcn sa vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=1 ad=3.71 as=3.71 pd=26.18 ps=26.18
xra vcn vcb vss sky130_fd_pr__res_high_po w=0.35 l=25.86
* vcb 0.1 V below vcn, for drain room in the cmfb pairs
xmnd vcb vcb rd vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.6 ad=0.46 as=0.46 pd=3.78 ps=3.78
* m5 at its current density
xrd1 rd rm vss sky130_fd_pr__res_high_po w=0.35 l=28.54
xrd2 rm vss vss sky130_fd_pr__res_high_po w=0.35 l=28.54
* 80 kohm in all puts 0.32 V across the sinks, which a diode's vgs would not hold over temperature

* pmos cascode gate, 4 uA
xmnc vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=2.96 l=2 ad=0.86 as=0.86 pd=6.5 ps=6.5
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
