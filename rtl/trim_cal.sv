// Offset trim calibration
`timescale 1ns/1ps

module trim_cal (
    input  logic       clk,
    input  logic       pgood,
    input  logic       cmp,
    output logic [4:0] trim,
    output logic       cal,
    output logic       done
);

    logic [1:0] reset_sync;
    logic       run;
    logic       released;
    logic       cmp_fall;
    logic       cmp_rise;
    logic       settle;
    logic       finished;
    logic [4:0] code;
    logic [4:0] trial_bit;

    // Release reset two rising edges after power-good
    always_ff @(posedge clk or negedge pgood) begin
        if (!pgood) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign run = reset_sync[1];

    // Sample the comparator on the falling edge, then again on the rising edge
    always_ff @(negedge clk or negedge run) begin
        if (!run) cmp_fall <= 1'b0;
        else      cmp_fall <= cmp;
    end

    always_ff @(posedge clk or negedge run) begin
        if (!run) cmp_rise <= 1'b0;
        else      cmp_rise <= cmp_fall;
    end

    // Decide one bit every second rising edge, MSB first
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            code      <= 5'b10000;
            trial_bit <= 5'b10000;
            settle    <= 1'b0;
            finished  <= 1'b0;
        end else if (!finished) begin
            settle <= ~settle;
            if (settle) begin
                // A high comparator means the threshold is above the reference
                code      <= (cmp_rise ? code & ~trial_bit : code) | (trial_bit >> 1);
                trial_bit <= trial_bit >> 1;
                finished  <= trial_bit[0];
            end
        end
    end

    // Gate the outputs with pgood so that they hold their reset values from time zero
    assign released = pgood & run;
    assign trim     = released ? code : 5'b10000;
    assign cal      = released & ~finished;
    assign done     = released & finished;

endmodule
