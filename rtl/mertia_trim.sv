// MERTIA trim search

`timescale 1ns / 1ps

module mertia_trim #(
    parameter int SETTLE_PERIODS = 8
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       START,
    input  logic       CMP,
    output logic [5:0] TRIM,
    output logic       SEARCH,
    output logic       STROBE,
    output logic       DONE
);

    localparam int COUNT_WIDTH = SETTLE_PERIODS > 1 ? $clog2(SETTLE_PERIODS) : 1;

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] SETTLE = 3'd1;
    localparam logic [2:0] DECIDE = 3'd2;
    localparam logic [2:0] READ = 3'd3;
    localparam logic [2:0] FINISHED = 3'd4;

    logic [2:0] state;
    logic [2:0] bit_index;
    logic [COUNT_WIDTH-1:0] periods;
    logic [1:0] reset_sync;
    logic [1:0] start_sync;
    logic start_last;

    wire reset_n = reset_sync[1];
    wire start_request = start_sync[1] && !start_last;
    wire last_period = periods == COUNT_WIDTH'(SETTLE_PERIODS - 1);

    // Synchronise the reset release
    // RST_N clears every register at once and is released two CLK edges later, so the
    // host may drive it at any time.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    // Synchronise START and detect its rising edge
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            start_sync <= 2'b00;
            start_last <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], START};
            start_last <= start_sync[1];
        end
    end

    // Step the search
    // Every trial waits SETTLE_PERIODS chopping periods for the filter, raises STROBE for
    // one period from a rising CLK edge so that the decision falls inside the guard time,
    // and reads CMP one period after STROBE has fallen. CMP then comes from the comparator's
    // result latch and has been steady for a period, so it needs no synchroniser.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            bit_index <= 3'd5;
            periods <= '0;
            TRIM <= 6'd0;
            SEARCH <= 1'b0;
            STROBE <= 1'b0;
            DONE <= 1'b0;
        end else begin
            case (state)
                IDLE, FINISHED: begin
                    if (start_request) begin
                        state <= SETTLE;
                        bit_index <= 3'd5;
                        periods <= '0;
                        TRIM <= 6'b100000;
                        SEARCH <= 1'b1;
                        DONE <= 1'b0;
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
                    // clear the trial bit when the output is above the reference
                    if (CMP) TRIM[bit_index] <= 1'b0;

                    if (bit_index == 3'd0) begin
                        state <= FINISHED;
                        SEARCH <= 1'b0;
                        DONE <= 1'b1;
                    end else begin
                        state <= SETTLE;
                        bit_index <= bit_index - 1'b1;
                        periods <= '0;
                        TRIM[bit_index - 1'b1] <= 1'b1;
                    end
                end

                default: begin
                    state <= IDLE;
                    SEARCH <= 1'b0;
                    STROBE <= 1'b0;
                    DONE <= 1'b0;
                end
            endcase
        end
    end

endmodule
