`timescale 1ns / 1ps

module spelf_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [5:0] code_in,
    input  logic       slow_in,
    output logic [5:0] code,
    output logic [5:0] code_n,
    output logic       slow,
    output logic       slow_n
);

    localparam logic [5:0] CODE_MIN = 6'd8;

    logic [5:0] code_clamped;

    assign code_clamped = (code_in < CODE_MIN) ? CODE_MIN : code_in;

    // true and complement are separate flops so that both change on the same edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code   <= CODE_MIN;
            code_n <= ~CODE_MIN;
            slow   <= 1'b1;
            slow_n <= 1'b0;
        end else if (load) begin
            code   <= code_clamped;
            code_n <= ~code_clamped;
            slow   <= slow_in;
            slow_n <= ~slow_in;
        end
    end

endmodule
