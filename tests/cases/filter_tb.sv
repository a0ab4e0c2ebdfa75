`timescale 1ns / 1ps

module filter_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        early = 1'b0;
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
      .clk(clk), .rst_n(rst_n), .early(early), .d8(1'b0), .div_out(div_out),
      .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
      .coarse(coarse), .fine(fine), .prop(prop), .div_rst_n(div_rst_n), .locked(locked),
      .cal_fail(cal_fail), .state(state), .lol(lol), .bias_en(bias_en), .dco_en(dco_en));

  always #5 clk = ~clk;

  // code register beside the banks
  logic [5:0] bank_coarse = 6'd0;
  logic [7:0] bank_fine = 8'd0;
  logic [7:0] bank_prop = 8'd0;
  logic       bank_div_rst_n = 1'b0;

  always @(posedge clk) begin
    bank_coarse    <= coarse;
    bank_fine      <= fine;
    bank_prop      <= prop;
    bank_div_rst_n <= div_rst_n;
  end

  // divided clock, one edge a cycle in the middle of it while the divider runs
  always @(negedge clk)
    if (bank_div_rst_n) begin
      #1 div_out = 1'b1;
      #1 div_out = 1'b0;
    end

  integer failures = 0;
  integer unknown_bits = 0;

  // GEAR_ACQ, GEAR_TRK, LOCK_CFG, MANUAL and CTRL of the case
  logic [15:0] setup [5];
  logic [15:0] control;
  logic        control_pending;

  task automatic count_unknown();
    logic [40:0] outputs;
    outputs = {coarse, fine, prop, div_rst_n, locked, cal_fail, state, lol, bias_en, dco_en,
               reg_rdata[10:0]};
    for (int i = 0; i < 41; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_bits++;
    for (int i = 11; i < 16; i++)
      if (reg_rdata[i] !== 1'b0 && reg_rdata[i] !== 1'b1) unknown_bits++;
  endtask

  task automatic sweep_unknown();
    for (int address = 0; address < 8; address++) begin
      reg_addr = address[2:0];
      #0.1;
      count_unknown();
    end
    reg_addr = 3'd0;
  endtask

  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk);
    reg_we    = 1'b0;
  endtask

  task automatic expect_register(input logic [2:0] address, input logic [15:0] expected);
    reg_addr = address;
    #0.1;
    if (reg_rdata !== expected) begin
      $display("register %0d reads %h, expected %h", address, reg_rdata, expected);
      failures++;
    end
  endtask

  task automatic print_row(input integer cycle, input string sign);
    $display("row %0d %s %0d %0d %h %0d %0d %0d", cycle, sign, bank_coarse, bank_fine, bank_prop,
             state, locked, bank_div_rst_n);
  endtask

  task automatic expect_manual(input logic [2:0] expected_state);
    @(posedge clk);
    #1;
    if (bank_coarse !== setup[3][5:0] || bank_fine !== setup[3][13:6] || bank_prop !== 8'h01
        || bank_div_rst_n !== 1'b0 || state !== expected_state || locked !== 1'b0) begin
      $display("state %0d: codes %0d %0d %h div_rst_n %b state %0d locked %b", expected_state,
               bank_coarse, bank_fine, bank_prop, bank_div_rst_n, state, locked);
      failures++;
    end
  endtask

  integer signs_file, cycle;
  string  signs_path, token, comment;

  function automatic logic [15:0] hex_word(input string word);
    logic [15:0] value;
    if (word.len() == 0 || word.len() > 4) $fatal(1, "bad setup word '%s'", word);
    for (int i = 0; i < word.len(); i++)
      if (!((word[i] >= "0" && word[i] <= "9") || (word[i] >= "a" && word[i] <= "f")
            || (word[i] >= "A" && word[i] <= "F")))
        $fatal(1, "bad setup word '%s'", word);
    void'($sscanf(word, "%h", value));
    return value;
  endfunction

  // next token of the signs file past any comment, or empty at its end
  task automatic next_token(output string word);
    word = "";
    while ($fscanf(signs_file, " %s", word) == 1) begin
      if (word.substr(0, 0) != "#") return;
      void'($fgets(comment, signs_file));
      word = "";
    end
  endtask

  initial begin
    if (!$value$plusargs("signs=%s", signs_path)) $fatal(1, "no +signs= file given");
    signs_file = $fopen(signs_path, "r");
    if (signs_file == 0) $fatal(1, "cannot open %s", signs_path);

    // asynchronous reset, before any clock edge
    #1;
    rst_n = 1'b0;
    #1;
    sweep_unknown();
    repeat (3) @(posedge clk);
    #1;
    sweep_unknown();

    // release on a falling edge, then the synchroniser
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    sweep_unknown();
    $display("reset_unknown_bits = %0d", unknown_bits);

    // reset values
    expect_register(3'd0, 16'h0000);
    expect_register(3'd1, 16'h0102);
    expect_register(3'd2, 16'h02c5);
    expect_register(3'd3, 16'h0085);
    expect_register(3'd4, 16'h2020);
    expect_register(3'd5, 16'h0000);
    expect_register(3'd6, 16'h2020);
    expect_register(3'd7, 16'h0000);

    // unused bits read 0
    write_register(3'd2, 16'hffff);
    expect_register(3'd2, 16'h07ff);
    write_register(3'd3, 16'hffff);
    expect_register(3'd3, 16'h03ff);

    // case setup
    next_token(token);
    if (token != "setup") $fatal(1, "%s does not begin with a setup line", signs_path);
    for (int i = 0; i < 5; i++) begin
      next_token(token);
      setup[i] = hex_word(token);
    end
    if ((setup[4] & 16'h0007) != 16'h0007) $fatal(1, "setup CTRL %h is no warm start", setup[4]);
    write_register(3'd0, 16'h0001);
    write_register(3'd1, setup[0]);
    write_register(3'd2, setup[1]);
    write_register(3'd3, setup[2]);
    write_register(3'd4, setup[3]);
    expect_register(3'd4, setup[3] & 16'h3fff);
    if (coarse !== setup[3][5:0] || fine !== setup[3][13:6] || prop !== 8'h01
        || div_rst_n !== 1'b0) begin
      $display("codes off: %0d %0d %h %b", coarse, fine, prop, div_rst_n);
      failures++;
    end

    // warm start
    @(negedge clk);
    control   = setup[4];
    reg_addr  = 3'd0;
    reg_wdata = control;
    reg_we    = 1'b1;
    @(posedge clk);
    #1;
    reg_we = 1'b0;
    print_row(-1, "-");
    @(posedge clk);
    #1;
    print_row(0, "-");

    // A hold, free, manual or auto line writes CTRL on the edge that reads the next decision,
    // so it acts from the decision after that one.
    cycle = 0;
    control_pending = 1'b0;
    next_token(token);
    while (token != "") begin
      if (token == "hold" || token == "free" || token == "manual" || token == "auto") begin
        if (token == "hold") control = control | 16'h0008;
        else if (token == "free") control = control & ~16'h0008;
        else if (token == "manual") control = control & ~16'h0002;
        else control = control | 16'h0002;
        control_pending = 1'b1;
      end else if (token == "0" || token == "1") begin
        cycle++;
        @(negedge clk);
        early = token == "1";
        if (control_pending) begin
          reg_addr  = 3'd0;
          reg_wdata = control;
          reg_we    = 1'b1;
        end
        @(posedge clk);
        #1;
        reg_we = 1'b0;
        control_pending = 1'b0;
        print_row(cycle, token);
      end else begin
        $fatal(1, "unreadable token '%s' after cycle %0d", token, cycle);
      end
      next_token(token);
    end
    $fclose(signs_file);
    if (cycle == 0) $fatal(1, "no signs read from %s", signs_path);
    if (control_pending) $fatal(1, "%s ends with a CTRL write", signs_path);

    // off, start and manual give the manual codes and hold the divider in reset
    write_register(3'd0, 16'h0000);
    expect_manual(3'd0);
    write_register(3'd0, 16'h0003);
    expect_manual(3'd2);
    write_register(3'd0, 16'h0001);
    expect_manual(3'd1);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
