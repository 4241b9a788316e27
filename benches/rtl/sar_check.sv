// -----------------------------------------------------------------------------
// sar_check.sv   trim search against a reference search
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_check #(
    parameter      LINEAR = "",         // trim currents, A, even steps
    parameter      CARRY  = "",         // trim currents, A, long step into code 32
    parameter real LSB    = 0.0,        // A, step of the linear table
    parameter real R_F    = 2.2e3,      // ohm
    parameter real C_F    = 18e-12,     // F
    parameter real T      = 1.0e3
);

    localparam real PERIOD_NS = 1.0e3 / 122.5;
    localparam int  OFFSETS   = 5;      // comparator offsets for each table
    localparam int  LANES     = 2 * OFFSETS;
    localparam int  RESET     = 4;      // cycles
    localparam int  LENGTH    = 1900;   // cycles from release to judgement
    localparam int  LOWEST    = -35;    // untrimmed offsets, LSB
    localparam int  HIGHEST   = 34;

    logic   clk   = 1'b0;
    logic   rst_n = 1'b1;
    logic   judge = 1'b0;
    integer cycle = 0;
    integer index = 0;
    real    offset = 0.0;
    integer failures [LANES];
    integer cases    [LANES];

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // cycles from the first rising edge with RST_N high
    always @(posedge clk) if (rst_n) cycle = cycle + 1;

    // =========================================================================
    // Lanes
    // =========================================================================

    // V, both signs, below and above one output step
    function automatic real comparator_offset(input int lane);
        case (lane)
            0:       return -2.9e-3;
            1:       return -0.55e-3;
            2:       return 0.0;
            3:       return 0.55e-3;
            default: return 2.9e-3;
        endcase
    endfunction

    for (genvar lane = 0; lane < OFFSETS; lane++) begin : linear
        localparam real V_CMP = comparator_offset(lane);
        sar_lane #(.TABLE(LINEAR), .NAME("linear"), .V_CMP(V_CMP), .LSB(LSB), .R_F(R_F), .C_F(C_F), .T(T),
                   .STEP(PERIOD_NS * 1.0e-9))
            unit (.clk(clk), .rst_n(rst_n), .judge(judge), .cycle(cycle), .index(index), .offset(offset),
                  .failures(failures[lane]), .cases(cases[lane]));
    end

    for (genvar lane = 0; lane < OFFSETS; lane++) begin : carry
        localparam real V_CMP = comparator_offset(lane);
        sar_lane #(.TABLE(CARRY), .NAME("carry"), .V_CMP(V_CMP), .LSB(LSB), .R_F(R_F), .C_F(C_F), .T(T),
                   .STEP(PERIOD_NS * 1.0e-9))
            unit (.clk(clk), .rst_n(rst_n), .judge(judge), .cycle(cycle), .index(index), .offset(offset),
                  .failures(failures[OFFSETS + lane]), .cases(cases[OFFSETS + lane]));
    end

    // =========================================================================
    // Cases
    // =========================================================================

    // Stimulus changes 1 ns after the falling edge, away from both clock
    // edges, so the lanes' samples and the asynchronous reset do not race it.
    task automatic run_case(input real untrimmed);
        @(negedge clk);
        #1;
        offset = untrimmed;
        rst_n  = 1'b0;
        cycle  = 0;
        index  = index + 1;
        repeat (RESET) @(negedge clk);
        #1;
        rst_n = 1'b1;
        repeat (LENGTH) @(negedge clk);
        #1;
        judge = 1'b1;
        @(negedge clk);
        #1;
        judge = 1'b0;
    endtask

    initial begin
        #3.0e6;
        $fatal(1, "sar_check: still running after 3 ms");
    end

    initial begin
        integer total_failures, total_cases;

        if (LSB <= 0.0) $fatal(1, "sar_check: LSB must be the positive step of the linear table, not %g", LSB);

        // fractions of 0.2 and 0.7 LSB keep every decision clear of its threshold
        for (int step = LOWEST; step <= HIGHEST; step++)
            run_case((step + ((step % 2 == 0) ? 0.2 : 0.7)) * LSB);

        total_failures = 0;
        total_cases    = 0;
        for (int lane = 0; lane < LANES; lane++) begin
            total_failures = total_failures + failures[lane];
            total_cases    = total_cases + cases[lane];
        end
        $display("failures = %0d", total_failures);
        $display("cases = %0d", total_cases);
        $finish;
    end

endmodule


// =============================================================================
// One table and one comparator offset
// =============================================================================

