// MERTIA trim logic in d_cosim

`timescale 1ns / 1ps

// One input vector and one output vector, so that the bridge nodes keep the order given
// here, most significant bit first.
module mertia_trim_cosim #(
    parameter int SETTLE_PERIODS = 8
) (
    input  logic [4:0] host,
    output logic [8:0] pins
);

    wire clock = host[4];
    wire range_pin = host[1];
    wire comparator = host[0];
    wire [5:0] trim = pins[8:3];
    wire strobe = pins[1];
    wire done = pins[0];

    logic read_next = 1'b0;
    logic done_last = 1'b0;
    logic range_shown = 1'bx;

    mertia_trim #(
        .SETTLE_PERIODS(SETTLE_PERIODS)
    ) logic_block (
        .CLK(clock),
        .RST_N(host[3]),
        .START(host[2]),
        .RANGE(range_pin),
        .CMP(comparator),
        .TRIM(pins[8:3]),
        .SEARCH(pins[2]),
        .STROBE(pins[1]),
        .DONE(pins[0])
    );

    // Report the range, each decision and the end
    // RANGE is reported at the first rising CLK edge and at every edge that finds it moved.
    // The logic reads CMP at the rising CLK edge one period after STROBE has fallen, so
    // the trial code and CMP are taken at that edge before the logic updates them. Each
    // line is flushed at once, so that the bench can show the search while ngspice runs.
    always @(posedge clock) begin
        if (range_pin !== range_shown) begin
            $display("trim logic: %0d ns range %b", $time, range_pin);
            $fflush;
        end
        if (read_next) begin
            $display("trim logic: %0d ns trial code %0d CMP %b", $time, trim, comparator);
            $fflush;
        end
        if (done && !done_last) begin
            $display("trim logic: %0d ns done code %0d", $time, trim);
            $fflush;
        end
        range_shown <= range_pin;
        read_next <= strobe;
        done_last <= done;
    end

    initial begin
        $display("trim logic: settle periods %0d", SETTLE_PERIODS);
        $fflush;
    end

endmodule
