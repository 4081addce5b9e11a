.subckt kaofold_boostn vdd vss sense ref out vbp

* tail, 1.9 uA
xmt tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=1 ad=1.02 as=1.02 pd=7.58 ps=7.58
* 0.15 of a load finger, from the loads' gate

* input pair
xma da sense tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb db ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Low threshold, because the sensed node sits at 0.23 to 0.35 V and a standard pfet at
* 1 uA needs 1.0 to 1.2 V of vsg, which would leave the tail no headroom at 1.62 V.

* mirrors
* L 0.5 keeps the mirror poles near 300 MHz, well above the loop's 40 to 50 MHz crossover.
xmda da da vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmdb db db vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmfa pm da vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmpm pm pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output, 3.8 uA, four times each side
* The output must reach 1.1 V at 1.62 V while the cascode's drain sits at 0.41 V, so it
* is pulled up by a low-threshold pfet.
xmup out pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdn out db vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kaofold_boostn

.subckt kaofold_boostp vdd vss sense ref out vbn

* tail, 3.2 uA
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1.58 l=4.35 ad=0.46 as=0.46 pd=3.74 ps=3.74
* 0.4 of a sink finger, from the sinks' gate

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

* output, 3.2 uA, twice each side
* A ratio of two with twice the tail of the nmos side, because at four the load mirror's
* pole left the loop 53 degrees at ss_hot.
xmdn out nm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmup out db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kaofold_boostp
