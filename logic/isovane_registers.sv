`timescale 1ns / 1ps

module isovane_registers (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       wr,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    output logic [1:0] ratio,
    output logic       trim_search,
    output logic       single_injection,
    output logic       calibrate,
    output logic       band_override,
    output logic       fine_override,
    output logic       trim_override,
    output logic [4:0] band_code,
    output logic [9:0] fine_code,
    output logic [4:0] trim_code,
    output logic [7:0] wake_cycles,
    input  logic [3:0] step,
    input  logic       lock,
    input  logic       cal_fail,
    input  logic       sleep,
    input  logic       inj_en,
    input  logic       calibrated,
    input  logic       trim_at_end,
    input  logic [4:0] band,
    input  logic [9:0] fine,
    input  logic [4:0] det_trim,
    input  logic [7:0] recalibrations
);

    localparam logic [3:0] CONTROL = 4'd0;
    localparam logic [3:0] OVERRIDE = 4'd1;
    localparam logic [3:0] BAND_SET = 4'd2;
    localparam logic [3:0] FINE_SET_LOW = 4'd3;
    localparam logic [3:0] FINE_SET_HIGH = 4'd4;
    localparam logic [3:0] TRIM_SET = 4'd5;
    localparam logic [3:0] WAKE = 4'd6;
    localparam logic [3:0] STATUS = 4'd8;
    localparam logic [3:0] STEP = 4'd9;
    localparam logic [3:0] BAND = 4'd10;
    localparam logic [3:0] FINE_LOW = 4'd11;
    localparam logic [3:0] FINE_HIGH = 4'd12;
    localparam logic [3:0] TRIM = 4'd13;
    localparam logic [3:0] RECALIBRATIONS = 4'd14;

    logic [7:0] read_value;
    logic [7:0] fine_code_low;
    logic [1:0] fine_code_high;
    logic [7:0] fine_low;
    logic [1:0] fine_high;

    assign fine_code_low = fine_code[7:0];
    assign fine_code_high = fine_code[9:8];
    assign fine_low = fine[7:0];
    assign fine_high = fine[9:8];

    // writes
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ratio <= 2'b10;
            trim_search <= 1'b1;
            single_injection <= 1'b0;
            calibrate <= 1'b0;
            band_override <= 1'b0;
            fine_override <= 1'b0;
            trim_override <= 1'b0;
            band_code <= 5'd0;
            fine_code <= 10'd512;
            trim_code <= 5'd16;
            wake_cycles <= 8'd10;
        end else begin
            calibrate <= wr && addr == CONTROL && wdata[7];
            if (wr) begin
                case (addr)
                    CONTROL: begin
                        ratio <= wdata[1:0];
                        trim_search <= wdata[2];
                        single_injection <= wdata[3];
                    end
                    OVERRIDE: begin
                        band_override <= wdata[0];
                        fine_override <= wdata[1];
                        trim_override <= wdata[2];
                    end
                    BAND_SET: band_code <= wdata[4:0];
                    FINE_SET_LOW: fine_code[7:0] <= wdata;
                    FINE_SET_HIGH: fine_code[9:8] <= wdata[1:0];
                    TRIM_SET: trim_code <= wdata[4:0];
                    WAKE: wake_cycles <= wdata;
                    default: ;
                endcase
            end
        end
    end

    // reads, registered so that rdata is known in reset whatever addr holds
    always_comb begin
        case (addr)
            CONTROL: read_value = {4'd0, single_injection, trim_search, ratio};
            OVERRIDE: read_value = {5'd0, trim_override, fine_override, band_override};
            BAND_SET: read_value = {3'd0, band_code};
            FINE_SET_LOW: read_value = fine_code_low;
            FINE_SET_HIGH: read_value = {6'd0, fine_code_high};
            TRIM_SET: read_value = {3'd0, trim_code};
            WAKE: read_value = wake_cycles;
            STATUS: read_value = {2'd0, trim_at_end, calibrated, inj_en, sleep, cal_fail, lock};
            STEP: read_value = {4'd0, step};
            BAND: read_value = {3'd0, band};
            FINE_LOW: read_value = fine_low;
            FINE_HIGH: read_value = {6'd0, fine_high};
            TRIM: read_value = {3'd0, det_trim};
            RECALIBRATIONS: read_value = recalibrations;
            default: read_value = 8'd0;
        endcase
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            rdata <= 8'd0;
        else
            rdata <= read_value;
    end

endmodule
