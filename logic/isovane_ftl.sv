`timescale 1ns / 1ps

module isovane_ftl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [9:0] preset,
    input  logic       enable,
    input  logic       early,
    output logic [9:0] fine,
    output logic [6:0] step,
    output logic       gear_change
);

    // accumulator and step in 1/16 LSB; the gears run from 4 LSB (about 0.12% of
    // f) down to 1/4 LSB
    localparam logic [13:0] ACC_RESET = 14'd8192;
    localparam logic [13:0] ACC_MAX = 14'h3fff;
    localparam logic [6:0] STEP_FIRST = 7'd64;
    localparam logic [6:0] STEP_LAST = 7'd4;

    logic [13:0] acc;
    logic [13:0] reversal_point;
    logic        reversal_held;
    logic        last_early;
    logic        decided;

    logic        reversal;
    logic        halve;
    logic [6:0]  step_next;
    logic [14:0] raised;
    logic [13:0] stepped;
    logic [14:0] reversal_sum;

    assign fine = acc[13:4];

    // gear
    assign reversal = decided && (early != last_early);
    assign halve = reversal && (step != STEP_LAST);
    assign step_next = halve ? step >> 1 : step;

    // step with the new gear, saturating at either end
    assign raised = {1'b0, acc} + {8'd0, step_next};
    assign stepped = early ? (acc > {7'd0, step_next} ? acc - {7'd0, step_next} : '0)
                           : (raised[14] ? ACC_MAX : raised[13:0]);

    assign reversal_sum = {1'b0, acc} + {1'b0, reversal_point};

    // The first halving has one reversal point only; the half step then lands
    // on the midpoint of the two codes either side of that reversal.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            acc <= ACC_RESET;
            step <= STEP_FIRST;
            reversal_point <= '0;
            reversal_held <= 1'b0;
            last_early <= 1'b0;
            decided <= 1'b0;
            gear_change <= 1'b0;
        end else if (load || !enable) begin
            if (load)
                acc <= {preset, 4'd0};
            step <= STEP_FIRST;
            reversal_held <= 1'b0;
            decided <= 1'b0;
            gear_change <= 1'b0;
        end else begin
            if (halve && reversal_held)
                acc <= reversal_sum[14:1];
            else
                acc <= stepped;
            if (reversal) begin
                reversal_point <= acc;
                reversal_held <= 1'b1;
            end
            step <= step_next;
            last_early <= early;
            decided <= 1'b1;
            gear_change <= halve;
        end
    end

endmodule
