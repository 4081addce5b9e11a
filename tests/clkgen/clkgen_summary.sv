`timescale 1ns / 1ps

module clkgen_summary;

    // simulated time limit, well past the longer testbench
    localparam real LIMIT = 100000.0;

    initial begin
        fork
            wait (clkgen_tb.done && reset_tb.done);
            #LIMIT;
        join_any
        if (!(clkgen_tb.done && reset_tb.done)) begin
            $display("clkgen_summary: a testbench did not finish within %0.0f ns", LIMIT);
            $fatal(1);
        end
        $display("phase bench: %0d checks, %0d failed", clkgen_tb.checks, clkgen_tb.failures);
        $display("reset test: %0d samples, %0d failed", reset_tb.samples, reset_tb.failures);
        $display("failures = %0d", clkgen_tb.failures + reset_tb.failures);
        $finish(0);
    end

endmodule
