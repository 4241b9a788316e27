// -----------------------------------------------------------------------------
// gain.sv   conversion gain of the channel model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module gain #(
    parameter real G_C    = 0.0,
    parameter      TABLE  = "",
    parameter real I_OS   = 0.0,
    parameter real R_F    = 2.2e3,
    parameter real C_F    = 18e-12,
    parameter real T      = 1.0e3,
    parameter real RF_EMF = 10e-3
);

    localparam real PERIOD_NS = 1.0e3 / 122.5;

    logic clk = 1'b0;
    logic cmpq;
    real  v_rf = 0.0;
    real  v_od;
    real  phase_0, phase_180;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    channel #(.G_C(G_C), .TABLE(TABLE), .I_OS(I_OS), .R_F(R_F), .C_F(C_F), .T(T), .STEP(PERIOD_NS * 1.0e-9))
        dut (.clk(clk), .v_rf(v_rf), .code(6'd32), .cmpclk(1'b0), .swap(1'b0), .v_od(v_od), .cmpq(cmpq));

    // half the difference of the settled outputs at RF phase 0 and 180
    initial begin
        v_rf = RF_EMF;
        repeat (400) @(posedge clk);
        phase_0 = v_od;
        v_rf = -RF_EMF;
        repeat (400) @(posedge clk);
        phase_180 = v_od;
        $display("model_v0_mv = %.6f", phase_0 * 1.0e3);
        $display("model_v180_mv = %.6f", phase_180 * 1.0e3);
        $display("model_gain_db = %.6f", 20.0 * $log10(abs_real(phase_0 - phase_180) / 2.0 / RF_EMF));
        $finish;
    end

    function automatic real abs_real(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

endmodule
