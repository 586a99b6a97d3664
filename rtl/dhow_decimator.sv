// Sinc2 decimator

module dhow_decimator (
    input  logic        clk_l,
    input  logic        rst_n,
    input  logic        rst_l,
    input  logic        bit_l,
    input  logic [1:0]  sel_l,
    output logic [12:0] code,
    output logic        valid,
    output logic [1:0]  chan,
    output logic        strobe
);

    localparam int SETTLE_CODES = 2;

    logic [1:0]  reset_sync;
    logic        reset_n;
    logic        integrator_reset;
    logic [1:0]  sel_last;
    logic [5:0]  phase;
    logic [12:0] code_sum;
    logic [10:0] next_sum;
    logic [1:0]  settled;

    // Synchronise the reset release
    always_ff @(posedge clk_l or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Capture rst on the falling edge
    // rst_l is high only across the falling edge of a channel change's cycle, so a rising edge never sees it.
    always_ff @(negedge clk_l or negedge reset_n)
        if (!reset_n)
            integrator_reset <= 1'b0;
        else
            integrator_reset <= rst_l;

    // Weight the bit for this code and the next
    // A bit at phase j of a frame weighs 64 - j in the code that ends the frame and j in the one after.
    // These two sums hold 24 register bits, where two integrators and two combs would hold 52.
    logic        last;
    logic [6:0]  fall_weight;
    logic [12:0] code_total;
    logic [10:0] next_total;

    assign last        = phase == 6'd63;
    assign fall_weight = 7'd64 - {1'b0, phase};
    assign code_total  = code_sum + (bit_l ? {6'd0, fall_weight} : 13'd0);
    assign next_total  = next_sum + (bit_l ? {5'd0, phase} : 11'd0);

    // Count the codes completed since a disturbance
    logic       disturbed;
    logic [1:0] clean;
    logic       full;

    assign disturbed = integrator_reset || sel_l != sel_last;
    assign clean     = disturbed ? 2'd0 : settled;

    // Mark a code of 4096, the only one with bit 12 set
    assign full = code_total[12];

    // Step the integrators and present each code
    always_ff @(posedge clk_l or negedge reset_n)
        if (!reset_n) begin
            sel_last <= 2'd0;
            phase    <= 6'd0;
            code_sum <= 13'd0;
            next_sum <= 11'd0;
            settled  <= 2'd0;
            code     <= 13'd0;
            valid    <= 1'b0;
            chan     <= 2'd0;
            strobe   <= 1'b0;
        end else begin
            sel_last <= sel_l;
            phase    <= phase + 6'd1;
            strobe   <= last;
            if (last) begin
                code     <= code_total;
                valid    <= clean == SETTLE_CODES && !full;
                chan     <= sel_l;
                code_sum <= {2'd0, next_total};
                next_sum <= 11'd0;
                if (full)
                    settled <= 2'd0;
                else if (clean != SETTLE_CODES)
                    settled <= clean + 2'd1;
                else
                    settled <= clean;
            end else begin
                code_sum <= code_total;
                next_sum <= next_total;
                settled  <= clean;
            end
        end

endmodule
