`timescale 1ns / 1ps

module spelf_ctrl_tb;

    localparam int RANDOM_CYCLES = 600;
    localparam int SEED = 1;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       load = 1'bx;
    logic [5:0] code_in = 6'bx;
    logic       slow_in = 1'bx;

    // wires, so that an output left undriven reads as z
    wire  [5:0] code;
    wire  [5:0] code_n;
    wire        slow;
    wire        slow_n;

    logic [5:0] model_code;
    logic       model_slow;

    int  checks = 0;
    int  failures = 0;
    int  reset_unknowns = 0;
    int  loads = 0;
    int  seed = SEED;
    bit  reset_seen = 1'b0;

    spelf_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .load   (load),
        .code_in(code_in),
        .slow_in(slow_in),
        .code   (code),
        .code_n (code_n),
        .slow   (slow),
        .slow_n (slow_n)
    );

    // 50 MHz, rising edges at 10, 30, 50 ns
    always #10 clk = ~clk;

    // reference model
    function automatic logic [5:0] clamped(input logic [5:0] value);
        return (value[5:3] == 3'b000) ? 6'd8 : value;
    endfunction

    task automatic model_reset();
        model_code = 6'd8;
        model_slow = 1'b1;
    endtask

    // unknown outputs, counted on every change once reset has been asserted
    always @(code, code_n, slow, slow_n)
        if (reset_seen)
            reset_unknowns += $countbits({code, code_n, slow, slow_n}, 1'bx, 1'bz);

    task automatic check(input string where);
        logic [13:0] seen;
        logic [13:0] expected;

        seen = {code, code_n, slow, slow_n};
        expected = {model_code, ~model_code, model_slow, ~model_slow};
        checks++;
        if (reset_seen)
            reset_unknowns += $countbits(seen, 1'bx, 1'bz);
        if (seen !== expected) begin
            failures++;
            $display("mismatch at %0t ps, %s: code %b code_n %b slow %b slow_n %b, expected code %b slow %b",
                     $time, where, code, code_n, slow, slow_n, model_code, model_slow);
        end
    endtask

    // Inputs change on the falling edge. Outputs are checked 1 ns before and 1 ns after the
    // rising edge, so a load that acts early, late or twice is seen.
    task automatic cycle(input logic load_value, input logic [5:0] code_value, input logic slow_value);
        @(negedge clk);
        load = load_value;
        code_in = code_value;
        slow_in = slow_value;
        #9 check("before edge");

        @(posedge clk);
        if (rst_n === 1'b1 && load_value === 1'b1) begin
            model_code = clamped(code_value);
            model_slow = slow_value;
            loads++;
        end
        #1 check("after edge");
    endtask

    // Reset is asserted and released between clock edges, since it acts without the clock.
    // Load stays high with code 63 of the fast range while reset is held, and must be ignored.
    task automatic reset_pulse(input int held_cycles);
        @(negedge clk);
        #3 rst_n = 1'b0;
        model_reset();
        #1 check("reset asserted");

        repeat (held_cycles)
            cycle(1'b1, 6'd63, 1'b0);

        @(negedge clk);
        load = 1'b0;
        #5 rst_n = 1'b1;
        #1 check("reset released");
    endtask

    initial begin
        logic [31:0] draw;

        // first reset, with the clock running and every input unknown
        #2 rst_n = 1'b0;
        model_reset();
        #1 reset_seen = 1'b1;
        check("first reset, before any clock edge");
        repeat (3)
            cycle(1'bx, 6'bx, 1'bx);
        repeat (2)
            cycle(1'b1, 6'd63, 1'b0);
        @(negedge clk);
        load = 1'b0;
        code_in = 6'd0;
        slow_in = 1'b0;
        #5 rst_n = 1'b1;
        #1 check("first reset released");
        repeat (2)
            cycle(1'b0, 6'd40, 1'b0);

        // one-cycle load pulse, then held while the inputs move
        cycle(1'b1, 6'd21, 1'b0);
        repeat (3)
            cycle(1'b0, 6'd42, 1'b1);
        cycle(1'b1, 6'd42, 1'b1);
        cycle(1'b1, 6'd13, 1'b0);
        repeat (2)
            cycle(1'b0, 6'd3, 1'b1);

        // clamp and range bit, every code from a different previous code
        for (int value = 0; value < 64; value++) begin
            cycle(1'b1, ~value[5:0], value[0]);
            cycle(1'b1, value[5:0], ~value[0]);
            cycle(1'b0, 6'd0, value[0]);
        end

        // reset from the fast range at code 50
        cycle(1'b1, 6'd50, 1'b0);
        reset_pulse(2);
        cycle(1'b0, 6'd50, 1'b0);

        // random loads, with a short reset now and then
        for (int step = 0; step < RANDOM_CYCLES; step++) begin
            draw = $random(seed);
            if (draw[15:10] == 6'd0)
                reset_pulse(1);
            else
                cycle(draw[0], draw[6:1], draw[7]);
        end

        $display("loads = %0d", loads);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
