// Test-mode decode and the gain trim register
//
// The decode is combinational. en high runs the amplifier; en low powers it down, with pd
// high and pd_n low pulling the isolator's gate and the reference's mirror gates to their
// rails in the analog blocks. det_en follows tm_en while en is high, and tm_sel closes tap a
// or tap b only while both are high, so with en low the detector and both taps are off
// whatever tm_en says. The trim register loads trim_d on a rising clk while
// trim_we is high and drives the code t and its complement t_n, whose bits close the legs of
// the R_F bank in the core. rst_n low forces code 0011 at once, which gives the untrimmed R_F,
// and a two-flop synchronizer releases the register on the second rising clk after rst_n
// rises, so the third edge is the first that can write.

`timescale 1ns / 1ps
`default_nettype none

module lna_ctrl (
    input  wire        en,
    input  wire        tm_en,
    input  wire        tm_sel,
    input  wire        clk,
    input  wire        rst_n,
    input  wire        trim_we,
    input  wire  [3:0] trim_d,
    output wire        det_en,
    output wire        sel_a,
    output wire        sel_a_n,
    output wire        sel_b,
    output wire        sel_b_n,
    output logic [3:0] t,
    output wire  [3:0] t_n,
    output wire        pd,
    output wire        pd_n
);

    // power-down: the register is on vdd and not reset by it, so a part keeps its trim code
    assign pd   = ~en;
    assign pd_n = en;

    // en or tm_en low holds both taps open, also while tm_sel is still unknown or floating
    wire test = en & tm_en;
    assign det_en  = test;
    assign sel_a   = test & ~tm_sel;
    assign sel_b   = test & tm_sel;
    assign sel_a_n = ~sel_a;
    assign sel_b_n = ~sel_b;

    localparam logic [3:0] RESET_CODE = 4'b0011;

    // reset synchronizer
    logic [1:0] reset_sync;
    wire trim_rst_n = reset_sync[1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    // trim register
    always_ff @(posedge clk or negedge trim_rst_n) begin
        if (!trim_rst_n)  t <= RESET_CODE;
        else if (trim_we) t <= trim_d;
    end

    assign t_n = ~t;

endmodule

`default_nettype wire
