// Self-checking bench of lna_ctrl: power-up with tm_sel unknown, then every input combination

`timescale 1ns / 1ps
`default_nettype none

module lna_ctrl_tb;

    logic tm_en;
    logic tm_sel;
    wire det_en, sel_a, sel_a_n, sel_b, sel_b_n;

    lna_ctrl dut (
        .tm_en(tm_en),
        .tm_sel(tm_sel),
        .det_en(det_en),
        .sel_a(sel_a),
        .sel_a_n(sel_a_n),
        .sel_b(sel_b),
        .sel_b_n(sel_b_n)
    );

    // expected outputs as {det_en, sel_a, sel_a_n, sel_b, sel_b_n}
    localparam logic [4:0] OFF   = 5'b0_01_01;
    localparam logic [4:0] TAP_A = 5'b1_10_01;
    localparam logic [4:0] TAP_B = 5'b1_01_10;

    wire [4:0] outputs = {det_en, sel_a, sel_a_n, sel_b, sel_b_n};
    string names [5] = '{"det_en", "sel_a", "sel_a_n", "sel_b", "sel_b_n"};

    integer failures = 0;
    integer unknown_outputs = 0;
    integer checks = 0;

    task automatic apply(input logic en, input logic sel);
        tm_en = en;
        tm_sel = sel;
        #10;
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

    task automatic count_unknown();
        for (int i = 0; i < 5; i++) begin
            if (outputs[4 - i] === 1'bx || outputs[4 - i] === 1'bz) begin
                unknown_outputs++;
                $display("UNKNOWN: power-up, tm_en %b, tm_sel %b: %s is %b",
                         tm_en, tm_sel, names[i], outputs[4 - i]);
            end
        end
    endtask

    initial begin
        // power-up: tm_en held low while tm_sel is unknown, then floating
        apply(1'b0, 1'bx);
        count_unknown();
        apply(1'b0, 1'bz);
        count_unknown();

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

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

`default_nettype wire
