// -----------------------------------------------------------------------------
// sar_reset.sv   unknown outputs of the trim search around reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_reset;

    localparam real PERIOD_NS = 1.0e3 / 122.5;
    localparam int  LIMIT     = 4000;   // cycles to DONE
    localparam int  WINDOW    = 8;      // cycles that CMPQ holds after a strobe
    localparam int  LISTED    = 20;

    logic       clk     = 1'b0;
    logic       running = 1'b1;
    logic       armed   = 1'b0;
    logic       rst_n;
    logic       cmpq;
    logic       cmpclk, swap, done;
    logic [5:0] trim;
    integer     unknowns = 0;
    integer     samples  = 0;
    integer     strobes  = 0;
    integer     seed     = 7;

    always #(PERIOD_NS / 2.0) if (running) clk = ~clk;

    sar_trim sar (.clk(clk), .rst_n(rst_n), .cmpq(cmpq), .cmpclk(cmpclk), .swap(swap), .trim(trim), .done(done));

    // =========================================================================
    // Samples
    // =========================================================================

    // A reduction XOR is x for any x or z bit. Icarus 13 answers $isunknown
    // of a concatenation wrongly, so it is not used here.
    task automatic sample(input string where);
        samples = samples + 1;
        if ((^{cmpclk, swap, trim, done}) === 1'bx) begin
            unknowns = unknowns + 1;
            if (unknowns <= LISTED)
                $display("unknown: %s at %.3f ns, CMPCLK %b SWAP %b TRIM %b DONE %b", where, $realtime, cmpclk, swap,
                         trim, done);
        end
    endtask

    always @(posedge clk) if (armed) sample("rising edge");
    always @(negedge clk) if (armed) sample("falling edge");
    always @(cmpclk, swap, trim, done) if (armed) sample("output change");

    // CMPQ is driven for a few cycles after each strobe and is x or z at all
    // other times, so a read outside the decision shows up as an unknown code.
    always @(posedge cmpclk) begin
        strobes = strobes + 1;
        #1 cmpq = $random(seed);
        repeat (WINDOW) @(posedge clk);
        #1 cmpq = (strobes % 2) ? 1'bx : 1'bz;
    end

    // =========================================================================
    // Resets
    // =========================================================================

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic until_done;
        for (int count = 0; count < LIMIT && done !== 1'b1; count++) @(negedge clk);
    endtask

    task automatic assert_reset;
        rst_n = 1'b0;
        cmpq  = 1'bx;
        #0.1 sample("assertion");
    endtask

    initial begin
        #1.0e6;
        $fatal(1, "sar_reset: still running after 1 ms");
    end

    initial begin
        cmpq  = 1'bx;
        rst_n = 1'bx;

        // power-up, asserted between edges
        cycles(3);
        #2;
        armed = 1'b1;
        assert_reset;
        cycles(6);
        #1 rst_n = 1'b1;
        until_done;
        cycles(20);

        // after DONE, released just ahead of a rising edge
        #2 assert_reset;
        cycles(5);
        #3 rst_n = 1'b1;
        for (int count = 0; count < LIMIT && swap !== 1'b1; count++) @(negedge clk);
        cycles(100);

        // during the swapped pass, with CMPQ floating
        #2 assert_reset;
        cmpq = 1'bz;
        cycles(1);
        #1 rst_n = 1'b1;
        until_done;

        // clock stopped low through the whole reset
        running = 1'b0;
        #(2.0 * PERIOD_NS) assert_reset;
        #50 sample("stopped clock");
        rst_n = 1'b1;
        #20 sample("stopped clock");
        running = 1'b1;
        until_done;
        cycles(20);

        // a pulse shorter than one clock period
        #1 rst_n = 1'b0;
        cmpq = 1'bx;
        #0.1 sample("short pulse");
        #1.9 rst_n = 1'b1;
        until_done;
        cycles(20);

        if (samples == 0) $fatal(1, "sar_reset: no samples taken");
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_samples = %0d", samples);
        $finish;
    end

endmodule
