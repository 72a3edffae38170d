`timescale 1ns / 1ps

// vlnggen reorders the ports of the top module, so d_cosim sees one vector
// each way: inputs {code_in, test_mode, rst_n, tclk}, outputs {done, zero, code}
module seq_cosim (
    input  wire [7:0] inputs,
    output wire [6:0] outputs
);

    seq sequencer (
        .tclk(inputs[0]),
        .rst_n(inputs[1]),
        .test_mode(inputs[2]),
        .code_in(inputs[7:3]),
        .code(outputs[4:0]),
        .zero(outputs[5]),
        .done(outputs[6])
    );

endmodule
