// Chopping clock of the benches

localparam real PERIOD = 50e-6;
localparam real FIRST_RISE = 25e-6;

logic CLK = 1'b0;

// Run the clock, first rising edge at 25 us
initial begin
    #(FIRST_RISE * 1e9);
    forever begin
        CLK = 1'b1;
        #(PERIOD / 2 * 1e9);
        CLK = 1'b0;
        #(PERIOD / 2 * 1e9);
    end
end
