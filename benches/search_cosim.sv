`timescale 1ps/1ps
// Band search wrapped for ngspice's d_cosim, which takes one input and one output vector
module search_cosim (
    input  logic [15:0] inputs,
    output logic [4:0]  outputs
);

    oravo_search search (
        .en(inputs[15]),
        .auto(inputs[14]),
        .ref_clk(inputs[13]),
        .band(inputs[12:10]),
        .target(inputs[9:2]),
        .div4p(inputs[1]),
        .div4n(inputs[0]),
        .code(outputs[4:2]),
        .done(outputs[1]),
        .miss(outputs[0])
    );

endmodule
