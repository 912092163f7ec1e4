`timescale 1ps / 1ps

// node k of each d_cosim list is inputs[k] or outputs[k], in the order of the decks' node lists
module isovane_nodes (
    input  logic [0:42] inputs,
    output logic [0:36] outputs
);

    // node k on bit k, so that each bus lies least significant bit first
    wire [42:0] input_nodes;
    wire [36:0] output_nodes;

    for (genvar k = 0; k < 43; k++) begin : input_order
        assign input_nodes[k] = inputs[k];
    end
    for (genvar k = 0; k < 37; k++) begin : output_order
        assign outputs[k] = output_nodes[k];
    end

    // fine bit 9 sits at the end of each list, so every other node keeps its place
    isovane_logic logic_top (
        .ref_clk(input_nodes[0]),
        .rst_n(input_nodes[1]),
        .early(input_nodes[2]),
        .pol(input_nodes[3]),
        .div_out(input_nodes[4]),
        .sleep_req(input_nodes[5]),
        .wr(input_nodes[6]),
        .addr(input_nodes[10:7]),
        .wdata(input_nodes[18:11]),
        .use_presets(input_nodes[19]),
        .band_preset(input_nodes[24:20]),
        .fine_preset({input_nodes[42], input_nodes[33:25]}),
        .trim_preset(input_nodes[38:34]),
        .ratio_preset(input_nodes[40:39]),
        .trim_search(input_nodes[41]),
        .band(output_nodes[4:0]),
        .fine({output_nodes[36], output_nodes[13:5]}),
        .inj_en(output_nodes[14]),
        .inj2_en(output_nodes[15]),
        .div_sel(output_nodes[17:16]),
        .div_invert(output_nodes[18]),
        .div_align(output_nodes[19]),
        .det_trim(output_nodes[24:20]),
        .sleep(output_nodes[25]),
        .lock(output_nodes[26]),
        .cal_fail(output_nodes[27]),
        .rdata(output_nodes[35:28])
    );

endmodule
