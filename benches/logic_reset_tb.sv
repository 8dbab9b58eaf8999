// MERTIA trim logic reset test

`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real PERIOD = 50e-6;

    logic CLK = 1'b0;
    logic RST_N;
    logic START = 1'b0;
    logic RANGE = 1'b0;
    logic CMP;
    logic [5:0] TRIM;
    logic SEARCH;
    logic STROBE;
    logic DONE;

    logic [8:0] ever_unknown = '0;
    integer samples = 0;
    integer unknown_at_power_up;

    mertia_trim dut (
        .CLK(CLK), .RST_N(RST_N), .START(START), .RANGE(RANGE), .CMP(CMP),
        .TRIM(TRIM), .SEARCH(SEARCH), .STROBE(STROBE), .DONE(DONE)
    );

    // Sample every output bit once
    task automatic sample(input string moment);
        logic [8:0] outputs;
        logic [8:0] unknown;
        outputs = {TRIM, SEARCH, STROBE, DONE};
        foreach (outputs[index]) unknown[index] = $isunknown(outputs[index]);
        ever_unknown |= unknown;
        samples += 1;
        $display("%s: TRIM %b SEARCH %b STROBE %b DONE %b", moment, TRIM, SEARCH, STROBE, DONE);
    endtask

    // Toggle CLK a number of periods
    task automatic run_periods(input integer periods, input string moment);
        repeat (periods) begin
            #(PERIOD / 2 * 1e9) CLK = 1'b1;
            #1 sample(moment);
            #(PERIOD / 2 * 1e9 - 1) CLK = 1'b0;
        end
    endtask

    // CMP stays unknown throughout, since the comparator has not decided yet after power-up.
    initial begin
        #(1e-6 * 1e9);
        sample("before reset");
        unknown_at_power_up = $countones(ever_unknown);
        ever_unknown = '0;
        samples = 0;

        // assert reset without a clock
        RST_N = 1'b0;
        #(1e-6 * 1e9);
        sample("reset, no clock");

        // clock in reset
        run_periods(3, "reset, clocked");

        // release reset at a falling edge and stay idle
        RST_N = 1'b1;
        run_periods(5, "idle after reset");

        // select the high range, whose code and valid flag were cleared as well
        RANGE = 1'b1;
        run_periods(3, "idle after reset, high range");

        $display("summary: samples = %0d unknown = %0d power_up = %0d", samples, $countones(ever_unknown),
                 unknown_at_power_up);
        $finish;
    end

endmodule
