// -----------------------------------------------------------------------------
// mixer.sv   Gilbert mixer, conversion transconductance
// -----------------------------------------------------------------------------

module mixer #(
    parameter real G_C = 0.0            // A/V
) (
    input  real v_rf,                   // RF EMF at the LO frequency, V
    output real i_d                     // differential output current, A
);

    assign i_d = G_C * v_rf;

endmodule
