// -----------------------------------------------------------------------------
// sar_trim.sv   offset trim search, straight and swapped
// -----------------------------------------------------------------------------

module sar_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmpq,
    output logic       cmpclk,
    output logic       swap,
    output logic [5:0] trim,
    output logic       done
);

    // the channel settles within 5 us of the supply; 1024 cycles is 8.4 us
    localparam int HOLDOFF = 1024;
    // TIA and comparator low-pass settle within 64 cycles of a code change
    localparam int SETTLE  = 64;

    typedef enum logic [2:0] {HOLD, WAIT, STROBE, RELEASE, DECIDE, FINISHED} state_t;

    // reset release
    logic [1:0] sync;
    logic       rst_sync_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};

    assign rst_sync_n = sync[1];

    // search
    state_t     state;
    logic [9:0] count;
    logic [5:0] result;
    logic [5:0] bit_under_test;
    logic [5:0] first_code;
    logic       above;
    logic [5:0] kept;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [6:0] mean_sum;
    /* verilator lint_on UNUSEDSIGNAL */

    // CMPQ is 1 for OUTP above OUTN only with the inputs straight
    assign above = swap ? ~cmpq : cmpq;
    assign kept  = above ? result : (result | bit_under_test);

    // mean of the two passes, rounded half up
    assign mean_sum = {1'b0, first_code} + {1'b0, kept} + 7'd1;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state          <= HOLD;
            count          <= '0;
            result         <= '0;
            bit_under_test <= 6'b100000;
            first_code     <= '0;
            trim           <= 6'd32;
            swap           <= 1'b0;
            cmpclk         <= 1'b0;
            done           <= 1'b0;
        end else begin
            case (state)
                HOLD: begin
                    count <= count + 10'd1;
                    if (count == 10'(HOLDOFF - SETTLE - 1)) begin
                        count <= '0;
                        state <= WAIT;
                    end
                end

                WAIT: begin
                    count <= count + 10'd1;
                    if (count == 10'(SETTLE - 1)) begin
                        count  <= '0;
                        cmpclk <= 1'b1;
                        state  <= STROBE;
                    end
                end

                STROBE: begin
                    cmpclk <= 1'b0;
                    state  <= RELEASE;
                end

                // Q is read two cycles after the strobe falls, from the latch
                RELEASE: state <= DECIDE;

                DECIDE: begin
                    if (bit_under_test == 6'b000001) begin
                        if (!swap) begin
                            first_code     <= kept;
                            result         <= '0;
                            bit_under_test <= 6'b100000;
                            trim           <= 6'b100000;
                            swap           <= 1'b1;
                            state          <= WAIT;
                        end else begin
                            result <= kept;
                            trim   <= mean_sum[6:1];
                            swap   <= 1'b0;
                            done   <= 1'b1;
                            state  <= FINISHED;
                        end
                    end else begin
                        result         <= kept;
                        bit_under_test <= bit_under_test >> 1;
                        trim           <= kept | (bit_under_test >> 1);
                        state          <= WAIT;
                    end
                end

                default: state <= FINISHED;
            endcase
        end
    end

endmodule
