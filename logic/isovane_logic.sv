`timescale 1ns / 1ps

module isovane_logic (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic       pol,
    input  logic       div_out,
    input  logic       sleep_req,
    input  logic       wr,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       use_presets,
    input  logic [4:0] band_preset,
    input  logic [9:0] fine_preset,
    input  logic [4:0] trim_preset,
    input  logic [1:0] ratio_preset,
    input  logic       trim_search,
    output logic [4:0] band,
    output logic [9:0] fine,
    output logic       inj_en,
    output logic       inj2_en,
    output logic [1:0] div_sel,
    output logic       div_invert,
    output logic       div_align,
    output logic [4:0] det_trim,
    output logic       sleep,
    output logic       lock,
    output logic       cal_fail,
    output logic [7:0] rdata
);

    logic        sleep_meta;
    logic        sleep_request;
    logic        load;
    logic [9:0]  load_code;
    logic        track;
    logic        lost;
    logic        gear_change;
    logic        count_start;
    logic [1:0]  count_length;
    logic        count_done;
    logic [13:0] count_cycles;
    logic [13:0] count_edges;
    logic        count_slip;
    logic        count_watch;
    logic [3:0]  step;
    logic        calibrated;
    logic        trim_at_end;
    logic [7:0]  recalibrations;

    logic [1:0]  ratio;
    logic        trim_search_enable;
    logic        single_injection;
    logic        calibrate;
    logic        band_override;
    logic        fine_override;
    logic        trim_override;
    logic [4:0]  band_code;
    logic [9:0]  fine_code;
    logic [4:0]  trim_code;
    logic [7:0]  wake_cycles;

    // sleep_req comes from outside the ref_clk domain
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            sleep_meta <= 1'b0;
            sleep_request <= 1'b0;
        end else begin
            sleep_meta <= sleep_req;
            sleep_request <= sleep_meta;
        end
    end

    isovane_sequencer sequencer (
        .ref_clk,
        .rst_n,
        .pol,
        .early,
        .lost,
        .lock,
        .sleep_request,
        .use_presets,
        .band_preset,
        .fine_preset,
        .trim_preset,
        .ratio_preset,
        .trim_search_preset(trim_search),
        .ratio,
        .trim_search(trim_search_enable),
        .single_injection,
        .calibrate,
        .band_override,
        .fine_override,
        .trim_override,
        .band_code,
        .fine_code,
        .trim_code,
        .wake_cycles,
        .fine,
        .count_done,
        .count_edges,
        .count_cycles,
        .count_slip,
        .count_start,
        .count_length,
        .count_watch,
        .load,
        .load_code,
        .track,
        .band,
        .det_trim,
        .div_sel,
        .inj_en,
        .inj2_en,
        .div_invert,
        .div_align,
        .sleep,
        .cal_fail,
        .step,
        .calibrated,
        .trim_at_end,
        .recalibrations
    );

    isovane_counter counter (
        .ref_clk,
        .rst_n,
        .div_out,
        .start(count_start),
        .length(count_length),
        .watch(count_watch),
        .done(count_done),
        .edges(count_edges),
        .cycles(count_cycles),
        .slip(count_slip)
    );

    isovane_ftl ftl (
        .ref_clk,
        .rst_n,
        .load,
        .preset(load_code),
        .enable(track),
        .early,
        .fine,
        .step(),
        .gear_change
    );

    isovane_lock lock_detect (
        .ref_clk,
        .rst_n,
        .enable(track),
        .early,
        .gear_change,
        .fine,
        .lock,
        .lost
    );

    isovane_registers registers (
        .ref_clk,
        .rst_n,
        .wr,
        .addr,
        .wdata,
        .rdata,
        .ratio,
        .trim_search(trim_search_enable),
        .single_injection,
        .calibrate,
        .band_override,
        .fine_override,
        .trim_override,
        .band_code,
        .fine_code,
        .trim_code,
        .wake_cycles,
        .step,
        .lock,
        .cal_fail,
        .sleep,
        .inj_en,
        .calibrated,
        .trim_at_end,
        .band,
        .fine,
        .det_trim,
        .recalibrations
    );

endmodule
