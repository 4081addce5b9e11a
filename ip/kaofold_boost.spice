.subckt kaofold_boostn vdd vss sense ref out vbp

* tail, 3.8 uA
xmt tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* 0.3 of a load finger, from the loads' gate

* input pair
xma da sense tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb db ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Low threshold, because the sensed node sits at 0.23 to 0.37 V and a standard pfet at
* 1 uA needs 1.0 to 1.2 V of vsg, which would leave the tail no headroom at 1.62 V.

* mirrors, all 1:1
* The sinks turn the booster's offset into the OTA's at about 1/20 near the low end of the
* folding node, so the mirrors are 2 um2 each. The whole tail runs through them rather than
* a ratio at the output, which puts their poles near 250 MHz at that size.
xmda da da vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1.4 ad=0.41 as=0.41 pd=3.38 ps=3.38
xmdb db db vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1.4 ad=0.41 as=0.41 pd=3.38 ps=3.38
xmfa pm da vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1.4 ad=0.41 as=0.41 pd=3.38 ps=3.38
xmpm pm pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output, 1.9 uA
* The output must reach 1.2 V at 1.62 V while the cascode's drain sits at 0.41 V, so it
* is pulled up by a low-threshold pfet.
xmup out pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn out db vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1.4 ad=0.41 as=0.41 pd=3.38 ps=3.38
.ends kaofold_boostn

.subckt kaofold_boostp vdd vss sense ref out vbn

* tail, 2.4 uA
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=4.35 ad=0.35 as=0.35 pd=2.98 ps=2.98
* 0.3 of a sink finger, from the sinks' gate

* input pair
xma da sense tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb db ref tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirrors
* Low-threshold loads, so that the pair's drains sit 0.9 V or more above ground at 1.62 V
* and -40 C and the pair stays saturated with its gates near 1.3 V.
xmda da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdb db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfa nm da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnm nm nm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* output, 2.4 uA, twice each side
* A ratio of two, because at four the load mirror's pole left the loop 53 degrees at ss_hot.
* The loads sit well inside saturation, so this booster's offset reaches the OTA's far less
* than the nmos one's, and small devices do.
xmdn out nm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmup out db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kaofold_boostp
