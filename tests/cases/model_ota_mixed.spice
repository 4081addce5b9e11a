.subckt kaofold_ota vdd vss xp xn outp outn vbn vcn vcp vbp vbt cmi
xm1_1 fn xp tail vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 ad=4.35 as=4.35 pd=30.29 ps=30.29
xm1_2 fn xp tail vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 ad=4.35 as=4.35 pd=30.29 ps=30.29
xm3_1 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=4.35 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm3_2 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.96 l=2.65 ad=1.15 as=1.15 pd=8.5 ps=8.5
xm9_1 pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=23.33 l=1 ad=6.77 as=6.77 pd=47.24 ps=47.24
.ends kaofold_ota
