// MERTIA model, held current levels

`timescale 1ns / 1ps

module model_tb;

    `include "chop_clock.svh"

    localparam real MODEL_STEP = 100e-9;

    logic PD = 1'b0;
    logic [5:0] TRIM;
    logic SEARCH = 1'b0;
    logic STROBE = 1'b0;
    logic CMP;
    real IIN = 0.0;
    real VREF = 0.400;
    real OUTP;
    real OUTN;

    integer code;
    integer search;
    integer hold_periods;
    integer levels;
    integer record;
    real sample_time = 100e-9;
    string levels_path;
    string record_path;
    bit running = 1'b1;

    mertia_model model (
        .CLK(CLK), .PD(PD), .TRIM(TRIM), .SEARCH(SEARCH), .STROBE(STROBE),
        .IIN(IIN), .VREF(VREF), .OUTP(OUTP), .OUTN(OUTN), .CMP(CMP)
    );

    // Read the controls
    // The sample time must be a whole number of model steps, so every sample stays halfway
    // between two updates and none races one.
    initial begin
        string text;
        integer steps;
        if (!$value$plusargs("trim=%d", code)) $fatal(1, "model_tb: no +trim=CODE");
        if (!$value$plusargs("search=%d", search)) search = 0;
        if (!$value$plusargs("hold_periods=%d", hold_periods)) $fatal(1, "model_tb: no +hold_periods=N");
        if (!$value$plusargs("levels=%s", levels_path)) $fatal(1, "model_tb: no +levels=FILE");
        if (!$value$plusargs("record=%s", record_path)) $fatal(1, "model_tb: no +record=FILE");
        if ($value$plusargs("sample_time=%s", text) && $sscanf(text, "%f", sample_time) != 1)
            $fatal(1, "model_tb: +sample_time=%s is not a number", text);
        if (code < 0 || code > 63 || hold_periods < 3 || (search != 0 && search != 1))
            $fatal(1, "model_tb: trim, search or hold out of range");
        steps = $rtoi(sample_time / MODEL_STEP + 0.5);
        if (steps < 1 || steps * MODEL_STEP - sample_time > 1e-12 || sample_time - steps * MODEL_STEP > 1e-12)
            $fatal(1, "model_tb: sample time %g s is not a whole number of 100 ns steps", sample_time);
        TRIM = code[5:0];
        SEARCH = search[0];
    end

    // Record the differential output
    initial begin
        #1;
        record = $fopen(record_path, "w");
        if (record == 0) $fatal(1, "model_tb: cannot open %s", record_path);
        $fdisplay(record, "time output");
        #(MODEL_STEP / 2 * 1e9 - 1);
        while (running) begin
            $fdisplay(record, "%.9e %.9e", $realtime * 1e-9, OUTP - OUTN);
            #(sample_time * 1e9);
        end
    end

    // Hold each current level for whole periods from a rising CLK edge
    initial begin
        real level;
        #1;
        levels = $fopen(levels_path, "r");
        if (levels == 0) $fatal(1, "model_tb: cannot open %s", levels_path);

        #(FIRST_RISE * 1e9 - 2);
        while ($fscanf(levels, "%f", level) == 1) begin
            IIN = level;
            $display("model_tb: %.4f uA for %0d periods from %.1f us", level * 1e6, hold_periods,
                     $realtime * 1e-3);
            #(hold_periods * PERIOD * 1e9);
        end
        if (!$feof(levels)) $fatal(1, "model_tb: unreadable line in %s", levels_path);

        // record past the last period's end
        #(2 * sample_time * 1e9);
        running = 1'b0;
        $fclose(levels);
        $fclose(record);
        $display("model_tb: done");
        $finish;
    end

endmodule
