module kaofold_clkgen (
    input  wire clk,
    input  wire rst_n,
    output wire p1,
    output wire p1b,
    output wire p1e,
    output wire p1eb,
    output wire p2,
    output wire p2b,
    output wire fa,
    output wire fab,
    output wire fb,
    output wire fbb,
    output wire fax,
    output wire fbx,
    output wire xr,
    output wire ra,
    output wire rab,
    output wire rb,
    output wire rbb
);

    wire clk_b, clk_d, tie_high, tie_low, sync1, run, sample, sample_b;
    wire p1_start_b, p1_d1, p1_d2, p1_d3, p1_d4, p1_d5, p1_d6, p1_delayed_b;
    wire p1_tap, p1_l1, p1_l2, p1_l3, p1_late, p1_pre;
    wire p2_start_b, p2_d1, p2_d2, p2_d3, p2_d4, p2_d5, p2_d6, p2_delayed_b, p2_pre;
    wire hold, q, q_b, hold_x, faxb, fbxb;

    // clock input and reset synchroniser
    sky130_fd_sc_hd__inv_1 xclk_in (.A(clk), .Y(clk_b));
    sky130_fd_sc_hd__inv_1 xclk_sync (.A(clk_b), .Y(clk_d));
    sky130_fd_sc_hd__conb_1 xtie (.HI(tie_high), .LO(tie_low));
    sky130_fd_sc_hd__dfrtp_1 xsync1 (.CLK(clk_d), .D(tie_high), .RESET_B(rst_n), .Q(sync1));
    sky130_fd_sc_hd__dfrtp_1 xsync2 (.CLK(clk_d), .D(sync1), .RESET_B(rst_n), .Q(run));
    sky130_fd_sc_hd__nand2_1 xsample (.A(clk_b), .B(run), .Y(sample));
    sky130_fd_sc_hd__inv_1 xsample_b (.A(sample), .Y(sample_b));

    // phase 1
    sky130_fd_sc_hd__or2_1 xp1_start (.A(sample_b), .B(p2), .X(p1_start_b));
    sky130_fd_sc_hd__clkdlybuf4s50_1 xp1_d1 (.A(p1_start_b), .X(p1_d1));
    sky130_fd_sc_hd__clkdlybuf4s50_1 xp1_d2 (.A(p1_d1), .X(p1_d2));
    sky130_fd_sc_hd__clkdlybuf4s50_1 xp1_d3 (.A(p1_d2), .X(p1_d3));
    sky130_fd_sc_hd__clkdlybuf4s50_1 xp1_d4 (.A(p1_d3), .X(p1_d4));
    sky130_fd_sc_hd__clkdlybuf4s50_1 xp1_d5 (.A(p1_d4), .X(p1_d5));
    sky130_fd_sc_hd__clkdlybuf4s25_1 xp1_d6 (.A(p1_d5), .X(p1_d6));
    sky130_fd_sc_hd__clkdlybuf4s25_1 xp1_d7 (.A(p1_d6), .X(p1_delayed_b));

    // The early tap (p1_tap) rises after the whole chain but falls at once. p1 is stretched
    // past it by four more stages, so p1e, xr and hold_x can act between the two falls.
    sky130_fd_sc_hd__nor2_1 xp1_tap (.A(p1_start_b), .B(p1_delayed_b), .Y(p1_tap));
    sky130_fd_sc_hd__clkdlybuf4s50_1 xp1_l1 (.A(p1_tap), .X(p1_l1));
    sky130_fd_sc_hd__clkdlybuf4s50_1 xp1_l2 (.A(p1_l1), .X(p1_l2));
    sky130_fd_sc_hd__clkdlybuf4s50_1 xp1_l3 (.A(p1_l2), .X(p1_l3));
    sky130_fd_sc_hd__clkdlybuf4s50_1 xp1_l4 (.A(p1_l3), .X(p1_late));
    sky130_fd_sc_hd__or2_2 xp1_pre (.A(p1_tap), .B(p1_late), .X(p1_pre));
    sky130_fd_sc_hd__inv_4 xp1b (.A(p1_pre), .Y(p1b));
    sky130_fd_sc_hd__inv_4 xp1 (.A(p1b), .Y(p1));

    // p1e rises with p1, so it never rises before p2 falls, and falls with the early tap
    sky130_fd_sc_hd__and2_2 xp1e (.A(p1_tap), .B(p1), .X(p1e));
    sky130_fd_sc_hd__inv_2 xp1eb (.A(p1e), .Y(p1eb));

    // phase 2
    sky130_fd_sc_hd__or2_1 xp2_start (.A(sample), .B(p1), .X(p2_start_b));
    sky130_fd_sc_hd__clkdlybuf4s50_1 xp2_d1 (.A(p2_start_b), .X(p2_d1));
    sky130_fd_sc_hd__clkdlybuf4s50_1 xp2_d2 (.A(p2_d1), .X(p2_d2));
    sky130_fd_sc_hd__clkdlybuf4s50_1 xp2_d3 (.A(p2_d2), .X(p2_d3));
    sky130_fd_sc_hd__clkdlybuf4s50_1 xp2_d4 (.A(p2_d3), .X(p2_d4));
    sky130_fd_sc_hd__clkdlybuf4s50_1 xp2_d5 (.A(p2_d4), .X(p2_d5));
    sky130_fd_sc_hd__clkdlybuf4s50_1 xp2_d6 (.A(p2_d5), .X(p2_d6));
    sky130_fd_sc_hd__clkdlybuf4s25_1 xp2_d7 (.A(p2_d6), .X(p2_delayed_b));
    sky130_fd_sc_hd__nor2_1 xp2_pre (.A(p2_start_b), .B(p2_delayed_b), .Y(p2_pre));
    sky130_fd_sc_hd__inv_4 xp2b (.A(p2_pre), .Y(p2b));
    sky130_fd_sc_hd__inv_4 xp2 (.A(p2b), .Y(p2));

    // feedback select
    // The select toggles on the first tap of the phase 2 chain, inside the gap where hold is
    // low, and run low presets it so that reset keeps Cfa connected. Hold ends with the early
    // tap, so the held capacitor is off the outputs before they are shorted after phase 1.
    sky130_fd_sc_hd__or3_1 xhold (.A(p1_tap), .B(p2_pre), .C(sample), .X(hold));
    sky130_fd_sc_hd__dfbbn_1 xselect (.CLK_N(p2_d1), .D(q_b), .RESET_B(tie_high), .SET_B(run),
        .Q(q), .Q_N(q_b));
    sky130_fd_sc_hd__nand3_4 xfab (.A(q), .B(hold), .C(fbb), .Y(fab));
    sky130_fd_sc_hd__inv_4 xfa (.A(fab), .Y(fa));
    sky130_fd_sc_hd__nand3_4 xfbb (.A(q_b), .B(hold), .C(fab), .Y(fbb));
    sky130_fd_sc_hd__inv_4 xfb (.A(fbb), .Y(fb));

    // virtual-ground side of the held capacitor, opened on the second tap after the early tap
    // The output-side gate's edge would otherwise leave the released capacitor's input plate
    // below ground, and through the next amplify phase that plate would draw charge from the
    // summing node through the open input-side gate, more or less by the last result. In the
    // 0.6 ns between the two sides (tt) xr pulls the plate to vicm.
    sky130_fd_sc_hd__or3_1 xhold_x (.A(p1_l2), .B(p2_pre), .C(sample), .X(hold_x));
    sky130_fd_sc_hd__nand2_1 xfaxb (.A(q), .B(hold_x), .Y(faxb));
    sky130_fd_sc_hd__inv_2 xfax (.A(faxb), .Y(fax));
    sky130_fd_sc_hd__nand2_1 xfbxb (.A(q_b), .B(hold_x), .Y(fbxb));
    sky130_fd_sc_hd__inv_2 xfbx (.A(fbxb), .Y(fbx));

    // amplifier inputs to vicm, and outputs shorted, from the early tap to the fifth tap of
    // the phase 2 chain
    // xr clears the charge that the converter's kick at the falling clk edge leaves on the
    // input gates. The outputs are shorted in the gap after phase 1 (xr and p1b in the
    // switches), so that the OTA's folding nodes, which couple to its inputs, no longer
    // follow the last result when the inputs are released. Both would otherwise carry part
    // of the last result into the next one. sample keeps xr low at the start of phase 1,
    // before the early tap rises.
    sky130_fd_sc_hd__nor3b_2 xxr (.A(p1_tap), .B(sample), .C_N(p2_d5), .Y(xr));

    // reset selects, on the capacitor that is not held
    sky130_fd_sc_hd__nand2_4 xrab (.A(p1), .B(q_b), .Y(rab));
    sky130_fd_sc_hd__inv_4 xra (.A(rab), .Y(ra));
    sky130_fd_sc_hd__nand2_4 xrbb (.A(p1), .B(q), .Y(rbb));
    sky130_fd_sc_hd__inv_4 xrb (.A(rbb), .Y(rb));

endmodule
