// Self-checking bench of lna_ctrl: power-up in reset, the decode with en low and high, then the
// trim register through reset and power-down

`timescale 1ns / 1ps
`default_nettype none

module lna_ctrl_tb;

    logic en;
    logic tm_en;
    logic tm_sel;
    logic clk;
    logic rst_n;
    logic trim_we;
    logic [3:0] trim_d;
    wire det_en, sel_a, sel_a_n, sel_b, sel_b_n;
    wire [3:0] t, t_n;
    wire pd, pd_n;

    lna_ctrl dut (
        .en(en),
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
        .t_n(t_n),
        .pd(pd),
        .pd_n(pd_n)
    );

    // expected outputs as {det_en, sel_a, sel_a_n, sel_b, sel_b_n}
    localparam logic [4:0] OFF   = 5'b0_01_01;
    localparam logic [4:0] TAP_A = 5'b1_10_01;
    localparam logic [4:0] TAP_B = 5'b1_01_10;

    localparam logic [3:0] RESET_CODE = 4'b0011;

    wire [4:0] outputs = {det_en, sel_a, sel_a_n, sel_b, sel_b_n};
    string names [5] = '{"det_en", "sel_a", "sel_a_n", "sel_b", "sel_b_n"};

    // test-mode states as {tm_en, tm_sel}, with the decode each gives while en is high
    logic [1:0] modes [4] = '{2'b00, 2'b01, 2'b10, 2'b11};
    logic [4:0] decoded [4] = '{OFF, OFF, TAP_A, TAP_B};

    // codes written in turn, each bit changing both ways, and the end codes
    logic [3:0] codes [6] = '{4'b0000, 4'b1111, 4'b1010, 4'b0101, 4'b1100, 4'b0110};

    integer failures = 0;
    integer unknown_outputs = 0;
    integer checks = 0;

    task automatic apply(input logic enable, input logic sel);
        tm_en = enable;
        tm_sel = sel;
        #10;
    endtask

    task automatic power(input logic level);
        en = level;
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

    // rst_n falls while a write of data is set up after writing code, with no edge to follow:
    // the reset code must appear at once, and two clock edges must then write nothing
    task automatic reset_in_write(input logic [3:0] code, input logic [3:0] data, input string when);
        write(code);
        trim_we = 1'b1;
        trim_d = data;
        #3 rst_n = 1'b0;
        #1;
        check_code(RESET_CODE, {"rst_n low ", when, ", no edge"});
        count_unknown({"rst_n low ", when});
        #16;
        repeat (2) cycle();
        check_code(RESET_CODE, {"write with rst_n low ", when});
    endtask

    // pd and pd_n against a driven en. With en unknown or floating we only ask that the
    // decode stays off, which the callers check, because pd then has no right value.
    task automatic check_power(input string step);
        if (en !== 1'b0 && en !== 1'b1) return;
        checks += 2;
        if (pd !== ~en) begin
            failures++;
            $display("FAIL: %s: pd is %b with en %b", step, pd, en);
        end
        if (pd_n !== en) begin
            failures++;
            $display("FAIL: %s: pd_n is %b with en %b", step, pd_n, en);
        end
    endtask

    // compares with !== so an x or z output is a mismatch too. Messages avoid a leading
    // "ERROR", which signoff reads as a broken run rather than a counted miss.
    task automatic check(input logic [4:0] expected);
        for (int i = 0; i < 5; i++) begin
            checks++;
            if (outputs[4 - i] !== expected[4 - i]) begin
                failures++;
                $display("FAIL: en %b, tm_en %b, tm_sel %b: %s is %b, expected %b",
                         en, tm_en, tm_sel, names[i], outputs[4 - i], expected[4 - i]);
            end
        end
        check_power($sformatf("tm_en %b, tm_sel %b", tm_en, tm_sel));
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
        check_power(step);
    endtask

    task automatic count_unknown(input string step);
        for (int i = 0; i < 5; i++) begin
            if (outputs[4 - i] === 1'bx || outputs[4 - i] === 1'bz) begin
                unknown_outputs++;
                $display("UNKNOWN: %s, en %b, tm_en %b, tm_sel %b: %s is %b",
                         step, en, tm_en, tm_sel, names[i], outputs[4 - i]);
            end
        end
        if (pd === 1'bx || pd === 1'bz) begin
            unknown_outputs++;
            $display("UNKNOWN: %s, en %b: pd is %b", step, en, pd);
        end
        if (pd_n === 1'bx || pd_n === 1'bz) begin
            unknown_outputs++;
            $display("UNKNOWN: %s, en %b: pd_n is %b", step, en, pd_n);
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
        // still unknown, and tm_en held low while tm_sel is unknown, then floating. en is
        // unknown, then floating, and tm_en low alone must hold the decode off.
        {en, tm_en, tm_sel, clk, rst_n, trim_we, trim_d} = 'x;
        #5 rst_n = 1'b0;
        apply(1'b0, 1'bx);
        check(OFF);
        check_code(RESET_CODE, "power-up in reset, en unknown");
        apply(1'b0, 1'bz);
        check(OFF);
        power(1'bz);
        check(OFF);
        apply(1'b0, 1'bx);
        check(OFF);
        check_code(RESET_CODE, "power-up in reset, en floating");

        // en driven low: no output may be left unknown
        power(1'b0);
        apply(1'b0, 1'bx);
        count_unknown("power-up");
        check_code(RESET_CODE, "power-up in reset");
        apply(1'b0, 1'bz);
        count_unknown("power-up");

        // en low holds the decode off in every test-mode state, tm_sel unknown or floating too
        foreach (modes[i]) begin
            apply(modes[i][1], modes[i][0]);
            check(OFF);
        end
        apply(1'b1, 1'bx);
        check(OFF);
        apply(1'b1, 1'bz);
        check(OFF);
        apply(1'b0, 1'bx);
        check(OFF);
        apply(1'b0, 1'bz);
        check(OFF);

        // en high: every driven combination
        power(1'b1);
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

        // en falls and rises again in each test-mode state
        foreach (modes[i]) begin
            apply(modes[i][1], modes[i][0]);
            check(decoded[i]);
            power(1'b0);
            check(OFF);
            power(1'b1);
            check(decoded[i]);
        end

        // the trim register with en high, as it runs after power-up
        apply(1'b0, 1'b0);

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

        reset_in_write(4'b1111, 4'b0011, "in a write");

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

        // power-down keeps the code. en does not gate the register, so a write with en low
        // still lands, and raising en moves nothing.
        write(4'b1010);
        check_code(4'b1010, "write 1010 before power-down");
        power(1'b0);
        check_code(4'b1010, "en low");
        trim_d = 4'b0101;
        repeat (3) cycle();
        check_code(4'b1010, "en low, clock running, trim_we low");
        write(4'b0110);
        check_code(4'b0110, "write 0110 with en low");
        trim_d = 4'b1001;
        repeat (2) cycle();
        check_code(4'b0110, "en low, hold with trim_d 1001");
        power(1'b1);
        check_code(4'b0110, "en high again");
        cycle();
        check_code(4'b0110, "first edge after en rises");
        count_unknown("after power-down");

        // rst_n low forces the reset code with en low too, and the release with en low
        // runs the same two edges of synchronizer before a write lands
        power(1'b0);
        reset_in_write(4'b1100, 4'b1111, "with en low");
        power(1'b1);
        check_code(RESET_CODE, "en rises in reset");
        power(1'b0);
        check_code(RESET_CODE, "en falls in reset");
        #3 rst_n = 1'b1;
        #7;
        check_code(RESET_CODE, "rst_n released with en low, clock still");
        cycle();
        check_code(RESET_CODE, "first edge after release with en low");
        cycle();
        check_code(RESET_CODE, "second edge after release with en low");
        cycle();
        check_code(4'b1111, "third edge after release with en low");
        trim_we = 1'b0;
        count_unknown("after reset with en low");
        power(1'b1);
        check_code(4'b1111, "en high after reset");
        count_unknown("end");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

`default_nettype wire
