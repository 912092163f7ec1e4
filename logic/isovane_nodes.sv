`timescale 1ps / 1ps

// node k of each d_cosim list is inputs[k] or outputs[k], in the order of the decks' node lists
module isovane_nodes (
    input  logic [0:42] inputs,
    output logic [0:36] outputs
);

    logic [3:0] addr;
    logic [7:0] wdata;
    logic [4:0] band_preset;
    logic [9:0] fine_preset;
    logic [4:0] trim_preset;
    logic [1:0] ratio_preset;
    logic [4:0] band;
    logic [9:0] fine;
    logic [1:0] div_sel;
    logic [4:0] det_trim;
    logic [7:0] rdata;

    // buses, least significant bit first
    for (genvar k = 0; k < 4; k++) begin : addr_bits
        assign addr[k] = inputs[7 + k];
    end
    for (genvar k = 0; k < 8; k++) begin : data_bits
        assign wdata[k] = inputs[11 + k];
        assign outputs[28 + k] = rdata[k];
    end
    for (genvar k = 0; k < 5; k++) begin : band_bits
        assign band_preset[k] = inputs[20 + k];
        assign outputs[k] = band[k];
    end
    for (genvar k = 0; k < 9; k++) begin : fine_bits
        assign fine_preset[k] = inputs[25 + k];
        assign outputs[5 + k] = fine[k];
    end

    // fine bit 9 sits at the end of each vector, so every other node keeps its place
    assign fine_preset[9] = inputs[42];
    assign outputs[36] = fine[9];

    for (genvar k = 0; k < 5; k++) begin : trim_bits
        assign trim_preset[k] = inputs[34 + k];
        assign outputs[20 + k] = det_trim[k];
    end
    for (genvar k = 0; k < 2; k++) begin : ratio_bits
        assign ratio_preset[k] = inputs[39 + k];
        assign outputs[16 + k] = div_sel[k];
    end

    isovane_logic logic_top (
        .ref_clk(inputs[0]),
        .rst_n(inputs[1]),
        .early(inputs[2]),
        .pol(inputs[3]),
        .div_out(inputs[4]),
        .sleep_req(inputs[5]),
        .wr(inputs[6]),
        .addr,
        .wdata,
        .use_presets(inputs[19]),
        .band_preset,
        .fine_preset,
        .trim_preset,
        .ratio_preset,
        .trim_search(inputs[41]),
        .band,
        .fine,
        .inj_en(outputs[14]),
        .inj2_en(outputs[15]),
        .div_sel,
        .div_invert(outputs[18]),
        .div_align(outputs[19]),
        .det_trim,
        .sleep(outputs[25]),
        .lock(outputs[26]),
        .cal_fail(outputs[27]),
        .rdata
    );

endmodule
