.subckt kaofold_ota vdd vss xp xn outp outn vbn vcn vcp vbp vbt cmi

* tail
xmb1a tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=576 l=1 nf=8 ad=83.52 as=83.52 pd=578.32 ps=578.32
* fixed 240 uA, 24 x the tail reference
xmb1b tail cmi vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=0.5 nf=2 ad=12.18 as=24.36 pd=42.58 ps=85.16
* cmfb part, 60 uA, short for a fast gate

* input pair, 150 uA a side
* IF 1.6, gm/id 15.4, 84 um2 for 0.9 mV, cgg 0.39 pF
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

* sinks, 330 uA
* 33 fingers the size of the reference, IF 10, strong inversion for noise and offset
xm3_1 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_2 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_3 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_4 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_5 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_6 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_7 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_8 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_9 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_10 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_11 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_12 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_13 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_14 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_15 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_16 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_17 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_18 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_19 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_20 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_21 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_22 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_23 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_24 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_25 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_26 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_27 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_28 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_29 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_30 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_31 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_32 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm3_33 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_1 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_2 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_3 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_4 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_5 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_6 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_7 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_8 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_9 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_10 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_11 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_12 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_13 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_14 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_15 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_16 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_17 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_18 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_19 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_20 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_21 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_22 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_23 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_24 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_25 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_26 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_27 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_28 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_29 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_30 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_31 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_32 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59
xm4_33 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=2 ad=1.06 as=1.06 pd=7.59 ps=7.59

* nmos cascodes, 180 uA
xm5 outn vcn fn vss sky130_fd_pr__nfet_01v8 w=72 l=0.6 nf=2 ad=10.44 as=20.88 pd=36.58 ps=73.16
xm6 outp vcn fp vss sky130_fd_pr__nfet_01v8 w=72 l=0.6 nf=2 ad=10.44 as=20.88 pd=36.58 ps=73.16
* IF 2, low vdsat, short for the folding pole

* pmos cascodes, 180 uA
xm7 outn vcp pn vdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=4 ad=21.75 as=32.63 pd=151.16 ps=226.74
xm8 outp vcp pp vdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=4 ad=21.75 as=32.63 pd=151.16 ps=226.74
* IF 4, vdsat 0.14 V

* loads, 180 uA
* IF 4, 420 um2 for 0.45 mV, vdsat 0.12 V
xm9_1 pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=1 ad=10.15 as=10.15 pd=70.29 ps=70.29
xm9_2 pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=1 ad=10.15 as=10.15 pd=70.29 ps=70.29
xm9_3 pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=1 ad=10.15 as=10.15 pd=70.29 ps=70.29
xm9_4 pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=1 ad=10.15 as=10.15 pd=70.29 ps=70.29
xm9_5 pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=1 ad=10.15 as=10.15 pd=70.29 ps=70.29
xm9_6 pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=1 ad=10.15 as=10.15 pd=70.29 ps=70.29
xm10_1 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=1 ad=10.15 as=10.15 pd=70.29 ps=70.29
xm10_2 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=1 ad=10.15 as=10.15 pd=70.29 ps=70.29
xm10_3 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=1 ad=10.15 as=10.15 pd=70.29 ps=70.29
xm10_4 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=1 ad=10.15 as=10.15 pd=70.29 ps=70.29
xm10_5 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=1 ad=10.15 as=10.15 pd=70.29 ps=70.29
xm10_6 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=1 ad=10.15 as=10.15 pd=70.29 ps=70.29

cw_tail tail vss 5f
cw_fn fn vss 5f
cw_fp fp vss 5f
cw_pn pn vss 5f
cw_pp pp vss 5f
.ends kaofold_ota
