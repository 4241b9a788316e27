// -----------------------------------------------------------------------------
// chop_load.sv   chopped load, differential output current noise
// -----------------------------------------------------------------------------

module chop_load #(
    parameter real S_W       = 0.0,     // white, A^2/Hz
    parameter real S_F       = 0.0,     // flicker at F0, A^2/Hz
    parameter real F0        = 100.0,   // Hz
    parameter real EPS       = 0.0,     // share of each source not commuted
    parameter real F_CH      = 122.5e6, // Hz
    parameter int  HARMONICS = 1001     // highest odd k
) (
    input  real f,                      // Hz
    output real unchopped,              // A^2/Hz
    output real chopped                 // A^2/Hz
);

    localparam real PI = 3.14159265358979;

    real folded;

    // flicker moved to the odd harmonics of the chopper, both signs of k
    always @* begin
        folded = 0.0;
        for (int k = 1; k <= HARMONICS; k += 2) begin
            real weight;
            weight = (2.0 / (k * PI)) * (2.0 / (k * PI));
            folded = folded + weight * S_F * F0 * (1.0 / distance(f, k * F_CH) + 1.0 / (f + k * F_CH));
        end
    end

    assign unchopped = S_W + S_F * (F0 / f);
    assign chopped   = S_W + EPS * EPS * S_F * (F0 / f) + folded;

    function automatic real distance(input real a, input real b);
        return (a > b) ? a - b : b - a;
    endfunction

endmodule
