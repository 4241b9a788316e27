// -----------------------------------------------------------------------------
// comparator.sv   StrongARM decision with input swap
// -----------------------------------------------------------------------------

module comparator #(
    parameter real V_CMP = 0.0          // V, input-referred, SWAP = 0
) (
    input  logic cmpclk,
    input  logic swap,
    input  real  v_od,                  // OUTP - OUTN, V
    output logic cmpq
);

    initial cmpq = 1'b0;

    // the swap reverses the input and not the comparator's own offset
    always @(posedge cmpclk)
        cmpq <= swap ? (v_od - V_CMP < 0.0) : (v_od + V_CMP > 0.0);

endmodule
