// -----------------------------------------------------------------------------
// spectrum.sv   1 MHz baseband tone through the channel model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module spectrum #(
    parameter real G_C     = 0.0,
    parameter      TABLE   = "",
    parameter real I_OS    = 0.0,
    parameter real R_F     = 2.2e3,
    parameter real C_F     = 18e-12,
    parameter real T       = 1.0e3,
    parameter real RF_EMF  = 10e-3,
    parameter real F_TONE  = 1.0e6,
    parameter int  SAMPLES = 4900,
    parameter      RECORD  = "spectrum.txt"
);

    localparam real PERIOD_NS = 1.0e3 / 122.5;
    localparam real PI        = 3.14159265358979;
    localparam int  SETTLE    = 400;

    logic   clk = 1'b0;
    logic   cmpq;
    real    v_rf = 0.0;
    real    v_od;
    integer step = 0;
    integer file;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    channel #(.G_C(G_C), .TABLE(TABLE), .I_OS(I_OS), .R_F(R_F), .C_F(C_F), .T(T), .STEP(PERIOD_NS * 1.0e-9))
        dut (.clk(clk), .v_rf(v_rf), .code(6'd32), .cmpclk(1'b0), .swap(1'b0), .v_od(v_od), .cmpq(cmpq));

    // The tone is timed by the step count and not by $realtime, because the
    // simulator rounds the half period to 1 ps and the record would not be coherent.
    always @(negedge clk) begin
        v_rf = RF_EMF * $sin(2.0 * PI * F_TONE * step * PERIOD_NS * 1.0e-9);
        step = step + 1;
    end

    initial begin
        file = $fopen(RECORD, "w");
        if (file == 0) $fatal(1, "spectrum: cannot write %s", RECORD);
        repeat (SETTLE) @(posedge clk);
        for (int sample = 0; sample < SAMPLES; sample++) begin
            @(posedge clk);
            #0.01 $fdisplay(file, "%.9e", v_od);
        end
        $fclose(file);
        $display("samples = %0d", SAMPLES);
        $display("sample_rate_mhz = %.4f", 1.0e3 / PERIOD_NS);
        $finish;
    end

endmodule
