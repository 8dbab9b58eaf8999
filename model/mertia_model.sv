// MERTIA channel, real-number model

`timescale 1ns / 1ps

module mertia_model #(
    parameter real R0 = 0.869e6,
    parameter real RLSB = 4.4e3,
    parameter real SEGMENT = 2.2e3,
    parameter real FEEDBACK_TAU = 0.7e-6,
    parameter real GUARD_TIME = 4.9e-6,
    parameter real FILTER_CORNER = 3.1e3,
    parameter real OTA_OFFSET = 0.0,
    parameter real COMPARATOR_OFFSET = 0.0,
    parameter real NOISE_DENSITY = 245e-15,
    parameter real START_TIME = 10e-6,
    parameter real VDDA = 1.2,
    parameter real TIME_STEP = 100e-9,
    parameter integer SEED = 1
) (
    input  logic       CLK,
    input  logic       PD,
    input  logic [5:0] TRIM,
    input  logic       SEARCH,
    input  logic       STROBE,
    input  real        IIN,
    input  real        VREF,
    output real        OUTP,
    output real        OUTN,
    output logic       CMP
);

    localparam real PI = 3.141592653589793;

    // Working values, loaded from the parameters and overridden at time 0
    real r0 = R0;
    real rlsb = RLSB;
    real segment = SEGMENT;
    real feedback_tau = FEEDBACK_TAU;
    real guard_time = GUARD_TIME;
    real filter_corner = FILTER_CORNER;
    real ota_offset = OTA_OFFSET;
    real comparator_offset = COMPARATOR_OFFSET;
    real noise_density = NOISE_DENSITY;
    real start_time = START_TIME;
    real vdda = VDDA;
    real time_step = TIME_STEP;
    integer seed = SEED;

    // State
    real last_time = 0.0;
    real edge_time = 0.0;
    real wake_time = 0.0;
    real chop_sign = -1.0;
    real rf = R0;
    real current = 0.0;
    real noise = 0.0;
    real ota = 0.0;
    real differential = 0.0;
    real common_mode = 0.0;
    logic powered_down = 1'b1;
    logic ready = 1'b0;

    function automatic real seconds();
        return $realtime * 1e-9;
    endfunction

    // Override one working value by name
    // Icarus compares a string with literals in if, not in case.
    task automatic override(input string key, input real value);
        if (key == "r0") r0 = value;
        else if (key == "rlsb") rlsb = value;
        else if (key == "segment") segment = value;
        else if (key == "feedback_tau") feedback_tau = value;
        else if (key == "guard_time") guard_time = value;
        else if (key == "filter_corner") filter_corner = value;
        else if (key == "ota_offset") ota_offset = value;
        else if (key == "comparator_offset") comparator_offset = value;
        else if (key == "noise_density") noise_density = value;
        else if (key == "start_time") start_time = value;
        else if (key == "vdda") vdda = value;
        else if (key == "time_step") time_step = value;
        else if (key == "seed") seed = $rtoi(value);
        else $fatal(1, "mertia_model: unknown parameter '%s'", key);
    endtask

    // Read a file of "name value" lines
    task automatic read_parameter_file(input string path);
        integer file;
        integer fields;
        string line;
        string key;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "mertia_model: cannot open parameter file %s", path);
        while ($fgets(line, file) > 0) begin
            key = "";
            fields = $sscanf(line, "%s %f", key, value);
            if (key == "" || key.substr(0, 0) == "#") continue;
            if (fields != 2) $fatal(1, "mertia_model: unreadable line in %s: %s", path, line);
            override(key, value);
        end
        $fclose(file);
    endtask

    // Read one "+name=value" plusarg
    task automatic read_plusarg(input string key);
        real value;
        string format;
        string text;
        format = {key, "=%s"};
        if ($value$plusargs(format, text)) begin
            if ($sscanf(text, "%f", value) != 1) $fatal(1, "mertia_model: +%s=%s is not a number", key, text);
            override(key, value);
        end
    endtask

    // Trim resistance in the chopped frame
    // SEARCH shorts the half-LSB segment, nominally RLSB/2. An unknown code keeps the last resistance.
    function automatic real feedback_resistance();
        if ($isunknown(TRIM) || $isunknown(SEARCH)) return rf;
        return r0 + TRIM * rlsb + (SEARCH ? 0.0 : segment);
    endfunction

    // Advance the channel to the present time
    // Inputs are taken as constant since the last call, which every input change makes first.
    task automatic advance();
        real now;
        real run_start;
        real from;
        real target;
        real closed;
        real decay;
        now = seconds();
        from = last_time;
        last_time = now;
        run_start = wake_time + start_time;

        if (powered_down || now <= run_start) begin
            ota = 0.0;
            differential = 0.0;
            common_mode = 0.0;
        end else begin
            if (from < run_start) from = run_start;

            // settle the transimpedance stage
            target = chop_sign * (current + noise) * rf + ota_offset;
            ota = target + (ota - target) * $exp(-(now - from) / feedback_tau);

            // charge the filter only while the demodulator conducts
            closed = now - ((from > edge_time + guard_time) ? from : edge_time + guard_time);
            if (closed > 0.0) begin
                decay = $exp(-closed * 2.0 * PI * filter_corner);
                differential = chop_sign * ota + (differential - chop_sign * ota) * decay;
                common_mode = vdda / 2.0 + (common_mode - vdda / 2.0) * decay;
            end
        end

        OUTP = common_mode + differential / 2.0;
        OUTN = common_mode - differential / 2.0;
    endtask

    // Load the parameters
    // A file named by +mertia_parameters=FILE holds "name value" lines, and +name=value
    // plusargs override it. The names are the parameters' own, in lower case.
    initial begin
        string path;
        if ($value$plusargs("mertia_parameters=%s", path)) read_parameter_file(path);
        read_plusarg("r0");
        read_plusarg("rlsb");
        read_plusarg("segment");
        read_plusarg("feedback_tau");
        read_plusarg("guard_time");
        read_plusarg("filter_corner");
        read_plusarg("ota_offset");
        read_plusarg("comparator_offset");
        read_plusarg("noise_density");
        read_plusarg("start_time");
        read_plusarg("vdda");
        read_plusarg("time_step");
        read_plusarg("seed");

        if (feedback_tau <= 0.0 || filter_corner <= 0.0 || time_step <= 0.0 || guard_time < 0.0
            || noise_density < 0.0 || start_time < 0.0 || rlsb < 0.0 || r0 <= 0.0)
            $fatal(1, "mertia_model: a time, resistance or density parameter is out of range");

        // take the inputs as they stand after the overrides
        chop_sign = CLK === 1'b1 ? 1.0 : -1.0;
        powered_down = PD !== 1'b0;
        current = IIN;
        rf = r0;
        rf = feedback_resistance();
        CMP = 1'b0;
        ready = 1'b1;
    end

    // Step the fixed time grid and draw the input noise for the next step
    // A held noise sample of width dt carries a one-sided density of sigma * sqrt(2 dt).
    initial begin
        wait (ready === 1'b1);
        forever begin
            #(time_step * 1e9);
            advance();
            noise = noise_density / $sqrt(2.0 * time_step) * $dist_normal(seed, 0, 1000000) / 1.0e6;
        end
    end

    // Chopping edges
    always @(CLK) begin
        advance();
        edge_time = seconds();
        chop_sign = CLK === 1'b1 ? 1.0 : -1.0;
    end

    // Power-down and wake-up
    always @(PD) begin
        advance();
        if (PD !== 1'b0) begin
            powered_down = 1'b1;
        end else if (powered_down) begin
            powered_down = 1'b0;
            wake_time = seconds();
        end
        advance();
    end

    // Input current and trim code
    always @(IIN or TRIM or SEARCH) begin
        advance();
        current = IIN;
        rf = feedback_resistance();
        if (!powered_down && $isunknown({TRIM, SEARCH}))
            $display("mertia_model: warning: TRIM or SEARCH unknown at %0t", $realtime);
    end

    // Comparator, deciding on the rising strobe and held in its result latch
    // SEARCH low or power-down clears the result latch, as in the comparator cell.
    always @(posedge STROBE) begin
        if (!powered_down && SEARCH === 1'b1) begin
            advance();
            CMP = (OUTP - OUTN) - VREF - comparator_offset > 0.0;
        end
    end

    always @(SEARCH or PD) begin
        if (SEARCH !== 1'b1 || PD !== 1'b0) CMP = 1'b0;
    end

endmodule
