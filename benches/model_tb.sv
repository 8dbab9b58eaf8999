// MERTIA model, held current levels

`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD = 50e-6;
    localparam real FIRST_RISE = 25e-6;
    localparam real SAMPLE_TIME = 100e-9;

    logic CLK = 1'b0;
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
    integer hold_periods;
    integer levels;
    integer record;
    string levels_path;
    string record_path;
    bit running = 1'b1;

    mertia_model model (
        .CLK(CLK), .PD(PD), .TRIM(TRIM), .SEARCH(SEARCH), .STROBE(STROBE),
        .IIN(IIN), .VREF(VREF), .OUTP(OUTP), .OUTN(OUTN), .CMP(CMP)
    );

    // Chopping clock, first rising edge at 25 us
    initial begin
        #(FIRST_RISE * 1e9);
        forever begin
            CLK = 1'b1;
            #(PERIOD / 2 * 1e9);
            CLK = 1'b0;
            #(PERIOD / 2 * 1e9);
        end
    end

    // Record the differential output
    // Sample halfway between the model's time steps, so no sample races an update.
    initial begin
        #(SAMPLE_TIME / 2 * 1e9);
        while (running) begin
            $fdisplay(record, "%.9e %.9e", $realtime * 1e-9, OUTP - OUTN);
            #(SAMPLE_TIME * 1e9);
        end
    end

    // Hold each current level for whole periods from a rising CLK edge
    initial begin
        real level;
        if (!$value$plusargs("trim=%d", code)) $fatal(1, "model_tb: no +trim=CODE");
        if (!$value$plusargs("hold_periods=%d", hold_periods)) $fatal(1, "model_tb: no +hold_periods=N");
        if (!$value$plusargs("levels=%s", levels_path)) $fatal(1, "model_tb: no +levels=FILE");
        if (!$value$plusargs("record=%s", record_path)) $fatal(1, "model_tb: no +record=FILE");
        if (code < 0 || code > 63 || hold_periods < 3) $fatal(1, "model_tb: trim or hold out of range");
        TRIM = code[5:0];

        levels = $fopen(levels_path, "r");
        if (levels == 0) $fatal(1, "model_tb: cannot open %s", levels_path);
        record = $fopen(record_path, "w");
        if (record == 0) $fatal(1, "model_tb: cannot open %s", record_path);
        $fdisplay(record, "time output");

        #(FIRST_RISE * 1e9 - 1);
        while ($fscanf(levels, "%f", level) == 1) begin
            IIN = level;
            $display("model_tb: %.4f uA from %.1f us", level * 1e6, $realtime * 1e-3);
            #(hold_periods * PERIOD * 1e9);
        end
        if (!$feof(levels)) $fatal(1, "model_tb: unreadable line in %s", levels_path);

        // record past the last period's end
        #(2 * SAMPLE_TIME * 1e9);
        running = 1'b0;
        $fclose(levels);
        $fclose(record);
        $display("model_tb: done");
        $finish;
    end

endmodule
