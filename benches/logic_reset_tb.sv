`timescale 1ns / 1ps

module logic_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        early = 1'b1;
  logic        d8 = 1'b0;
  logic        div_out = 1'b1;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we = 1'b0;
  wire  [15:0] reg_rdata;
  wire  [5:0]  coarse;
  wire  [7:0]  fine;
  wire  [7:0]  prop;
  wire         div_rst_n;
  wire         locked;
  wire         cal_fail;
  wire  [2:0]  state;
  wire         lol;
  wire         bias_en;
  wire         dco_en;

  pll_ctrl dut (
      .clk(clk), .rst_n(rst_n), .early(early), .d8(d8), .div_out(div_out),
      .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
      .coarse(coarse), .fine(fine), .prop(prop), .div_rst_n(div_rst_n), .locked(locked),
      .cal_fail(cal_fail), .state(state), .lol(lol), .bias_en(bias_en), .dco_en(dco_en));

  // reference, and the divided clocks of a DCO at 3.2 GHz
  always #5 clk = ~clk;
  always #0.625 d8 = ~d8;
  always #2.5 div_out = ~div_out;

  localparam int PORT_BITS = 31;
  localparam int READ_BITS = 8 * 16;

  logic [PORT_BITS-1:0] port_unknown = '0;
  logic [READ_BITS-1:0] read_unknown = '0;
  integer samples = 0;

  function automatic logic [PORT_BITS-1:0] unknown_of(input logic [PORT_BITS-1:0] bits);
    for (int i = 0; i < PORT_BITS; i++) unknown_of[i] = bits[i] !== 1'b0 && bits[i] !== 1'b1;
  endfunction

  task automatic sample();
    port_unknown |= unknown_of({coarse, fine, prop, div_rst_n, locked, cal_fail, state, lol,
                                bias_en, dco_en});
    for (int address = 0; address < 8; address++) begin
      reg_addr = address[2:0];
      #0.1;
      for (int i = 0; i < 16; i++)
        if (reg_rdata[i] !== 1'b0 && reg_rdata[i] !== 1'b1) read_unknown[16 * address + i] = 1'b1;
    end
    reg_addr = 3'd0;
    samples++;
  endtask

  integer unknown_bits;

  initial begin
    // reset asserted with every input driven, then released between edges
    #2 rst_n = 1'b0;
    #20;
    sample();
    @(negedge clk) rst_n = 1'b1;

    // every output after the release, for 16 cycles
    repeat (16) begin
      @(negedge clk);
      #1 sample();
    end

    // a cold-start enable, then every output through the start and into the band search,
    // where the d8 and divided-clock domains first run
    @(negedge clk);
    reg_addr  = 3'd0;
    reg_wdata = 16'h0003;
    reg_we    = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
    repeat (260) begin
      @(negedge clk);
      #1 sample();
    end

    unknown_bits = 0;
    for (int i = 0; i < PORT_BITS; i++) unknown_bits += port_unknown[i];
    for (int i = 0; i < READ_BITS; i++) unknown_bits += read_unknown[i];
    $display("samples = %0d", samples);
    $display("checked_bits = %0d", PORT_BITS + READ_BITS);
    $display("reset_unknown_bits = %0d", unknown_bits);
    $finish;
  end

endmodule
