.subckt sar_load vdd vss out clk clkb vref
* sampling switch of the converter, on while clk is low
* Low threshold on both sides, as a 12-bit converter needs at mid-rail with 1.62 V at -40 C.
xn out clkb array vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp out clk array vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* 1 pF array, two 0.5 pF units
xc1 array vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc2 array vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* the array comes back from each conversion at the reference
xr array clk vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
