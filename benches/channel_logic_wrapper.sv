// MERTIA trim logic in d_cosim

`timescale 1ns / 1ps

// One input vector and one output vector, so that the bridge nodes keep the order given
// here, most significant bit first.
module mertia_trim_cosim #(
    parameter int SETTLE_PERIODS = 8
) (
    input  logic [3:0] host,
    output logic [8:0] pins
);

    wire clock = host[3];
    wire comparator = host[0];
    wire [5:0] trim = pins[8:3];
    wire strobe = pins[1];
    wire done = pins[0];

    logic read_next = 1'b0;
    logic done_last = 1'b0;

    mertia_trim #(
        .SETTLE_PERIODS(SETTLE_PERIODS)
    ) logic_block (
        .CLK(clock),
        .RST_N(host[2]),
        .START(host[1]),
        .CMP(comparator),
        .TRIM(pins[8:3]),
        .SEARCH(pins[2]),
        .STROBE(pins[1]),
        .DONE(pins[0])
    );

    // Report each decision and the end
    // The logic reads CMP at the rising CLK edge one period after STROBE has fallen, so
    // the trial code and CMP are taken at that edge before the logic updates them. Each
    // line is flushed at once, so that the bench can show the search while ngspice runs.
    always @(posedge clock) begin
        if (read_next) begin
            $display("trim logic: %0d ns trial code %0d CMP %b", $time, trim, comparator);
            $fflush;
        end
        if (done && !done_last) begin
            $display("trim logic: %0d ns done code %0d", $time, trim);
            $fflush;
        end
        read_next <= strobe;
        done_last <= done;
    end

    initial begin
        $display("trim logic: settle periods %0d", SETTLE_PERIODS);
        $fflush;
    end

endmodule
