// =============================================================================
// controller_cosim.sv  vector wrapper of the controller for d_cosim
// =============================================================================
`timescale 1ns / 1ps

// One input and one output vector keep the bridge order fixed. The first
// name in each d_cosim port list is the most significant bit.
module controller_cosim (
    input  logic [2:0] digital_in,
    output logic [3:0] digital_out
);

    controller controller (
        .clk      (digital_in[2]),
        .rst_n    (digital_in[1]),
        .test     (digital_in[0]),
        .chop_en  (digital_out[3]),
        .step_on  (digital_out[2]),
        .read_off (digital_out[1]),
        .read_on  (digital_out[0])
    );

endmodule
