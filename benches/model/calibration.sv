// -----------------------------------------------------------------------------
// calibration.sv   start-up trim search on the channel model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module calibration #(
    parameter real G_C   = 0.0,
    parameter      TABLE = "",
    parameter real I_OS  = 0.0,
    parameter real R_F   = 2.2e3,
    parameter real C_F   = 18e-12,
    parameter real T     = 1.0e3,
    parameter real V_CMP = 0.0
);

    localparam real PERIOD_NS = 1.0e3 / 122.5;
    localparam int  LIMIT     = 4000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmpclk, swap, done, cmpq;
    logic [5:0] code;
    real        v_od;
    integer     cycle = 0;
    integer     first_strobe = -1;
    integer     strobes = 0;
    integer     straight_code = -1;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    channel #(.G_C(G_C), .TABLE(TABLE), .I_OS(I_OS), .R_F(R_F), .C_F(C_F), .T(T), .V_CMP(V_CMP),
              .STEP(PERIOD_NS * 1.0e-9))
        dut (.clk(clk), .v_rf(0.0), .code(code), .cmpclk(cmpclk), .swap(swap), .v_od(v_od), .cmpq(cmpq));

    sar_trim sar (.clk(clk), .rst_n(rst_n), .cmpq(cmpq), .cmpclk(cmpclk), .swap(swap), .trim(code), .done(done));

    // cycles from reset release
    always @(posedge clk) if (rst_n) cycle <= cycle + 1;

    always @(posedge cmpclk) begin
        if (first_strobe < 0) first_strobe = cycle;
        strobes = strobes + 1;
    end

    // the straight pass ends where SWAP rises
    always @(posedge swap) straight_code = sar.first_code;

    initial begin
        repeat (8) @(negedge clk);
        rst_n = 1'b1;

        while (!done && cycle < LIMIT) @(posedge clk);
        if (!done) $fatal(1, "calibration: done not asserted within %0d cycles", LIMIT);

        // TIA settles on the mean code
        repeat (128) @(posedge clk);
        $display("code_straight = %0d", straight_code);
        $display("code_swapped = %0d", sar.result);
        $display("trim_code = %0d", code);
        $display("residual_mv = %.6f", v_od * 1.0e3);
        $display("first_strobe_cycle = %0d", first_strobe);
        $display("strobes = %0d", strobes);
        $display("done_cycle = %0d", cycle - 128);
        $finish;
    end

endmodule
