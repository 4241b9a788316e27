// -----------------------------------------------------------------------------
// tia.sv   transimpedance stage, one pole
// -----------------------------------------------------------------------------

module tia #(
    parameter real R_F  = 2.2e3,        // ohm
    parameter real C_F  = 18e-12,       // F
    parameter real T    = 1.0e3,        // loop gain at 10 Hz
    parameter real STEP = 8.163e-9      // period of clk, s
) (
    input  logic clk,
    input  real  i_in,                  // A, into the virtual ground
    output real  v_od                   // OUTP - OUTN, V
);

    real settled;
    real decay;

    assign settled = R_F * i_in * T / (1.0 + T);

    // pole at 1 / (2 pi R_F C_F), exact for an input held over each step
    initial begin
        decay = $exp(-STEP / (R_F * C_F));
        v_od  = 0.0;
    end

    always @(posedge clk) v_od <= settled + (v_od - settled) * decay;

endmodule
