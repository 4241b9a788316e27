// -----------------------------------------------------------------------------
// channel.sv   north-chop I channel, real-number model
// -----------------------------------------------------------------------------

module channel #(
    parameter real   G_C   = 0.0,       // A/V
    parameter        TABLE = "",        // trim currents, A
    parameter real   I_OS  = 0.0,       // untrimmed offset current at code 32, A
    parameter real   R_F   = 2.2e3,     // ohm
    parameter real   C_F   = 18e-12,    // F
    parameter real   T     = 1.0e3,     // TIA loop gain at 10 Hz
    parameter real   V_CMP = 0.0,       // V
    parameter real   STEP  = 8.163e-9   // period of clk, s
) (
    input  logic       clk,             // CHP
    input  real        v_rf,            // V
    input  logic [5:0] code,
    input  logic       cmpclk,
    input  logic       swap,
    output real        v_od,            // V
    output logic       cmpq
);

    real i_d;
    real i_t;
    real i_in;

    mixer #(.G_C(G_C)) mix (.v_rf(v_rf), .i_d(i_d));

    trim #(.TABLE(TABLE)) dac (.code(code), .i_t(i_t));

    assign i_in = i_d + i_t + I_OS;

    tia #(.R_F(R_F), .C_F(C_F), .T(T), .STEP(STEP)) amp (.clk(clk), .i_in(i_in), .v_od(v_od));

    comparator #(.V_CMP(V_CMP)) cmp (.cmpclk(cmpclk), .swap(swap), .v_od(v_od), .cmpq(cmpq));

endmodule
