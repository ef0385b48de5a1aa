// Self-checking bench of lna_ctrl: power-up in reset, the decode, then the trim register

`timescale 1ns / 1ps
`default_nettype none

module lna_ctrl_tb;

    logic tm_en;
    logic tm_sel;
    logic clk;
    logic rst_n;
    logic trim_we;
    logic [3:0] trim_d;
    wire det_en, sel_a, sel_a_n, sel_b, sel_b_n;
    wire [3:0] t, t_n;

    lna_ctrl dut (
        .tm_en(tm_en),
        .tm_sel(tm_sel),
        .clk(clk),
        .rst_n(rst_n),
        .trim_we(trim_we),
        .trim_d(trim_d),
        .det_en(det_en),
        .sel_a(sel_a),
        .sel_a_n(sel_a_n),
        .sel_b(sel_b),
        .sel_b_n(sel_b_n),
        .t(t),
        .t_n(t_n)
    );

    // expected outputs as {det_en, sel_a, sel_a_n, sel_b, sel_b_n}
    localparam logic [4:0] OFF   = 5'b0_01_01;
    localparam logic [4:0] TAP_A = 5'b1_10_01;
    localparam logic [4:0] TAP_B = 5'b1_01_10;

    localparam logic [3:0] RESET_CODE = 4'b0011;

    wire [4:0] outputs = {det_en, sel_a, sel_a_n, sel_b, sel_b_n};
    string names [5] = '{"det_en", "sel_a", "sel_a_n", "sel_b", "sel_b_n"};

    // codes written in turn, each bit changing both ways, and the end codes
    logic [3:0] codes [6] = '{4'b0000, 4'b1111, 4'b1010, 4'b0101, 4'b1100, 4'b0110};

    integer failures = 0;
    integer unknown_outputs = 0;
    integer checks = 0;

    task automatic apply(input logic en, input logic sel);
        tm_en = en;
        tm_sel = sel;
        #10;
    endtask

    // one 20 ns clock period with its rising edge 5 ns in, so inputs change while clk is low
    task automatic cycle();
        #5 clk = 1'b1;
        #10 clk = 1'b0;
        #5;
    endtask

    task automatic write(input logic [3:0] code);
        trim_we = 1'b1;
        trim_d = code;
        cycle();
        trim_we = 1'b0;
    endtask

    // compares with !== so an x or z output is a mismatch too. Messages avoid a leading
    // "ERROR", which signoff reads as a broken run rather than a counted miss.
    task automatic check(input logic [4:0] expected);
        for (int i = 0; i < 5; i++) begin
            checks++;
            if (outputs[4 - i] !== expected[4 - i]) begin
                failures++;
                $display("FAIL: tm_en %b, tm_sel %b: %s is %b, expected %b",
                         tm_en, tm_sel, names[i], outputs[4 - i], expected[4 - i]);
            end
        end
    endtask

    task automatic check_code(input logic [3:0] expected, input string step);
        for (int i = 0; i < 4; i++) begin
            checks += 2;
            if (t[i] !== expected[i]) begin
                failures++;
                $display("FAIL: %s: t[%0d] is %b, expected %b", step, i, t[i], expected[i]);
            end
            if (t_n[i] !== ~expected[i]) begin
                failures++;
                $display("FAIL: %s: t_n[%0d] is %b, expected %b", step, i, t_n[i], ~expected[i]);
            end
        end
    endtask

    task automatic count_unknown(input string step);
        for (int i = 0; i < 5; i++) begin
            if (outputs[4 - i] === 1'bx || outputs[4 - i] === 1'bz) begin
                unknown_outputs++;
                $display("UNKNOWN: %s, tm_en %b, tm_sel %b: %s is %b",
                         step, tm_en, tm_sel, names[i], outputs[4 - i]);
            end
        end
        for (int i = 0; i < 4; i++) begin
            if (t[i] === 1'bx || t[i] === 1'bz) begin
                unknown_outputs++;
                $display("UNKNOWN: %s: t[%0d] is %b", step, i, t[i]);
            end
            if (t_n[i] === 1'bx || t_n[i] === 1'bz) begin
                unknown_outputs++;
                $display("UNKNOWN: %s: t_n[%0d] is %b", step, i, t_n[i]);
            end
        end
    endtask

    initial begin
        // power-up: every input unknown, then rst_n low with the clock and the write port
        // still unknown, and tm_en held low while tm_sel is unknown, then floating
        {tm_en, tm_sel, clk, rst_n, trim_we, trim_d} = 'x;
        #5 rst_n = 1'b0;
        apply(1'b0, 1'bx);
        count_unknown("power-up");
        check_code(RESET_CODE, "power-up in reset");
        apply(1'b0, 1'bz);
        count_unknown("power-up");

        // every driven combination
        apply(1'b0, 1'b0);
        check(OFF);
        apply(1'b0, 1'b1);
        check(OFF);
        apply(1'b1, 1'b0);
        check(TAP_A);
        apply(1'b1, 1'b1);
        check(TAP_B);

        // tm_en low must also win over an unknown or floating tm_sel
        apply(1'b0, 1'bx);
        check(OFF);
        apply(1'b0, 1'bz);
        check(OFF);

        // back from a tap to off, in both orders
        apply(1'b1, 1'b0);
        check(TAP_A);
        apply(1'b0, 1'b0);
        check(OFF);
        apply(1'b1, 1'b1);
        check(TAP_B);
        apply(1'b0, 1'b1);
        check(OFF);

        // writes are ignored while rst_n is low
        clk = 1'b0;
        trim_we = 1'b1;
        trim_d = 4'b0101;
        repeat (3) cycle();
        check_code(RESET_CODE, "write in reset");

        // rst_n rises with a write waiting. Nothing moves until the clock runs, then the
        // synchronizer holds the register through two edges and the third one writes.
        #3 rst_n = 1'b1;
        #50;
        check_code(RESET_CODE, "rst_n released, clock still");
        cycle();
        check_code(RESET_CODE, "first edge after release");
        cycle();
        check_code(RESET_CODE, "second edge after release");
        cycle();
        check_code(4'b0101, "third edge after release");
        trim_we = 1'b0;

        // writes, end codes among them
        foreach (codes[i]) begin
            write(codes[i]);
            check_code(codes[i], $sformatf("write %04b", codes[i]));
        end

        // a new code at trim_d moves nothing before the edge
        trim_we = 1'b1;
        trim_d = 4'b1001;
        #4;
        check_code(4'b0110, "write 1001 before its edge");
        cycle();
        check_code(4'b1001, "write 1001");

        // trim_we low holds the code whatever trim_d does, unknown too
        trim_we = 1'b0;
        foreach (codes[i]) begin
            trim_d = codes[i];
            cycle();
            check_code(4'b1001, $sformatf("hold with trim_d %04b", codes[i]));
        end
        trim_d = 'x;
        repeat (2) cycle();
        check_code(4'b1001, "hold with trim_d unknown");

        // rst_n falls in the middle of a write, with the data set up and no edge to follow.
        // The reset code must appear at once, and the clock then writes nothing.
        write(4'b1111);
        trim_we = 1'b1;
        trim_d = 4'b0011;
        #3 rst_n = 1'b0;
        #1;
        check_code(RESET_CODE, "rst_n low in a write, no edge");
        count_unknown("rst_n low in a write");
        #16;
        repeat (2) cycle();
        check_code(RESET_CODE, "write with rst_n low");

        // released half way through a period: still two edges of reset
        #12 rst_n = 1'b1;
        #8;
        check_code(RESET_CODE, "rst_n released, before the next edge");
        cycle();
        check_code(RESET_CODE, "first edge after release");
        cycle();
        check_code(RESET_CODE, "second edge after release");
        cycle();
        check_code(4'b0011, "third edge after release");
        count_unknown("after reset");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

`default_nettype wire
