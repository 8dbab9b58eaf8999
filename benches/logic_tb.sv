// MERTIA trim search around the channel model

`timescale 1ns / 1ps

module logic_tb;

    `include "chop_clock.svh"

    localparam real PI = 3.141592653589793;
    localparam int SETTLE_PERIODS = 8;
    localparam int BITS = 6;
    localparam int START_LATENCY = 3;
    localparam int SEARCH_LIMIT = BITS * (SETTLE_PERIODS + 2) + 4;

    logic RST_N;
    logic START = 1'b0;
    logic PD = 1'b1;
    logic CMP;
    logic [5:0] TRIM;
    logic SEARCH;
    logic STROBE;
    logic DONE;
    real IIN = 0.40e-6;
    real VREF = 0.400;
    real OUTP;
    real OUTN;

    integer checks = 0;
    integer failures = 0;
    integer strobes = 0;
    integer rises = 0;
    real last_rise = -1.0;
    real last_trial = 0.0;

    mertia_model model (
        .CLK(CLK), .PD(PD), .TRIM(TRIM), .SEARCH(SEARCH), .STROBE(STROBE),
        .IIN(IIN), .VREF(VREF), .OUTP(OUTP), .OUTN(OUTN), .CMP(CMP)
    );

    mertia_trim #(.SETTLE_PERIODS(SETTLE_PERIODS)) dut (
        .CLK(CLK), .RST_N(RST_N), .START(START), .CMP(CMP),
        .TRIM(TRIM), .SEARCH(SEARCH), .STROBE(STROBE), .DONE(DONE)
    );

    function automatic real seconds();
        return $realtime * 1e-9;
    endfunction

    // Record one check
    task automatic check(input string name, input bit passed, input string detail);
        checks += 1;
        if (passed) begin
            $display("check %s: pass %s", name, detail);
        end else begin
            failures += 1;
            $display("check %s: FAIL %s", name, detail);
        end
    endtask

    always @(posedge CLK) begin
        rises += 1;
        last_rise = seconds();
    end

    // Watch the strobe
    // The comparator decides at the strobe's rising edge, which must come at a rising CLK
    // edge, inside the guard time, after the trial has settled for SETTLE_PERIODS.
    always @(posedge STROBE) begin
        strobes += 1;
        check("strobe_edge", CLK === 1'b1 && seconds() - last_rise < 1e-6,
              $sformatf("at %.3f us, last CLK rise at %.3f us", seconds() * 1e6, last_rise * 1e6));
        check("strobe_search", SEARCH === 1'b1, "SEARCH high at the strobe");
        check("strobe_settled", seconds() - last_trial > SETTLE_PERIODS * PERIOD - 1e-9,
              $sformatf("%.1f us after the trial", (seconds() - last_trial) * 1e6));
    end

    always @(TRIM or SEARCH) begin
        last_trial = seconds();
        if (STROBE === 1'b1) check("trial_during_strobe", 1'b0, "TRIM or SEARCH moved while STROBE was high");
    end

    // Search-mode output at a code, from the model's equations
    function automatic real search_output(input integer code);
        return IIN * (model.r0 + code * model.rlsb);
    endfunction

    // Largest code whose search-mode output lies below the reference
    function automatic integer ideal_code();
        integer code;
        ideal_code = 0;
        for (code = 0; code < 64; code++)
            if (search_output(code) < VREF) ideal_code = code;
    endfunction

    // Band around the reference in which a decision may go either way
    // It takes the demodulated OTA offset's ripple, 6 sigma of the filtered noise and what is
    // left of the largest trial step after the settling wait.
    function automatic real decision_band();
        real duty;
        real ripple;
        real noise;
        real settling;
        duty = 1.0 - 2.0 * model.guard_time / PERIOD;
        ripple = (model.ota_offset < 0.0 ? -model.ota_offset : model.ota_offset)
                 * (PERIOD / 2.0 - model.guard_time) * 2.0 * PI * model.filter_corner;
        noise = 6.0 * model.noise_density * (model.r0 + 64 * model.rlsb)
                * $sqrt(PI * model.filter_corner / (2.0 * duty));
        settling = $exp(-SETTLE_PERIODS * PERIOD * duty * 2.0 * PI * model.filter_corner)
                   * IIN * 65 * model.rlsb;
        return ripple + noise + settling;
    endfunction

    // Check a searched code against the model
    task automatic check_code(input string name);
        integer ideal;
        real band;
        real upper;
        real lower;
        bit accepted;
        ideal = ideal_code();
        band = decision_band();
        upper = VREF + (model.comparator_offset > 0.0 ? model.comparator_offset : 0.0) + band;
        lower = VREF + (model.comparator_offset < 0.0 ? model.comparator_offset : 0.0) - band;
        accepted = !$isunknown(TRIM) && (TRIM == ideal
            || (TRIM == ideal + 1 && search_output(ideal + 1) < upper)
            || (TRIM == ideal - 1 && ideal > 0 && search_output(ideal) > lower));
        check(name, accepted, $sformatf("code %0d, ideal %0d, band %.3f mV, R0 %.1f kOhm, RLSB %.3f kOhm",
              TRIM, ideal, band * 1e3, model.r0 * 1e-3, model.rlsb * 1e-3));
    endtask

    // Pulse START for one period, from a falling CLK edge
    task automatic pulse_start();
        @(negedge CLK);
        START = 1'b1;
        @(negedge CLK);
        START = 1'b0;
    endtask

    // Run one search and check its code and its end
    task automatic search(input string name);
        integer first_strobe;
        integer waited;
        logic [5:0] held;
        first_strobe = strobes;
        pulse_start();
        repeat (START_LATENCY) @(posedge CLK);
        #1;
        check({name, "_running"}, SEARCH === 1'b1 && DONE === 1'b0, "SEARCH high and DONE low after START");

        waited = 0;
        while (DONE !== 1'b1 && waited < SEARCH_LIMIT) begin
            @(posedge CLK);
            waited += 1;
        end
        #1;
        check({name, "_done"}, DONE === 1'b1 && SEARCH === 1'b0 && STROBE === 1'b0,
              $sformatf("DONE %b, SEARCH %b, STROBE %b after %0d periods", DONE, SEARCH, STROBE, waited));
        check({name, "_strobes"}, strobes - first_strobe == BITS,
              $sformatf("%0d strobes", strobes - first_strobe));
        check_code({name, "_code"});

        // hold the code
        held = TRIM;
        first_strobe = strobes;
        repeat (12) @(posedge CLK);
        #1;
        check({name, "_hold"}, TRIM === held && DONE === 1'b1 && SEARCH === 1'b0 && strobes == first_strobe,
              $sformatf("code %0d held as %0d", held, TRIM));
    endtask

    // Reset in the middle of a search
    task automatic reset_during_search();
        integer first_strobe;
        pulse_start();
        repeat (3 * (SETTLE_PERIODS + 2)) @(posedge CLK);
        #(10e-6 * 1e9);
        check("reset_busy", SEARCH === 1'b1, "SEARCH high before the reset");
        RST_N = 1'b0;
        #(1e-6 * 1e9);
        check("reset_idle", TRIM === 6'd0 && SEARCH === 1'b0 && STROBE === 1'b0 && DONE === 1'b0,
              $sformatf("TRIM %b, SEARCH %b, STROBE %b, DONE %b in reset", TRIM, SEARCH, STROBE, DONE));
        RST_N = 1'b1;
        first_strobe = strobes;
        repeat (2 * (SETTLE_PERIODS + 2)) @(posedge CLK);
        #1;
        check("reset_stays_idle", SEARCH === 1'b0 && DONE === 1'b0 && strobes == first_strobe,
              $sformatf("SEARCH %b, DONE %b, %0d strobes after the reset", SEARCH, DONE, strobes - first_strobe));
    endtask

    initial begin
        integer shift;

        // release reset and power-down, then wait for the wake-up
        RST_N = 1'b0;
        #(5e-6 * 1e9);
        RST_N = 1'b1;
        #(5e-6 * 1e9);
        PD = 1'b0;
        repeat (20) @(posedge CLK);

        if ($test$plusargs("reset_during_search")) reset_during_search();

        search("search");

        // search again after DONE with the transimpedance moved by a few codes
        if ($value$plusargs("second_start=%d", shift)) begin
            model.r0 = model.r0 - shift * model.rlsb;
            search("second");
        end

        $display("summary: checks = %0d failed = %0d", checks, failures);
        $finish;
    end

endmodule
