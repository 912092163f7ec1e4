`timescale 1ps / 1ps

// d_cosim's Verilator shim reads node k of a port as bit (msb - k) and takes
// the ports in the order of their storage width, so both halves of each
// direction are declared alike and padded to the same width. The last input
// and the last output are spare.
module isovane_vlng (
    input  wire [21:0] to_logic_first, to_logic_second,
    output wire [18:0] from_logic_first, from_logic_second
);

    wire [0:43] inputs;
    wire [0:37] outputs;

    genvar k;
    generate
        for (k = 0; k < 22; k = k + 1) begin : input_nodes
            assign inputs[k] = to_logic_first[21 - k];
            assign inputs[22 + k] = to_logic_second[21 - k];
        end
        for (k = 0; k < 19; k = k + 1) begin : output_nodes
            assign from_logic_first[18 - k] = outputs[k];
            assign from_logic_second[18 - k] = outputs[19 + k];
        end
    endgenerate

    assign outputs[37] = 1'b0;

    isovane_nodes nodes (
        .inputs(inputs[0:42]),
        .outputs(outputs[0:36])
    );

endmodule
