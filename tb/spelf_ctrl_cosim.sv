`timescale 1ns / 1ps

// d_cosim takes one input vector and one output vector
module spelf_ctrl_cosim (
    input  logic [9:0]  pins_in,
    output logic [13:0] pins_out
);

    logic [5:0] code;
    logic [5:0] code_n;
    logic       slow;
    logic       slow_n;

    spelf_ctrl ctrl (
        .clk    (pins_in[9]),
        .rst_n  (pins_in[8]),
        .load   (pins_in[7]),
        .slow_in(pins_in[6]),
        .code_in(pins_in[5:0]),
        .code   (code),
        .code_n (code_n),
        .slow   (slow),
        .slow_n (slow_n)
    );

    assign pins_out = {slow, slow_n, code, code_n};

endmodule
