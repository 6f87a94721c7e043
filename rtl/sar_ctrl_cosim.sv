`timescale 1ns / 1ps

// d_cosim takes one input and one output vector
module sar_ctrl_cosim (
    input  logic [4:0]  controls,
    output logic [31:0] results
);

    sar_ctrl controller (
        .clk(controls[0]),
        .rst_n(controls[1]),
        .pd(controls[2]),
        .start(controls[3]),
        .cmp(controls[4]),
        .sample(results[0]),
        .comp_en(results[1]),
        .eoc(results[2]),
        .ready(results[3]),
        .up(results[12:4]),
        .dn(results[21:13]),
        .dout(results[31:22])
    );

endmodule
