`timescale 1ns / 1ps

// ngspice d_cosim wrapper of bitra_ctrl, one vector each way.
//
//   inputs[4:0]  = {clk, rst_n, test_mode, cfg_en, cfg_data}
//   outputs[5:0] = {cfg_out, det_en, trim[3:0]}
//
// The bridges list the nets MSB first, in the same order.
module bitra_ctrl_cosim (
    input  logic [4:0] inputs,
    output logic [5:0] outputs
);

    bitra_ctrl ctrl (
        .clk      (inputs[4]),
        .rst_n    (inputs[3]),
        .test_mode(inputs[2]),
        .cfg_en   (inputs[1]),
        .cfg_data (inputs[0]),
        .trim     (outputs[3:0]),
        .det_en   (outputs[4]),
        .cfg_out  (outputs[5])
    );

endmodule
