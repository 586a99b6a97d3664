// Sinc2 decimator reset test

`timescale 1ns / 1ps

module dhow_decimator_reset_tb;

    localparam real PERIOD = 976.6;
    localparam int  BEFORE_CYCLES = 3;
    localparam int  RESET_CYCLES = 5;
    localparam int  AFTER_CYCLES = 200;
    localparam int  OUTPUT_BITS = 18;

    logic        clk_l = 1'b1;
    logic        rst_n;
    logic        rst_l = 1'b0;
    logic        bit_l = 1'b0;
    logic [1:0]  sel_l = 2'd1;
    logic [12:0] code;
    logic        valid;
    logic [1:0]  chan;
    logic        strobe;
    logic [OUTPUT_BITS - 1:0] outputs;

    assign outputs = {code, valid, chan, strobe};

    dhow_decimator decimator (.*);

    string  results_path;
    integer results;
    logic   checking = 1'b0;
    logic   [OUTPUT_BITS - 1:0] unknown = '0;
    integer edges = 0;
    logic   [15:0] lfsr = 16'hace1;

    // Mark every output bit that is x or z at a clk_l edge
    always @(clk_l)
        if (checking) begin
            edges = edges + 1;
            for (integer i = 0; i < OUTPUT_BITS; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown[i] = 1'b1;
        end

    initial begin
        if (!$value$plusargs("results=%s", results_path))
            $fatal(1, "give +results=FILE");
        results = $fopen(results_path, "w");
        if (results == 0)
            $fatal(1, "cannot write %0s", results_path);

        // Run with rst_n high, hold it low, then release it
        // rst_n starts high so that the outputs are unknown until it falls.
        // The check starts with rst_n falling, so a reset that waits for a clk_l edge leaves unknown outputs at the
        // falling edge that comes first.
        rst_n = 1'b1;
        for (integer k = 0; k < BEFORE_CYCLES + RESET_CYCLES + AFTER_CYCLES; k++) begin
            #(PERIOD / 4);
            if (k == BEFORE_CYCLES) begin
                rst_n = 1'b0;
                checking = 1'b1;
            end
            if (k == BEFORE_CYCLES + RESET_CYCLES)
                rst_n = 1'b1;
            if (k == BEFORE_CYCLES + RESET_CYCLES + 100)
                sel_l = 2'd2;
            #(PERIOD / 4);
            clk_l = 1'b0;
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            bit_l = lfsr[0];
            #(PERIOD / 2);
            clk_l = 1'b1;
        end

        // Count the unknown bits
        $fdisplay(results, "edges %0d", edges);
        $fdisplay(results, "unknown_outputs %0d", $countones(unknown));
        $fclose(results);
        $finish;
    end

endmodule
