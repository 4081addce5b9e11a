module small (
    input  wire a,
    input  wire clk,
    output wire y
);

    wire a_b, q;

    // input
    sky130_fd_sc_hd__inv_1 xin (.Y(a_b), .A(a));

    // register
    sky130_fd_sc_hd__dfrtp_1 xreg (.Q(q), .CLK(clk), .D(a_b));
    sky130_fd_sc_hd__nand2_1 xout (.B(q), .A(a_b), .Y(y));

endmodule
