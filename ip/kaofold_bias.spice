.subckt kaofold_bias vdd vss ibias vicm vcb vbp vbt vrn vrp

* nmos reference, 10 uA from ibias
xmnr ra ibias vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
* one finger of a sink
xmnrc ibias vcf ra vss sky130_fd_pr__nfet_01v8 w=8.67 l=0.5 ad=2.51 as=2.51 pd=17.92 ps=17.92
* gated from vcf, so ra sits near vrn, where the boosters hold the sinks' drains

* load reference, 10 uA
xmnp rb ibias vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xmnpc vbp vcf rb vss sky130_fd_pr__nfet_01v8 w=8.67 l=0.5 ad=2.51 as=2.51 pd=17.92 ps=17.92
xmpr pa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
* one finger of m9
xmprc vbp vcg pa vdd sky130_fd_pr__pfet_01v8 w=8.79 l=0.5 nf=2 ad=1.27 as=2.55 pd=9.37 ps=18.74
* gated from vcg, so pa sits near vrp, where the boosters hold the loads' drains

* tail reference, 10 uA
* The replica of the input pair, gated by vicm, gives this branch the drain voltage of
* the tail, so the fixed part of mb1 mirrors without error down to 1.62 V and -40 C.
xmnt rt ibias vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xmntc vbt vcf rt vss sky130_fd_pr__nfet_01v8 w=8.67 l=0.5 ad=2.51 as=2.51 pd=17.92 ps=17.92
xmpt pt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
* 1/20 of mb1a
xmptp vbt vicm pt vdd sky130_fd_pr__pfet_01v8 w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 1/15 of m1

* start-up mirror, 2 uA
* This branch has no cascode, so the generator has no zero-current state.
xmna sa ibias vss vss sky130_fd_pr__nfet_01v8 w=0.79 l=4.35 ad=0.23 as=0.23 pd=2.16 ps=2.16
xmpa sa sa vdd vdd sky130_fd_pr__pfet_01v8 w=4.67 l=1 ad=1.35 as=1.35 pd=9.92 ps=9.92

* nmos cascode gate, 4 uA
xmpn vcn sa vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=1 ad=3.71 as=3.71 pd=26.18 ps=26.18
xmnd vcn vcn rn vss sky130_fd_pr__nfet_01v8 w=3.47 l=0.5 ad=1.01 as=1.01 pd=7.52 ps=7.52
* m5 at its current density

* cmfb reference gate, 2 uA
xmpb vcb sa vdd vdd sky130_fd_pr__pfet_01v8 w=4.67 l=1 ad=1.35 as=1.35 pd=9.92 ps=9.92
xmbd vcb vcb rn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* below the cmfb pairs' density, so their common source sits about 30 mV under the sinks' drains

* sinks' drain voltage
* A sink-length device in triode, gated by vcn, carries both branches. Its drop follows the
* sinks' saturation voltage over process and temperature, where a resistor followed the
* resistor corner. It is wide enough to put the sinks 0.08 to 0.13 V above saturation, which
* gives the nmos cascodes the rest of the low output's headroom. Any wider and the gain at
* ss_hot falls under 66.5 dB, because the sinks' output resistance drops fast near vdsat.
xmt rn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=4.35 ad=0.25 as=0.25 pd=2.28 ps=2.28

* nmos booster reference, 3.0 uA at tt and 2.0 uA at ss_hot
* A branch of its own, built as the sinks' drain voltage is, so vcb keeps rn. Two thirds
* of its current at tt come from a pfet gated at ground, which grows with the supply, so vrn
* sits about 60 mV higher at 1.8 V than at 1.62 V while the triode device tracks the sinks.
* At 1.62 V and 85 C the nmos cascode keeps 40 to 60 mV at an output of 0.41 V, and at 1.8 V
* the sinks sit far enough above saturation that the boosters' mismatch adds little offset.
xmpf vcf sa vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
xmpg vcf vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdf vcf vcf vrn vss sky130_fd_pr__nfet_01v8 w=1.73 l=0.5 ad=0.5 as=0.5 pd=4.04 ps=4.04
* a diode above the triode device, as xmnd is above xmt
xmtf vrn vcf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pmos booster reference, 1.7 uA
* The mirror image of the nmos one. The diode keeps the triode device's gate a threshold
* below its drain, so it cannot saturate, and about 0.25 V is left across the loads.
xmnf vcg ibias vss vss sky130_fd_pr__nfet_01v8 w=0.79 l=4.35 ad=0.23 as=0.23 pd=2.16 ps=2.16
xmdg vcg vcg vrp vdd sky130_fd_pr__pfet_01v8 w=1.76 l=0.5 ad=0.51 as=0.51 pd=4.1 ps=4.1
xmtg vrp vcg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends kaofold_bias
