// pll_ctrl between the kit cells that surround it in pll_analog: the falling-edge capture flop
// in front of early and the code register beside the banks behind the codes and div_rst_n
module pll_ctrl_timing (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        bbpd_q,
    input  wire        d8,
    input  wire        div_out,
    input  wire [2:0]  reg_addr,
    input  wire [15:0] reg_wdata,
    input  wire        reg_we,
    output wire [15:0] reg_rdata,
    output wire [5:0]  bank_coarse,
    output wire [7:0]  bank_fine,
    output wire [7:0]  bank_prop,
    output wire        bank_div_rst_n,
    output wire        locked,
    output wire        cal_fail,
    output wire [2:0]  state,
    output wire        lol,
    output wire        bias_en,
    output wire        dco_en
);

  wire        early;
  wire [5:0]  coarse;
  wire [7:0]  fine, prop;
  wire        div_rst_n;

  sky130_fd_sc_hd__dfrtn_1 capture (.CLK_N(clk), .D(bbpd_q), .RESET_B(rst_n), .Q(early));

  pll_ctrl control (
      .clk(clk), .rst_n(rst_n), .early(early), .d8(d8), .div_out(div_out),
      .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
      .coarse(coarse), .fine(fine), .prop(prop), .div_rst_n(div_rst_n), .locked(locked),
      .cal_fail(cal_fail), .state(state), .lol(lol), .bias_en(bias_en), .dco_en(dco_en));

  wire [22:0] code_d = {div_rst_n, prop, fine, coarse};
  wire [22:0] code_q;

  genvar i;
  generate
    for (i = 0; i < 23; i = i + 1) begin : code_register
      sky130_fd_sc_hd__dfxtp_1 bit_flop (.CLK(clk), .D(code_d[i]), .Q(code_q[i]));
    end
  endgenerate

  assign {bank_div_rst_n, bank_prop, bank_fine, bank_coarse} = code_q;

endmodule
