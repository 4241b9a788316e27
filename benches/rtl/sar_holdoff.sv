// -----------------------------------------------------------------------------
// sar_holdoff.sv   first strobe after each reset release
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_holdoff;

    localparam real PERIOD_NS = 1.0e3 / 122.5;
    localparam int  HOLDOFF   = 1024;   // cycles
    localparam int  LIMIT     = 4096;   // cycles to the first strobe

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmpq  = 1'b0;
    logic       cmpclk, swap, done;
    logic [5:0] trim;
    integer     cycle        = 0;
    integer     first_strobe = -1;
    integer     power_up     = -1;
    integer     violations   = 0;
    integer     strobes      = 0;
    integer     seed         = 11;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    sar_trim sar (.clk(clk), .rst_n(rst_n), .cmpq(cmpq), .cmpclk(cmpclk), .swap(swap), .trim(trim), .done(done));

    // Cycle 1 is the first rising edge with RST_N high. The count steps in
    // the active region, ahead of the logic's nonblocking updates, so a strobe
    // set on an edge reads that edge's count.
    always @(posedge clk) if (rst_n) cycle = cycle + 1;

    // a latched decision after each strobe
    always @(posedge cmpclk) begin
        strobes = strobes + 1;
        if (first_strobe < 0) first_strobe = cycle;
        #1 cmpq = $random(seed);
    end

    // =========================================================================
    // Releases
    // =========================================================================

    task automatic assert_reset;
        rst_n = 1'b0;
        cycle = 0;
    endtask

    task automatic judge(input string what);
        if (first_strobe >= 0 && first_strobe <= HOLDOFF) begin
            violations = violations + 1;
            $display("failure: release %s: first strobe at cycle %0d, within the hold-off of %0d cycles", what,
                     first_strobe, HOLDOFF);
        end else if (first_strobe >= 0) $display("note: release %s: first strobe at cycle %0d", what, first_strobe);
    endtask

    task automatic watch(input string what);
        #1 rst_n = 1'b1;
        first_strobe = -1;
        strobes      = 0;
        while (first_strobe < 0 && cycle <= LIMIT) @(negedge clk);
        if (first_strobe < 0) $fatal(1, "sar_holdoff: no strobe within %0d cycles of the release %s", LIMIT, what);
        judge(what);
    endtask

    initial begin
        #1.0e6;
        $fatal(1, "sar_holdoff: still running after 1 ms");
    end

    initial begin
        // power-up
        @(negedge clk);
        #1 assert_reset;
        repeat (8) @(negedge clk);
        watch("at power-up");
        power_up = first_strobe;

        // during the straight pass, after the third strobe
        while (strobes < 3 && cycle <= LIMIT) @(negedge clk);
        repeat (10) @(negedge clk);
        #1 assert_reset;
        repeat (4) @(negedge clk);
        watch("during the straight pass");

        // inside the hold-off, so its count must start again
        @(negedge clk);
        #1 assert_reset;
        repeat (2) @(negedge clk);
        #1 rst_n = 1'b1;
        first_strobe = -1;
        repeat (500) @(negedge clk);
        judge("before the second reset");
        #1 assert_reset;
        repeat (2) @(negedge clk);
        watch("inside the hold-off");

        // after DONE, a pulse shorter than one clock period
        while (done !== 1'b1 && cycle <= LIMIT) @(negedge clk);
        #1 assert_reset;
        #2;
        watch("after a short pulse");

        $display("holdoff_violations = %0d", violations);
        $display("first_strobe_cycle = %0d", power_up);
        $finish;
    end

endmodule
