`timescale 1ps / 1ps

// Ascending ranges: d_cosim hands a vector port over leftmost bit first, so
// node k of each d_cosim list is bit [k] here.
module isovane_cosim (
    input  logic [0:23] to_logic,
    output logic [0:26] from_logic
);

    logic [4:0] band_preset;
    logic [8:0] fine_preset;
    logic [3:0] trim_preset;
    logic [1:0] ratio_preset;
    logic [4:0] band;
    logic [8:0] fine;
    logic [1:0] div_sel;
    logic [3:0] det_trim;

    // codes, least significant bit first
    for (genvar k = 0; k < 5; k++) begin : band_bits
        assign band_preset[k] = to_logic[4 + k];
        assign from_logic[k] = band[k];
    end
    for (genvar k = 0; k < 9; k++) begin : fine_bits
        assign fine_preset[k] = to_logic[9 + k];
        assign from_logic[5 + k] = fine[k];
    end
    for (genvar k = 0; k < 4; k++) begin : trim_bits
        assign trim_preset[k] = to_logic[18 + k];
        assign from_logic[20 + k] = det_trim[k];
    end
    for (genvar k = 0; k < 2; k++) begin : ratio_bits
        assign ratio_preset[k] = to_logic[22 + k];
        assign from_logic[16 + k] = div_sel[k];
    end

    isovane_logic logic_top (
        .ref_clk(to_logic[0]),
        .rst_n(to_logic[1]),
        .early(to_logic[2]),
        .pol(to_logic[3]),
        .band_preset,
        .fine_preset,
        .trim_preset,
        .ratio_preset,
        .band,
        .fine,
        .inj_en(from_logic[14]),
        .inj2_en(from_logic[15]),
        .div_sel,
        .div_invert(from_logic[18]),
        .div_align(from_logic[19]),
        .det_trim,
        .sleep(from_logic[24]),
        .lock(from_logic[25]),
        .cal_fail(from_logic[26])
    );

endmodule