module sar_lane #(
    parameter      TABLE = "",
    parameter      NAME  = "",
    parameter real V_CMP = 0.0,         // V
    parameter real LSB   = 0.0,         // A
    parameter real R_F   = 2.2e3,       // ohm
    parameter real C_F   = 18e-12,      // F
    parameter real T     = 1.0e3,
    parameter real STEP  = 8.163e-9     // s
) (
    input  logic   clk,
    input  logic   rst_n,
    input  logic   judge,
    input  integer cycle,
    input  integer index,
    input  real    offset,              // A, untrimmed, at code 32
    output integer failures,
    output integer cases
);

    localparam real G_C     = 1.0;      // A/V, so V_RF carries the offset current
    localparam real I_OS    = 0.0;
    localparam int  HOLDOFF = 1024;
    localparam int  SETTLE  = 64;
    localparam int  PASS    = 6;
    localparam int  STROBES = 2 * PASS;
    localparam int  KEPT    = 16;
    localparam real GUARD   = 1.0e-6;   // V, closest decision to its threshold
    localparam real SETTLED = 1.0e-6;   // V, output error at judgement

    logic       cmpclk, swap, done, cmpq;
    logic [5:0] code;
    real        v_od;
    real        table_current [0:63];

    channel #(.G_C(G_C), .TABLE(TABLE), .I_OS(I_OS), .R_F(R_F), .C_F(C_F), .T(T), .V_CMP(V_CMP), .STEP(STEP))
        dut (.clk(clk), .v_rf(offset), .code(code), .cmpclk(cmpclk), .swap(swap), .v_od(v_od), .cmpq(cmpq));

    sar_trim sar (.clk(clk), .rst_n(rst_n), .cmpq(cmpq), .cmpclk(cmpclk), .swap(swap), .trim(code), .done(done));

    initial begin
        integer file, count;
        failures = 0;
        cases    = 0;
        file = $fopen(TABLE, "r");
        if (file == 0) $fatal(1, "sar_check: cannot open the code table '%s'", TABLE);
        count = 0;
        for (int entry = 0; entry < 64; entry++)
            if ($fscanf(file, "%e", table_current[entry]) == 1) count = count + 1;
        $fclose(file);
        if (count != 64) $fatal(1, "sar_check: the code table '%s' holds %0d of 64 values", TABLE, count);
    end

    // =========================================================================
    // Record
    // =========================================================================

    integer     strobes, edges, long_strobes, reset_wrong, last_change, done_cycle, swap_rises;
    integer     dropped, moved, swapped_after_done;
    logic [5:0] previous_code, done_code, straight_code;
    logic       previous_cmpclk, previous_swap, straight_seen;
    integer     strobe_cycle   [1:KEPT];
    integer     strobe_spacing [1:KEPT];
    logic [5:0] strobe_code    [1:KEPT];
    logic       strobe_swap    [1:KEPT];
    logic       strobe_done    [1:KEPT];

    always @(negedge rst_n) begin
        strobes            = 0;
        edges              = 0;
        long_strobes       = 0;
        reset_wrong        = 0;
        last_change        = 0;
        done_cycle         = -1;
        swap_rises         = 0;
        dropped            = 0;
        moved              = 0;
        swapped_after_done = 0;
        straight_seen      = 1'b0;
        straight_code      = 6'd0;
        done_code          = 6'd0;

        // the reset is asynchronous, so the outputs clear ahead of the next edge
        #0.5;
        if (cmpclk !== 1'b0 || swap !== 1'b0 || code !== 6'd32 || done !== 1'b0) reset_wrong = reset_wrong + 1;
    end

    always @(posedge cmpclk) edges = edges + 1;

    // samples between edges, with the outputs settled
    always @(negedge clk) begin
        if (!rst_n) begin
            if (cmpclk !== 1'b0 || swap !== 1'b0 || code !== 6'd32 || done !== 1'b0)
                reset_wrong = reset_wrong + 1;
            previous_code   = 6'd32;
            previous_cmpclk = 1'b0;
            previous_swap   = 1'b0;
        end else begin
            // done and the mean code arrive on the same edge
            if (done_cycle < 0) begin
                if (done === 1'b1) begin
                    done_cycle = cycle;
                    done_code  = code;
                end
            end else begin
                if (done !== 1'b1)    dropped = dropped + 1;
                if (code !== done_code) moved = moved + 1;
            end
            if (done_cycle >= 0 && swap !== 1'b0) swapped_after_done = swapped_after_done + 1;

            if (swap === 1'b1 && previous_swap !== 1'b1) begin
                swap_rises = swap_rises + 1;
                if (!straight_seen) begin
                    straight_code = sar.first_code;
                    straight_seen = 1'b1;
                end
            end
            previous_swap = swap;

            if (code !== previous_code) begin
                last_change   = cycle;
                previous_code = code;
            end

            if (cmpclk === 1'b1) begin
                if (previous_cmpclk === 1'b1) long_strobes = long_strobes + 1;
                else begin
                    strobes = strobes + 1;
                    if (strobes <= KEPT) begin
                        strobe_cycle[strobes]   = cycle;
                        strobe_spacing[strobes] = cycle - last_change;
                        strobe_code[strobes]    = code;
                        strobe_swap[strobes]    = swap;
                        strobe_done[strobes]    = done;
                    end
                end
            end
            previous_cmpclk = cmpclk;
        end
    end

    // =========================================================================
    // Reference search
    // =========================================================================

    function automatic real level(input int trial);
        return R_F * (G_C * offset + table_current[trial] + I_OS) * T / (1.0 + T);
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // code at each strobe
    logic [5:0] trials [STROBES];

    // a decision that the output is above zero clears the bit under test
    task automatic search(input logic swapped, output logic [5:0] result, inout real margin);
        logic [5:0] kept;
        kept = 6'd0;
        for (int position = 0; position < PASS; position++) begin
            logic [5:0] trial;
            real        sensed;
            logic       above;
            trial = kept | (6'b100000 >> position);
            trials[swapped ? PASS + position : position] = trial;
            sensed = swapped ? level(trial) - V_CMP : level(trial) + V_CMP;
            above  = swapped ? !(sensed < 0.0) : (sensed > 0.0);
            if (magnitude(sensed) < margin) margin = magnitude(sensed);
            if (!above) kept = trial;
        end
        result = kept;
    endtask

    // =========================================================================
    // Judgement
    // =========================================================================

    string label;

    task automatic fail(input string what);
        failures = failures + 1;
        $display("failure: %s: %s", label, what);
    endtask

    always @(posedge judge) begin
        logic [5:0] straight, swapped, mean, expected;
        real        margin, largest, allowed;
        logic       crossing;

        label = $sformatf("case %0d, %s table, V_CMP %.2f mV, offset %.2f LSB", index, NAME, V_CMP * 1.0e3,
                          offset / LSB);
        margin = 1.0;
        search(1'b0, straight, margin);
        search(1'b1, swapped, margin);
        mean = 6'((7'(straight) + 7'(swapped) + 7'd1) >> 1);
        if (margin < GUARD)
            $fatal(1, "sar_check: %s: a decision lies %g V from its threshold, too close to judge", label, margin);
        cases = cases + 1;

        // strobes
        if (reset_wrong != 0) fail($sformatf("outputs off their reset values in %0d samples", reset_wrong));
        if (strobes != STROBES || edges != STROBES)
            fail($sformatf("%0d strobes sampled and %0d CMPCLK rising edges, not %0d", strobes, edges, STROBES));
        if (long_strobes != 0) fail($sformatf("CMPCLK high for more than one cycle %0d times", long_strobes));
        for (int strobe = 1; strobe <= STROBES && strobe <= strobes; strobe++) begin
            expected = trials[strobe - 1];
            if (strobe_code[strobe] !== expected)
                fail($sformatf("strobe %0d at code %0d, expected %0d", strobe, strobe_code[strobe], expected));
            if (strobe_swap[strobe] !== (strobe > PASS))
                fail($sformatf("strobe %0d with SWAP %b, expected %b", strobe, strobe_swap[strobe], strobe > PASS));
            if (strobe_done[strobe] !== 1'b0) fail($sformatf("DONE high at strobe %0d", strobe));
            if (strobe == 1) begin
                if (strobe_cycle[1] <= HOLDOFF)
                    fail($sformatf("first strobe at cycle %0d, within the hold-off of %0d", strobe_cycle[1], HOLDOFF));
            end else if (strobe_spacing[strobe] != SETTLE)
                fail($sformatf("strobe %0d comes %0d cycles after its code change, not %0d", strobe,
                               strobe_spacing[strobe], SETTLE));
        end
        if (swap_rises != 1) fail($sformatf("SWAP rose %0d times", swap_rises));

        // pass codes and mean
        if (!straight_seen) fail("no straight pass code, SWAP never rose");
        else if (straight_code !== straight)
            fail($sformatf("straight pass code %0d, expected %0d", straight_code, straight));
        if (sar.result !== swapped) fail($sformatf("swapped pass code %0d, expected %0d", sar.result, swapped));
        if (done_cycle < 0) fail("DONE never rose");
        else begin
            if (strobes >= 1 && done_cycle <= strobe_cycle[strobes <= KEPT ? strobes : KEPT])
                fail($sformatf("DONE rose at cycle %0d, before the last strobe", done_cycle));
            if (done_code !== mean) fail($sformatf("mean code %0d, expected %0d", done_code, mean));
            if (dropped != 0) fail($sformatf("DONE fell %0d times after rising", dropped));
            if (moved != 0) fail($sformatf("the code moved in %0d samples after DONE", moved));
            if (swapped_after_done != 0) fail($sformatf("SWAP high in %0d samples after DONE", swapped_after_done));
        end

        // The residual may reach one table step when both passes cross inside
        // the table, and otherwise lies between the levels of the pass codes.
        largest = 0.0;
        for (int trial = 0; trial < 63; trial++)
            if (magnitude(level(trial + 1) - level(trial)) > largest) largest = magnitude(level(trial + 1) - level(trial));
        crossing = level(0) + magnitude(V_CMP) <= 0.0 && level(63) - magnitude(V_CMP) > 0.0;
        allowed  = crossing ? largest : magnitude(level(straight));
        if (!crossing && magnitude(level(swapped)) > allowed) allowed = magnitude(level(swapped));
        if (magnitude(v_od) > allowed + SETTLED)
            fail($sformatf("residual %.4f mV beyond the %.4f mV that the search allows", v_od * 1.0e3, allowed * 1.0e3));
    end

endmodule
