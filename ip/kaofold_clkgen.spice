* generated from rtl/kaofold_clkgen.sv by rtl/spice.py, do not edit
.subckt kaofold_clkgen vdd vss clk rst_n p1 p1b p1e p1eb p2 p2b fa fab fb fbb fax fbx xr ra rab rb rbb

* clock input and reset synchroniser
xclk_in clk vss vss vdd vdd clk_b sky130_fd_sc_hd__inv_1
xclk_sync clk_b vss vss vdd vdd clk_d sky130_fd_sc_hd__inv_1
xtie vss vss vdd vdd tie_high tie_low sky130_fd_sc_hd__conb_1
xsync1 clk_d tie_high rst_n vss vss vdd vdd sync1 sky130_fd_sc_hd__dfrtp_1
xsync2 clk_d sync1 rst_n vss vss vdd vdd run sky130_fd_sc_hd__dfrtp_1
xsample clk_b run vss vss vdd vdd sample sky130_fd_sc_hd__nand2_1
xsample_b sample vss vss vdd vdd sample_b sky130_fd_sc_hd__inv_1

* phase 1
xp1_start sample_b p2 vss vss vdd vdd p1_start_b sky130_fd_sc_hd__or2_1
xp1_d1 p1_start_b vss vss vdd vdd p1_d1 sky130_fd_sc_hd__clkdlybuf4s50_1
xp1_d2 p1_d1 vss vss vdd vdd p1_d2 sky130_fd_sc_hd__clkdlybuf4s50_1
xp1_d3 p1_d2 vss vss vdd vdd p1_d3 sky130_fd_sc_hd__clkdlybuf4s50_1
xp1_d4 p1_d3 vss vss vdd vdd p1_d4 sky130_fd_sc_hd__clkdlybuf4s50_1
xp1_d5 p1_d4 vss vss vdd vdd p1_d5 sky130_fd_sc_hd__clkdlybuf4s50_1
xp1_d6 p1_d5 vss vss vdd vdd p1_d6 sky130_fd_sc_hd__clkdlybuf4s25_1
xp1_d7 p1_d6 vss vss vdd vdd p1_delayed_b sky130_fd_sc_hd__clkdlybuf4s25_1

* The early tap (p1_tap) rises after the whole chain but falls at once. p1 is stretched
* past it by four more stages, so p1e, xr and hold_x can act between the two falls.
xp1_tap p1_start_b p1_delayed_b vss vss vdd vdd p1_tap sky130_fd_sc_hd__nor2_1
xp1_l1 p1_tap vss vss vdd vdd p1_l1 sky130_fd_sc_hd__clkdlybuf4s50_1
xp1_l2 p1_l1 vss vss vdd vdd p1_l2 sky130_fd_sc_hd__clkdlybuf4s50_1
xp1_l3 p1_l2 vss vss vdd vdd p1_l3 sky130_fd_sc_hd__clkdlybuf4s50_1
xp1_l4 p1_l3 vss vss vdd vdd p1_late sky130_fd_sc_hd__clkdlybuf4s50_1
xp1_pre p1_tap p1_late vss vss vdd vdd p1_pre sky130_fd_sc_hd__or2_2
xp1b p1_pre vss vss vdd vdd p1b sky130_fd_sc_hd__inv_4
xp1 p1b vss vss vdd vdd p1 sky130_fd_sc_hd__inv_4

* p1e rises with p1, so it never rises before p2 falls, and falls with the early tap
xp1e p1_tap p1 vss vss vdd vdd p1e sky130_fd_sc_hd__and2_2
xp1eb p1e vss vss vdd vdd p1eb sky130_fd_sc_hd__inv_2

* phase 2
xp2_start sample p1 vss vss vdd vdd p2_start_b sky130_fd_sc_hd__or2_1
xp2_d1 p2_start_b vss vss vdd vdd p2_d1 sky130_fd_sc_hd__clkdlybuf4s50_1
xp2_d2 p2_d1 vss vss vdd vdd p2_d2 sky130_fd_sc_hd__clkdlybuf4s50_1
xp2_d3 p2_d2 vss vss vdd vdd p2_d3 sky130_fd_sc_hd__clkdlybuf4s50_1
xp2_d4 p2_d3 vss vss vdd vdd p2_d4 sky130_fd_sc_hd__clkdlybuf4s50_1
xp2_d5 p2_d4 vss vss vdd vdd p2_d5 sky130_fd_sc_hd__clkdlybuf4s50_1
xp2_d6 p2_d5 vss vss vdd vdd p2_d6 sky130_fd_sc_hd__clkdlybuf4s50_1
xp2_d7 p2_d6 vss vss vdd vdd p2_delayed_b sky130_fd_sc_hd__clkdlybuf4s25_1
xp2_pre p2_start_b p2_delayed_b vss vss vdd vdd p2_pre sky130_fd_sc_hd__nor2_1
xp2b p2_pre vss vss vdd vdd p2b sky130_fd_sc_hd__inv_4
xp2 p2b vss vss vdd vdd p2 sky130_fd_sc_hd__inv_4

