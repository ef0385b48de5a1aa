// Test-mode decode: detector enable and the tap mux switches

`timescale 1ns / 1ps
`default_nettype none

module lna_ctrl (
    input  wire tm_en,
    input  wire tm_sel,
    output wire det_en,
    output wire sel_a,
    output wire sel_a_n,
    output wire sel_b,
    output wire sel_b_n
);

    // tm_en low holds both taps open, also while tm_sel is still unknown or floating
    assign det_en  = tm_en;
    assign sel_a   = tm_en & ~tm_sel;
    assign sel_b   = tm_en & tm_sel;
    assign sel_a_n = ~sel_a;
    assign sel_b_n = ~sel_b;

endmodule

`default_nettype wire
