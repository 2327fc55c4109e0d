// FIGDUO controller for d_cosim
`timescale 1ns / 1ps

// Pack the ports into one input and one output vector, because the Icarus
// shim orders ports on its own. The first bridge node of the d_cosim
// instance is the most significant bit.
module figduo_ctrl_cosim (
    input  logic [3:0] pins_in,
    output logic [2:0] pins_out
);

    figduo_ctrl ctrl (
        .clk    (pins_in[3]),
        .rst_n  (pins_in[2]),
        .en     (pins_in[1]),
        .mode_fm(pins_in[0]),
        .bias_en(pins_out[2]),
        .shm_en (pins_out[1]),
        .fm_en  (pins_out[0])
    );

endmodule
