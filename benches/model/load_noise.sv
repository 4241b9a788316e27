// -----------------------------------------------------------------------------
// load_noise.sv   chopped and unchopped load noise of the model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module load_noise #(
    parameter real S_W  = 0.0,
    parameter real S_F  = 0.0,
    parameter real F0   = 100.0,
    parameter real EPS  = 0.0,
    parameter real F_CH = 122.5e6
);

    real    f;
    real    unchopped, chopped;
    integer file;

    chop_load #(.S_W(S_W), .S_F(S_F), .F0(F0), .EPS(EPS), .F_CH(F_CH)) load (.f(f), .unchopped(unchopped), .chopped(chopped));

    initial begin
        f = 100.0;
        #1;
        $display("unchopped_100_pa = %.6e", $sqrt(unchopped) * 1.0e12);
        $display("chopped_100_pa = %.6e", $sqrt(chopped) * 1.0e12);
        $display("attenuation_db = %.4f", 10.0 * $log10(unchopped / chopped));
        f = 100.0e3;
        #1;
        $display("unchopped_100k_pa = %.6e", $sqrt(unchopped) * 1.0e12);
        $display("chopped_100k_pa = %.6e", $sqrt(chopped) * 1.0e12);

        // both densities from 10 Hz to 100 MHz, ten points a decade
        file = $fopen("load_noise_sweep.txt", "w");
        if (file == 0) $fatal(1, "load_noise: cannot write load_noise_sweep.txt");
        $fdisplay(file, "# frequency_hz unchopped_a2hz chopped_a2hz");
        for (int point = 0; point <= 70; point++) begin
            f = 10.0 * (10.0 ** (point / 10.0));
            #1 $fdisplay(file, "%.6e %.6e %.6e", f, unchopped, chopped);
        end
        $fclose(file);
        $finish;
    end

endmodule
