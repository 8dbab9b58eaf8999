// MERTIA trim search around the channel model

`timescale 1ns / 1ps

module logic_tb;

    `include "chop_clock.svh"

    localparam real PI = 3.141592653589793;
    localparam int SETTLE_PERIODS = 8;
    localparam int BITS = 6;
    localparam int START_LATENCY = 3;
    localparam int SEARCH_LIMIT = BITS * (SETTLE_PERIODS + 2) + 4;
    localparam int RANGE_LATENCY = 3;

    // Search currents of the two ranges
    localparam real LOW_CURRENT = 0.40e-6;
    localparam real HIGH_CURRENT = 0.040e-6;

    // High-range channel defaults
    // The filter corner gives a filter time over duty of 50 us at tt, 60 us being the
    // sizing limit at ss_cold, and the feedback time constant settles the loop to 0.25% in
    // about 14 us. The noise density is the high range's noise row.
    localparam real HIGH_FILTER_CORNER = 6.35e3;
    localparam real HIGH_FEEDBACK_TAU = 2.4e-6;
    localparam real HIGH_NOISE_DENSITY = 250e-15;

    logic RST_N;
    logic START = 1'b0;
    logic RANGE = 1'b0;
    logic PD = 1'b1;
    logic CMP;
    logic [5:0] TRIM;
    logic SEARCH;
    logic STROBE;
    logic DONE;
    real IIN = LOW_CURRENT;
    real VREF = 0.400;
    real OUTP;
    real OUTN;

    integer checks = 0;
    integer failures = 0;
    integer strobes = 0;
    integer rises = 0;
    real last_rise = -1.0;
    real last_trial = 0.0;

    // Channel figures of each range, index 1 the high range
    real r0_of [2];
    real rlsb_of [2];
    real segment_of [2];
    real guard_time_of [2];
    real filter_corner_of [2];
    real feedback_tau_of [2];
    real noise_density_of [2];

    // What the logic must present in each range, and where a whole search ran
    logic [5:0] expected_code [2] = '{6'd0, 6'd0};
    logic expected_valid [2] = '{1'b0, 1'b0};
    logic searched [2] = '{1'b0, 1'b0};
    logic started_range = 1'b0;
    integer started_strobes = 0;
    logic range_steady = 1'b0;

    // High-range chopping
    // The model is of the low range. In the high range this bench gives it the tenfold
    // transimpedance at a tenth of the search current, and a chopping clock at CLK/2 that
    // toggles on each rising CLK edge with a guard time of half a CLK period, so that its
    // filter holds while CLK is high and conducts while CLK is low.
    logic half_clock = 1'b0;
    wire model_clock = RANGE ? half_clock : CLK;

    always @(posedge CLK) half_clock <= !half_clock;

    mertia_model model (
        .CLK(model_clock), .PD(PD), .TRIM(TRIM), .SEARCH(SEARCH), .STROBE(STROBE),
        .IIN(IIN), .VREF(VREF), .OUTP(OUTP), .OUTN(OUTN), .CMP(CMP)
    );

    mertia_trim #(.SETTLE_PERIODS(SETTLE_PERIODS)) dut (
        .CLK(CLK), .RST_N(RST_N), .START(START), .RANGE(RANGE), .CMP(CMP),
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

    // Read one real "+name=value" plusarg, or keep the default
    function automatic real real_plusarg(input string key, input real default_value);
        string text;
        real value;
        real_plusarg = default_value;
        if ($value$plusargs({key, "=%s"}, text)) begin
            if ($sscanf(text, "%f", value) != 1) $fatal(1, "logic_tb: +%s=%s is not a number", key, text);
            real_plusarg = value;
        end
    endfunction

    // Take both ranges' figures, the low range's from the model as it was loaded
    task automatic load_ranges();
        r0_of[0] = model.r0;
        rlsb_of[0] = model.rlsb;
        segment_of[0] = model.segment;
        guard_time_of[0] = model.guard_time;
        filter_corner_of[0] = model.filter_corner;
        feedback_tau_of[0] = model.feedback_tau;
        noise_density_of[0] = model.noise_density;

        r0_of[1] = real_plusarg("high_r0", 10.0 * model.r0);
        rlsb_of[1] = real_plusarg("high_rlsb", 10.0 * model.rlsb);
        segment_of[1] = 10.0 * model.segment;
        guard_time_of[1] = PERIOD / 2.0;
        filter_corner_of[1] = real_plusarg("high_filter_corner", HIGH_FILTER_CORNER);
        feedback_tau_of[1] = real_plusarg("high_feedback_tau", HIGH_FEEDBACK_TAU);
        noise_density_of[1] = real_plusarg("high_noise_density", HIGH_NOISE_DENSITY);
    endtask

    // Move RANGE and give the model that range's channel
    task automatic select_range(input logic high);
        RANGE = high;
        model.r0 = r0_of[high];
        model.rlsb = rlsb_of[high];
        model.segment = segment_of[high];
        model.guard_time = guard_time_of[high];
        model.filter_corner = filter_corner_of[high];
        model.feedback_tau = feedback_tau_of[high];
        model.noise_density = noise_density_of[high];
        IIN = high ? HIGH_CURRENT : LOW_CURRENT;
    endtask

    always @(posedge CLK) begin
        rises += 1;
        last_rise = seconds();
    end

    // Watch the strobe
    // The comparator decides at the strobe's rising edge, which must come at a rising CLK
    // edge, where the demodulator is open in both ranges, after the trial has settled for
    // SETTLE_PERIODS.
    always @(posedge STROBE) begin
        strobes += 1;
        check("strobe_edge", CLK === 1'b1 && seconds() - last_rise < 1e-6,
              $sformatf("at %.3f us, last CLK rise at %.3f us", seconds() * 1e6, last_rise * 1e6));
        check("strobe_search", SEARCH === 1'b1, "SEARCH high at the strobe");
        check("strobe_settled", seconds() - last_trial > SETTLE_PERIODS * PERIOD - 1e-9,
              $sformatf("%.1f us after the trial", (seconds() - last_trial) * 1e6));
        if (range_steady && RANGE === started_range && strobes - started_strobes == BITS)
            searched[started_range] = 1'b1;
    end

    always @(TRIM or SEARCH) begin
        last_trial = seconds();
        if (STROBE === 1'b1) check("trial_during_strobe", 1'b0, "TRIM or SEARCH moved while STROBE was high");
    end

    always @(RANGE) range_steady = 1'b0;

    // Watch DONE
    // DONE high must present a range in which a whole search ran at one RANGE level.
    always @(DONE or RANGE or TRIM) begin
        #1;
        if (DONE === 1'b1)
            check("done_searched", searched[RANGE] === 1'b1,
                  $sformatf("DONE high with code %0d in range %b at %.3f us", TRIM, RANGE, seconds() * 1e6));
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
        real chop_period;
        real duty;
        real ripple;
        real noise;
        real settling;
        chop_period = RANGE ? 2.0 * PERIOD : PERIOD;
        duty = 1.0 - 2.0 * model.guard_time / chop_period;
        ripple = (model.ota_offset < 0.0 ? -model.ota_offset : model.ota_offset)
                 * (chop_period / 2.0 - model.guard_time) * 2.0 * PI * model.filter_corner;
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
        check(name, accepted, $sformatf("range %b, code %0d, ideal %0d, band %.3f mV, R0 %.1f kOhm, RLSB %.3f kOhm",
              RANGE, TRIM, ideal, band * 1e3, model.r0 * 1e-3, model.rlsb * 1e-3));
    endtask

    // Check what the logic presents in the selected range, once the outputs have followed RANGE
    task automatic check_presented(input string name);
        repeat (RANGE_LATENCY) @(posedge CLK);
        #1;
        check(name, TRIM === expected_code[RANGE] && DONE === expected_valid[RANGE] && SEARCH === 1'b0
              && STROBE === 1'b0,
              $sformatf("range %b, TRIM %0d DONE %b SEARCH %b, expected code %0d DONE %b", RANGE, TRIM, DONE,
                        SEARCH, expected_code[RANGE], expected_valid[RANGE]));
    endtask

    // Pulse START for one period, from a falling CLK edge
    task automatic pulse_start();
        @(negedge CLK);
        started_range = RANGE;
        started_strobes = strobes;
        range_steady = 1'b1;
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
        expected_code[RANGE] = TRIM;
        expected_valid[RANGE] = 1'b1;

        // hold the code
        held = TRIM;
        first_strobe = strobes;
        repeat (12) @(posedge CLK);
        #1;
        check({name, "_hold"}, TRIM === held && DONE === 1'b1 && SEARCH === 1'b0 && strobes == first_strobe,
              $sformatf("code %0d held as %0d", held, TRIM));
    endtask

    // Select the other range and back, checking what each presents
    task automatic visit_other_range(input string name);
        logic home;
        home = RANGE;
        select_range(!home);
        check_presented({name, "_other"});
        select_range(home);
        check_presented({name, "_back"});
    endtask

    // Move RANGE during a search, a lead time before the strobe of one trial
    // The search is started with the transimpedance moved by a few codes, so that a code
    // taken from it would differ from the one kept.
    task automatic abort_search(input string name, input integer trial, input real lead, input integer shift);
        logic home;
        real first_edge;
        real move_time;
        integer first_strobe;
        home = RANGE;
        r0_of[home] = r0_of[home] - shift * rlsb_of[home];
        model.r0 = r0_of[home];
        first_strobe = strobes;
        pulse_start();
        @(posedge SEARCH);
        expected_valid[home] = 1'b0;
        first_edge = seconds();
        move_time = first_edge + (trial * (SETTLE_PERIODS + 2) + SETTLE_PERIODS) * PERIOD - lead;
        #((move_time - seconds()) * 1e9);
        check({name, "_moved_in_search"}, SEARCH === 1'b1 && strobes - first_strobe == trial,
              $sformatf("SEARCH %b, %0d strobes before RANGE moved at %.3f us", SEARCH, strobes - first_strobe,
                        seconds() * 1e6));
        select_range(!home);

        // the search stops at once and takes no further decision
        first_strobe = strobes;
        repeat (RANGE_LATENCY) @(posedge CLK);
        #1;
        check({name, "_stopped"}, SEARCH === 1'b0 && STROBE === 1'b0,
              $sformatf("SEARCH %b, STROBE %b %0d CLK edges after RANGE moved", SEARCH, STROBE, RANGE_LATENCY));
        repeat (2 * (SETTLE_PERIODS + 2)) @(posedge CLK);
        #1;
        check({name, "_no_strobe"}, strobes - first_strobe <= 1 && SEARCH === 1'b0,
              $sformatf("%0d strobes after RANGE moved", strobes - first_strobe));
        check_presented({name, "_new_range"});

        // the searched range keeps its old code, and START has cleared its valid flag
        select_range(home);
        check_presented({name, "_old_range"});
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
        expected_code = '{6'd0, 6'd0};
        expected_valid = '{1'b0, 1'b0};
        searched = '{1'b0, 1'b0};
        first_strobe = strobes;
        repeat (2 * (SETTLE_PERIODS + 2)) @(posedge CLK);
        #1;
        check("reset_stays_idle", SEARCH === 1'b0 && DONE === 1'b0 && strobes == first_strobe,
              $sformatf("SEARCH %b, DONE %b, %0d strobes after the reset", SEARCH, DONE, strobes - first_strobe));
    endtask

    initial begin
        integer shift;
        integer trial;
        real lead;

        // release reset and power-down, then wait for the wake-up
        RST_N = 1'b0;
        #(5e-6 * 1e9);
        load_ranges();
        if ($test$plusargs("high_first")) select_range(1'b1);
        RST_N = 1'b1;
        #(5e-6 * 1e9);
        PD = 1'b0;
        repeat (20) @(posedge CLK);

        // abort a search in a range that was never searched
        if ($test$plusargs("abort_first")) abort_search("abort_first", 1, 0.5 * PERIOD, 0);

        if ($test$plusargs("reset_during_search")) reset_during_search();

        search("search");

        // search again after DONE with the transimpedance moved by a few codes
        if ($value$plusargs("second_start=%d", shift)) begin
            r0_of[RANGE] = r0_of[RANGE] - shift * rlsb_of[RANGE];
            model.r0 = r0_of[RANGE];
            search("second");
        end

        // a range never searched presents DONE low
        if ($test$plusargs("other_range")) visit_other_range("unsearched");

        // search the other range as well, then visit each
        if ($test$plusargs("other_search")) begin
            select_range(!RANGE);
            search("other");
            visit_other_range("both");
        end

        // move RANGE in the middle of a search
        if ($value$plusargs("abort_trial=%d", trial)) begin
            lead = real_plusarg("abort_lead", 0.5 * PERIOD);
            abort_search("abort", trial, lead, 5);
        end

        $display("summary: checks = %0d failed = %0d", checks, failures);
        $finish;
    end

endmodule
