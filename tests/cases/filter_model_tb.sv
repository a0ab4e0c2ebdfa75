`timescale 1ns / 1ps

module filter_model_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        early = 1'b0;
  logic        d8 = 1'b0;
  logic        div_out = 1'b0;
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
  wire         lol, bias_en, dco_en;

  pll_ctrl dut (
      .clk(clk), .rst_n(rst_n), .early(early), .d8(d8), .div_out(div_out),
      .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
      .coarse(coarse), .fine(fine), .prop(prop), .div_rst_n(div_rst_n), .locked(locked),
      .cal_fail(cal_fail), .state(state), .lol(lol), .bias_en(bias_en), .dco_en(dco_en));

  always #5 clk = ~clk;

  integer      stimulus, scanned, cycle, sign, write, address, d8_edges, div_edges;
  logic [15:0] data;
  string       path;
  logic [5:0]  coarse_next;
  logic [7:0]  fine_next, prop_next;
  logic        div_rst_n_next;

  initial begin
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus= file given");
    stimulus = $fopen(path, "r");
    if (stimulus == 0) $fatal(1, "cannot open %s", path);

    // reset with a real edge, released on a falling edge, then the synchroniser
    #1;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);

    // One line a cycle: decision, write enable, address, data, then the d8 and div_out edges
    // that come before the edge reading the line. The edges are placed in the half cycle
    // before that edge, clear of both clock edges, so the synchronisers read them exactly.
    cycle = 0;
    while (!$feof(stimulus)) begin
      scanned = $fscanf(stimulus, " %d %d %d %h %d %d", sign, write, address, data, d8_edges,
                        div_edges);
      if (scanned == 6) begin
        if ($isunknown({sign, write, address, data}) || sign < 0 || sign > 1 || write < 0
            || write > 1 || address < 0 || address > 7)
          $fatal(1, "bad stimulus line %0d", cycle);
        if ($isunknown({d8_edges, div_edges}) || d8_edges < 0 || d8_edges > 8 || div_edges < 0
            || div_edges > 2)
          $fatal(1, "bad edge counts on stimulus line %0d", cycle);
        @(negedge clk);
        early     = sign[0];
        reg_we    = write[0];
        reg_addr  = address[2:0];
        reg_wdata = data;
        for (int i = 0; i < 2; i++)
          if (i < div_edges) begin
            #0.15 div_out = 1'b1;
            #0.15 div_out = 1'b0;
          end else begin
            #0.3;
          end
        for (int i = 0; i < 8; i++)
          if (i < d8_edges) begin
            #0.15 d8 = 1'b1;
            #0.15 d8 = 1'b0;
          end else begin
            #0.3;
          end
        #0.5;
        coarse_next    = coarse;
        fine_next      = fine;
        prop_next      = prop;
        div_rst_n_next = div_rst_n;
        @(posedge clk);
        #1;
        reg_addr = 3'd7;
        #0.1;
        $display("row %0d %0d %0d %h %b %0d %b %b %b %b %b %0d", cycle, coarse_next, fine_next,
                 prop_next, div_rst_n_next, state, locked, lol, cal_fail, bias_en, dco_en,
                 reg_rdata[12:0]);
        cycle++;
      end else if (scanned > 0 || !$feof(stimulus)) begin
        $fatal(1, "unreadable stimulus after line %0d", cycle);
      end
    end
    $fclose(stimulus);
    $display("cycles = %0d", cycle);
    $finish;
  end

endmodule
