// MERTIA trim search

`timescale 1ns / 1ps

module mertia_trim #(
    parameter int SETTLE_PERIODS = 8
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       START,
    input  logic       RANGE,
    input  logic       CMP,
    output logic [5:0] TRIM,
    output logic       SEARCH,
    output logic       STROBE,
    output logic       DONE
);

    localparam int COUNT_WIDTH = SETTLE_PERIODS > 1 ? $clog2(SETTLE_PERIODS) : 1;

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] SETTLE = 2'd1;
    localparam logic [1:0] DECIDE = 2'd2;
    localparam logic [1:0] READ = 2'd3;

    logic [1:0] state;
    logic [2:0] bit_index;
    logic [COUNT_WIDTH-1:0] periods;
    logic [5:0] trial;
    logic search_range;
    logic [5:0] code_low;
    logic [5:0] code_high;
    logic valid_low;
    logic valid_high;
    logic [1:0] reset_sync;
    logic [1:0] start_sync;
    logic [1:0] range_sync;
    logic start_last;

    wire reset_n = reset_sync[1];
    wire start_request = start_sync[1] && !start_last;
    wire last_period = periods == COUNT_WIDTH'(SETTLE_PERIODS - 1);
    wire searching = state != IDLE;

    // Clear the trial bit when the output is above the reference
    wire [5:0] decided = CMP ? trial & ~(6'b000001 << bit_index) : trial;

    // A search aborts when either synchroniser stage differs from the range latched at
    // START. The first stage catches a RANGE move up to the strobe's own CLK edge before
    // the READ edge, two edges later, so no decision taken after a move is kept. At 20 kHz
    // that stage has a whole period to resolve before the search logic uses it.
    wire range_moved = range_sync[0] != search_range || range_sync[1] != search_range;

    // Synchronise the reset release
    // RST_N clears every register at once and is released two CLK edges later, so the
    // host may drive it at any time.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    // Synchronise START and RANGE and detect START's rising edge
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            start_sync <= 2'b00;
            range_sync <= 2'b00;
            start_last <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], START};
            range_sync <= {range_sync[0], RANGE};
            start_last <= start_sync[1];
        end
    end

    // Present the selected range
    // The selection follows the RANGE pin without a clock, so the trim code changes with
    // the feedback leg, also while CLK is stopped in power-down. A search presents its
    // trial code with DONE low.
    always_comb begin
        if (searching) begin
            TRIM = trial;
            DONE = 1'b0;
        end else if (RANGE) begin
            TRIM = code_high;
            DONE = valid_high;
        end else begin
            TRIM = code_low;
            DONE = valid_low;
        end
    end

    // Step the search
    // Every trial waits SETTLE_PERIODS CLK periods for the filter, raises STROBE for one
    // period from a rising CLK edge so that the decision falls while the demodulator is
    // open, and reads CMP one period after STROBE has fallen. CMP then comes from the
    // comparator's result latch and has been steady for a period, so it needs no
    // synchroniser.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            bit_index <= 3'd5;
            periods <= '0;
            trial <= 6'd0;
            search_range <= 1'b0;
            code_low <= 6'd0;
            code_high <= 6'd0;
            valid_low <= 1'b0;
            valid_high <= 1'b0;
            SEARCH <= 1'b0;
            STROBE <= 1'b0;
        end else if (searching && range_moved) begin
            // abort, keeping the range's stored code with its valid flag cleared
            state <= IDLE;
            SEARCH <= 1'b0;
            STROBE <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    // Clear the searched range's valid flag, so that DONE rises there only
                    // once this search has finished.
                    if (start_request) begin
                        state <= SETTLE;
                        bit_index <= 3'd5;
                        periods <= '0;
                        trial <= 6'b100000;
                        search_range <= range_sync[1];
                        SEARCH <= 1'b1;
                        if (range_sync[1]) valid_high <= 1'b0;
                        else valid_low <= 1'b0;
                    end
                end

                SETTLE: begin
                    if (last_period) begin
                        state <= DECIDE;
                        STROBE <= 1'b1;
                    end else begin
                        periods <= periods + 1'b1;
                    end
                end

                DECIDE: begin
                    state <= READ;
                    STROBE <= 1'b0;
                end

                READ: begin
                    if (bit_index == 3'd0) begin
                        // store the code in the searched range and mark it valid
                        state <= IDLE;
                        SEARCH <= 1'b0;
                        if (search_range) begin
                            code_high <= decided;
                            valid_high <= 1'b1;
                        end else begin
                            code_low <= decided;
                            valid_low <= 1'b1;
                        end
                    end else begin
                        state <= SETTLE;
                        bit_index <= bit_index - 1'b1;
                        periods <= '0;
                        trial <= decided | (6'b000001 << (bit_index - 1'b1));
                    end
                end

                default: begin
                    state <= IDLE;
                    SEARCH <= 1'b0;
                    STROBE <= 1'b0;
                end
            endcase
        end
    end

endmodule
