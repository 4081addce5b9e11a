`timescale 1ns / 1ps

module clkgen_tb;

    localparam real PERIOD = 400.0;

    // a state counts once it has held this long, past the select flop's unit delay
    localparam real SETTLE = 3.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    wire p1, p1b, p1e, p1eb, p2, p2b, fa, fab, fb, fbb, fax, fbx, xr, ra, rab, rb, rbb;

    int failures = 0;
    int checks = 0;
    bit done = 1'b0;

    kaofold_clkgen dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0.1f ns: %s", $realtime, message);
    endtask

    // reference model
    // Two rising clk edges after the release the generator runs, and each falling edge then
    // hands the output over to the other feedback capacitor. Reset holds phase 1 on Cfa.
    logic ref_sync, ref_run, ref_a;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) {ref_run, ref_sync} <= 2'b00;
        else {ref_run, ref_sync} <= {ref_sync, 1'b1};

    always @(negedge clk or negedge ref_run)
        if (!ref_run) ref_a <= 1'b1;
        else ref_a <= ~ref_a;

    function automatic logic [16:0] expected();
        logic phase1;
        logic a;
        phase1 = clk || !ref_run;
        a = ref_a;
        //        p1      p1b      p1e     p1eb     p2       p2b
        return {phase1, !phase1, phase1, !phase1, !phase1, phase1,
        //      fa  fab  fb  fbb  fax fbx xr
                a, !a, !a, a, a, !a, 1'b0,
        //      ra                rab                  rb             rbb
                phase1 && !a, !(phase1 && !a), phase1 && a, !(phase1 && a)};
    endfunction

    function automatic logic [16:0] outputs();
        return {p1, p1b, p1e, p1eb, p2, p2b, fa, fab, fb, fbb, fax, fbx, xr, ra, rab, rb, rbb};
    endfunction

    string names [17];

    initial names = '{"p1", "p1b", "p1e", "p1eb", "p2", "p2b", "fa", "fab", "fb", "fbb", "fax",
        "fbx", "xr", "ra", "rab", "rb", "rbb"};

    // every output against the model, in the middle of each phase
    task automatic compare(input string when);
        logic [16:0] want, have;
        want = expected();
        have = outputs();
        checks++;
        for (int i = 0; i < 17; i++)
            if (have[16 - i] !== want[16 - i])
                fail($sformatf("%s: %s is %b, model %b", when, names[i], have[16 - i],
                    want[16 - i]));
    endtask

    always @(clk) begin
        #(PERIOD / 4);
        compare(clk ? "clk high" : "clk low");
    end

    always @(rst_n) begin
        #20;
        compare(rst_n ? "after release" : "in reset");
    end

    // settled states
    // The select flop switches one unit after the phase 2 chain in this model, so the
    // state at the edge itself is not judged here. The edge checks below take the order.
    realtime last_change = 0.0;
    logic [16:0] last_outputs;

    always @(p1, p1b, p1e, p1eb, p2, p2b, fa, fab, fb, fbb, fax, fbx, xr, ra, rab, rb, rbb)
        last_change = $realtime;

    initial begin
        #0.5;
        forever begin
            #1.0;
            if ($realtime - last_change >= SETTLE && $realtime - last_change < SETTLE + 1.0)
                settled();
        end
    end

    task automatic settled();
        checks++;
        if (p1 && p2) fail("p1 and p2 overlap");
        if (p1e && !p1) fail("p1e high outside p1");
        if (fa && fb) fail("both feedback capacitors connected");
        if (!fa && !fb) fail("no feedback capacitor connected");
        if (fax && !fa) fail("fax high without fa");
        if (fbx && !fb) fail("fbx high without fb");
        if (ra && (fa || !p1)) fail("ra outside phase 1 or on the held capacitor");
        if (rb && (fb || !p1)) fail("rb outside phase 1 or on the held capacitor");
        if (xr) fail("xr high in a settled state");
        if (p1b !== !p1 || p2b !== !p2 || p1eb !== !p1e || fab !== !fa || fbb !== !fb
                || rab !== !ra || rbb !== !rb)
            fail("complementary output out of step");
    endtask

    // order of edges
    // The cells switch in zero time, so the edges of one clock edge share a time step and
    // arrive in the order of the event queue, which follows the depth of the gates.
    int xr_pulses = 0;
    bit running_fall = 1'b0;

    always @(negedge clk) begin
        xr_pulses = 0;
        running_fall = ref_run;
    end

    always @(posedge clk) xr_pulses = 0;

    always @(posedge xr) begin
        xr_pulses++;
        if (p1e) fail("xr rose while p1e high");
        if (!p1) fail("xr rose outside p1");
    end

    always @(posedge p2) begin
        checks++;
        if (p1 || p1e) fail("p2 rose before p1 and p1e fell");
        if (xr || ra || rb) fail("p2 rose with xr, ra or rb high");
    end

    always @(posedge p1) begin
        checks++;
        if (p2) fail("p1 rose before p2 fell");
    end

    always @(posedge p1e) begin
        checks++;
        if (p2) fail("p1e rose before p2 fell");
        if (!p1) fail("p1e rose ahead of p1");
    end

    always @(negedge p1) begin
        checks++;
        if (p1e) fail("p1 fell ahead of p1e");
        if (running_fall && (fax || fbx)) fail("p1 fell ahead of the held capacitor's x side");
        if (running_fall && (fa || fb)) fail("p1 fell with a capacitor still on the outputs");
        if (running_fall && xr_pulses != 1)
            fail($sformatf("%0d xr pulses between the falling clk edge and the end of p1",
                xr_pulses));
    end

    always @(posedge fa) if (fb) fail("fa rose while fb high");
    always @(posedge fb) if (fa) fail("fb rose while fa high");

    // the held capacitor leaves on its output side first, so that xr can clear its input plate
    always @(negedge fax) begin
        checks++;
        if (!p2 && ref_run && fa) fail("fax opened ahead of fa");
    end

    always @(negedge fbx) begin
        checks++;
        if (!p2 && ref_run && fb) fail("fbx opened ahead of fb");
    end

    // no xr outside the end of phase 1
    always @(clk) begin
        #(PERIOD / 4);
        if (clk && xr_pulses != 0) fail("xr pulsed at the start of phase 1");
    end

    // stimulus
    // Resets are asserted and released away from the clock edges, in both phases.
    initial begin
        #(2.6 * PERIOD);
        #(0.3 * PERIOD) rst_n = 1'b1;
        #(10.2 * PERIOD) rst_n = 1'b0;
        #(1.5 * PERIOD) rst_n = 1'b1;
        #(6.0 * PERIOD) rst_n = 1'b0;
        #(0.6 * PERIOD) rst_n = 1'b1;
        #(5.1 * PERIOD);

        // clock stopped low in reset
        force clk = 1'b0;
        rst_n = 1'b0;
        #(PERIOD / 2) compare("clock stopped in reset");
        rst_n = 1'b1;
        #(PERIOD / 2) compare("clock stopped after release");
        release clk;
        #(4.0 * PERIOD);
        done = 1'b1;
    end

endmodule
