.subckt kaofold_switches vdd vss inp inn xp xn outp outn vcm vicm p1 p1b p1e p1eb p2 p2b fa fab fb fbb fax fbx xr ra rab rb rbb
xcs_p1 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcfb_p cfb_x_p cfb_out_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
.ends kaofold_switches
