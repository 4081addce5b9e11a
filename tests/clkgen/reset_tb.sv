`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 400.0;

    // time allowed from the reset edge to known outputs, past the flops' unit delays
    localparam real SETTLE = 5.0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    wire p1, p1b, p1e, p1eb, p2, p2b, fa, fab, fb, fbb, fax, fbx, xr, ra, rab, rb, rbb;

    int failures = 0;
    int samples = 0;
    bit done = 1'b0;
    bit armed = 1'b0;
    bit unknown = 1'b0;

    kaofold_clkgen dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    wire [16:0] state = {p1, p1b, p1e, p1eb, p2, p2b, fa, fab, fb, fbb, fax, fbx, xr, ra, rab,
        rb, rbb};

    // every output, each nanosecond and at each change, from the first reset on
    // An unknown output counts once for each stretch in which it stays unknown.
    task automatic sample();
        if (!armed) return;
        samples++;
        if ($isunknown(state)) begin
            if (!unknown) begin
                failures++;
                $display("FAIL %0.1f ns: unknown output after reset, %b", $realtime, state);
            end
            unknown = 1'b1;
        end else begin
            unknown = 1'b0;
        end
    endtask

    always @(state) #0 sample();

    initial forever #1.0 sample();

    // The flops start unknown and the clock runs before the reset, which is asserted and
    // released once in each phase.
    initial begin
        #(1.15 * PERIOD) rst_n = 1'b0;
        #SETTLE armed = 1'b1;
        #(1.0 * PERIOD) rst_n = 1'b1;
        #(5.3 * PERIOD) rst_n = 1'b0;
        #(0.4 * PERIOD) rst_n = 1'b1;
        #(3.0 * PERIOD);
        if (samples == 0) begin
            failures++;
            $display("FAIL reset test took no sample");
        end
        done = 1'b1;
    end

endmodule
