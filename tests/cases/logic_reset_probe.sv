`timescale 1ns / 1ps

// stand-in for pll_ctrl with three unknown output bits after reset: lol undriven and the top
// two fine bits from a register that reset leaves alone
module pll_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic        d8,
    input  logic        div_out,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic [5:0]  coarse,
    output logic [7:0]  fine,
    output logic [7:0]  prop,
    output logic        div_rst_n,
    output logic        locked,
    output logic        cal_fail,
    output logic [2:0]  state,
    output logic        lol,
    output logic        bias_en,
    output logic        dco_en
);

  logic [1:0] top;

  always_ff @(posedge clk) if (reg_we) top <= reg_wdata[1:0];

  assign reg_rdata = {13'd0, reg_addr};
  assign coarse    = 6'd32;
  assign fine      = {top, 6'd0};
  assign prop      = 8'd1;
  assign div_rst_n = rst_n;
  assign locked    = 1'b0;
  assign cal_fail  = 1'b0;
  assign state     = 3'd0;
  assign bias_en   = early;
  assign dco_en    = d8 | 1'b1;

endmodule
