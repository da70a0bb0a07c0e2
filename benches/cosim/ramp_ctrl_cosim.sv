`timescale 1ns / 1ps

// d_cosim top: one input vector and one output vector, most significant bit first in the deck
module ramp_ctrl_cosim (
    input  logic [3:0]  inputs,
    output logic [11:0] outputs
);

    ramp_ctrl ramp_ctrl (
        .clk(inputs[0]),
        .rst_n(inputs[1]),
        .start(inputs[2]),
        .comp(inputs[3]),
        .rst_ramp(outputs[10]),
        .code(outputs[9:0]),
        .done(outputs[11])
    );

endmodule
