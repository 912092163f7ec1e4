`timescale 1ns / 1ps

module isovane_logic (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic       pol,
    input  logic [4:0] band_preset,
    input  logic [8:0] fine_preset,
    input  logic [3:0] trim_preset,
    input  logic [1:0] ratio_preset,
    output logic [4:0] band,
    output logic [8:0] fine,
    output logic       inj_en,
    output logic       inj2_en,
    output logic [1:0] div_sel,
    output logic       div_invert,
    output logic       div_align,
    output logic [3:0] det_trim,
    output logic       sleep,
    output logic       lock,
    output logic       cal_fail
);

    logic       load;
    logic       track;
    logic       lost;
    logic       gear_change;

    isovane_sequencer sequencer (
        .ref_clk,
        .rst_n,
        .pol,
        .lost,
        .band_preset,
        .trim_preset,
        .ratio_preset,
        .load,
        .track,
        .band,
        .det_trim,
        .div_sel,
        .inj_en,
        .inj2_en,
        .div_invert,
        .div_align,
        .sleep,
        .cal_fail
    );

    isovane_ftl ftl (
        .ref_clk,
        .rst_n,
        .load,
        .preset(fine_preset),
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

endmodule
