// Sinc2 decimator bench

`timescale 1ns / 1ps

module dhow_decimator_tb;

    localparam real PERIOD = 976.6;

    logic        clk_l = 1'b1;
    logic        rst_n;
    logic        rst_l = 1'b0;
    logic        bit_l = 1'b0;
    logic [1:0]  sel_l = 2'd0;
    logic [12:0] code;
    logic        valid;
    logic [1:0]  chan;
    logic        strobe;

    dhow_decimator decimator (.*);

    string  vectors_path;
    string  results_path;
    integer vectors;
    integer results;
    integer cycles;
    integer bit_value;
    integer sel_value;
    integer rst_value;
    integer rst_n_value;
    logic [4:0] stimulus[];
    logic [4:0] now;

    // Record the outputs of the last rising edge
    task automatic record(input integer cycle);
        if (strobe !== 1'b0)
            $fdisplay(results, "strobe %0d %b %b %b", cycle, code, valid, chan);
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", vectors_path) || !$value$plusargs("results=%s", results_path))
            $fatal(1, "give +vectors=FILE and +results=FILE");
        vectors = $fopen(vectors_path, "r");
        if (vectors == 0)
            $fatal(1, "cannot read %0s", vectors_path);
        if ($fscanf(vectors, "cycles %d\n", cycles) != 1 || cycles < 1)
            $fatal(1, "%0s does not begin with a cycle count", vectors_path);
        results = $fopen(results_path, "w");
        if (results == 0)
            $fatal(1, "cannot write %0s", results_path);

        // Read the vectors
        stimulus = new[cycles + 1];
        for (integer k = 0; k < cycles; k++) begin
            if ($fscanf(vectors, "%d %d %d %d\n", bit_value, sel_value, rst_value, rst_n_value) != 4
                    || bit_value > 1 || sel_value > 3 || rst_value > 1 || rst_n_value > 1)
                $fatal(1, "%0s: cycle %0d is not a bit, a channel and two flags", vectors_path, k);
            stimulus[k] = {bit_value[0], sel_value[1:0], rst_value[0], rst_n_value[0]};
        end
        if (!$feof(vectors) && $fgetc(vectors) != -1)
            $fatal(1, "%0s holds more than %0d cycles", vectors_path, cycles);
        stimulus[cycles] = stimulus[cycles - 1] & 5'b00001;

        // Drive each cycle from the rising edge before it
        // sel, rst and rst_n change a quarter period after clk_l rises, the bit on the falling edge, and
        // the rising edge at the end of the cycle samples bit and sel. rst_l falls a quarter period
        // after the falling edge unless the next cycle holds it high.
        for (integer k = 0; k < cycles; k++) begin
            now = stimulus[k];
            #(PERIOD / 4);
            {sel_l, rst_l, rst_n} = now[3:0];
            #(PERIOD / 4);
            record(k - 1);
            clk_l = 1'b0;
            bit_l = now[4];
            #(PERIOD / 4);
            now = stimulus[k + 1];
            rst_l = rst_l && now[1];
            #(PERIOD / 4);
            clk_l = 1'b1;
        end

        // Record the last edge's outputs
        #(PERIOD / 2);
        record(cycles - 1);
        clk_l = 1'b0;
        $fdisplay(results, "end %0d", cycles);
        $fclose(results);
        $fclose(vectors);
        $finish;
    end

endmodule
