`timescale 1ps / 1ps

// Ascending ranges: d_cosim hands a vector port over leftmost bit first, so
// node k of each d_cosim list is bit [k] here. The Icarus shim carries at most
// 32 bits a port, so each vector continues in a second port. d_cosim fills the
// ports in order, which keeps node k on bit [k].
module isovane_cosim (
    input  logic [0:31]  to_logic,
    input  logic [32:42] to_logic_upper,
    output logic [0:31]  from_logic,
    output logic [32:36] from_logic_upper
);

    isovane_nodes nodes (
        .inputs({to_logic, to_logic_upper}),
        .outputs({from_logic, from_logic_upper})
    );

endmodule
