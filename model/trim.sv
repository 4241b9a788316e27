// -----------------------------------------------------------------------------
// trim.sv   6-bit trim, current from the code table
// -----------------------------------------------------------------------------

module trim #(
    parameter        TABLE = ""         // 64 lines, A, code 0 first
) (
    input  logic [5:0] code,
    output real        i_t              // A
);

    real table_current [0:63];

    // the sample's own DC sweep, so carry steps and leg errors are kept
    initial begin
        integer file, code_read, count;
        file = $fopen(TABLE, "r");
        if (file == 0) $fatal(1, "trim: cannot open the code table '%s'", TABLE);
        count = 0;
        for (int index = 0; index < 64; index++) begin
            code_read = $fscanf(file, "%e", table_current[index]);
            if (code_read == 1) count = count + 1;
        end
        $fclose(file);
        if (count != 64) $fatal(1, "trim: the code table holds %0d of 64 values", count);
    end

    always @* i_t = table_current[code];

endmodule