* feedback select
* The select toggles on the first tap of the phase 2 chain, inside the gap where hold is
* low, and run low presets it so that reset keeps Cfa connected. Hold ends with the early
* tap, so the held capacitor is off the outputs before they are shorted after phase 1.
xhold p1_tap p2_pre sample vss vss vdd vdd hold sky130_fd_sc_hd__or3_1
xselect p2_d1 q_b tie_high run vss vss vdd vdd q q_b sky130_fd_sc_hd__dfbbn_1
xfab q hold fbb vss vss vdd vdd fab sky130_fd_sc_hd__nand3_4
xfa fab vss vss vdd vdd fa sky130_fd_sc_hd__inv_4
xfbb q_b hold fab vss vss vdd vdd fbb sky130_fd_sc_hd__nand3_4
xfb fbb vss vss vdd vdd fb sky130_fd_sc_hd__inv_4

* virtual-ground side of the held capacitor, opened on the second tap after the early tap
* The output-side gate's edge would otherwise leave the released capacitor's input plate
* below ground, and through the next amplify phase that plate would draw charge from the
* summing node through the open input-side gate, more or less by the last result. In the
* 0.6 ns between the two sides (tt) xr pulls the plate to vicm.
xhold_x p1_l2 p2_pre sample vss vss vdd vdd hold_x sky130_fd_sc_hd__or3_1
xfaxb q hold_x vss vss vdd vdd faxb sky130_fd_sc_hd__nand2_1
xfax faxb vss vss vdd vdd fax sky130_fd_sc_hd__inv_2
xfbxb q_b hold_x vss vss vdd vdd fbxb sky130_fd_sc_hd__nand2_1
xfbx fbxb vss vss vdd vdd fbx sky130_fd_sc_hd__inv_2

* amplifier inputs to vicm, and outputs shorted, from the early tap to the fifth tap of
* the phase 2 chain
* xr clears the charge that the converter's kick at the falling clk edge leaves on the
* input gates. The outputs are shorted in the gap after phase 1 (xr and p1b in the
* switches), so that the OTA's folding nodes, which couple to its inputs, no longer
* follow the last result when the inputs are released. Both would otherwise carry part
* of the last result into the next one. sample keeps xr low at the start of phase 1,
* before the early tap rises.
xxr p1_tap sample p2_d5 vss vss vdd vdd xr sky130_fd_sc_hd__nor3b_2

* reset selects, on the capacitor that is not held
xrab p1 q_b vss vss vdd vdd rab sky130_fd_sc_hd__nand2_4
xra rab vss vss vdd vdd ra sky130_fd_sc_hd__inv_4
xrbb p1 q vss vss vdd vdd rbb sky130_fd_sc_hd__nand2_4
xrb rbb vss vss vdd vdd rb sky130_fd_sc_hd__inv_4

* wire loads
cw_clk_b clk_b vss 5f
cw_clk_d clk_d vss 5f
cw_tie_high tie_high vss 5f
cw_tie_low tie_low vss 5f
cw_sync1 sync1 vss 5f
cw_run run vss 5f
cw_sample sample vss 5f
cw_sample_b sample_b vss 5f
cw_p1_start_b p1_start_b vss 5f
cw_p1_d1 p1_d1 vss 5f
cw_p1_d2 p1_d2 vss 5f
cw_p1_d3 p1_d3 vss 5f
cw_p1_d4 p1_d4 vss 5f
cw_p1_d5 p1_d5 vss 5f
cw_p1_d6 p1_d6 vss 5f
cw_p1_delayed_b p1_delayed_b vss 5f
cw_p1_tap p1_tap vss 5f
cw_p1_l1 p1_l1 vss 5f
cw_p1_l2 p1_l2 vss 5f
cw_p1_l3 p1_l3 vss 5f
cw_p1_late p1_late vss 5f
cw_p1_pre p1_pre vss 5f
cw_p2_start_b p2_start_b vss 5f
cw_p2_d1 p2_d1 vss 5f
cw_p2_d2 p2_d2 vss 5f
cw_p2_d3 p2_d3 vss 5f
cw_p2_d4 p2_d4 vss 5f
cw_p2_d5 p2_d5 vss 5f
cw_p2_d6 p2_d6 vss 5f
cw_p2_delayed_b p2_delayed_b vss 5f
cw_p2_pre p2_pre vss 5f
cw_hold hold vss 5f
cw_q q vss 5f
cw_q_b q_b vss 5f
cw_hold_x hold_x vss 5f
cw_faxb faxb vss 5f
cw_fbxb fbxb vss 5f

.ends kaofold_clkgen
