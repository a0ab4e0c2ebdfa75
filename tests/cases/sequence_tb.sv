`timescale 1ns / 1ps

module sequence_tb;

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
  wire         div_rst_n, locked, cal_fail, lol, bias_en, dco_en;
  wire  [2:0]  state;

  pll_ctrl dut (
      .clk(clk), .rst_n(rst_n), .early(early), .d8(d8), .div_out(div_out),
      .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
      .coarse(coarse), .fine(fine), .prop(prop), .div_rst_n(div_rst_n), .locked(locked),
      .cal_fail(cal_fail), .state(state), .lol(lol), .bias_en(bias_en), .dco_en(dco_en));

  always #5 clk = ~clk;

  // code register beside the banks
  logic [5:0] bank_coarse = 6'd0;
  logic       bank_div_rst_n = 1'b0;

  always @(posedge clk) begin
    bank_coarse    <= coarse;
    bank_div_rst_n <= div_rst_n;
  end

  // case file
  integer case_file, cycles = 0, top_count = -1, band_fall = 0, events = 0;
  integer event_cycle [64];
  string  event_kind [64];
  string  event_value [64];
  string  case_path, word, kind, value, comment;
  logic [15:0] setup [5];
  bit     have_setup = 0;

  function automatic logic [15:0] hex_word(input string text);
    logic [15:0] result;
    if (text.len() == 0 || text.len() > 4) $fatal(1, "bad hex word '%s'", text);
    for (int i = 0; i < text.len(); i++)
      if (!((text[i] >= "0" && text[i] <= "9") || (text[i] >= "a" && text[i] <= "f")))
        $fatal(1, "bad hex word '%s'", text);
    void'($sscanf(text, "%h", result));
    return result;
  endfunction

  function automatic integer number(input string text);
    integer result;
    if (text.len() == 0) $fatal(1, "missing number");
    for (int i = 0; i < text.len(); i++)
      if (!(text[i] >= "0" && text[i] <= "9")) $fatal(1, "bad number '%s'", text);
    void'($sscanf(text, "%d", result));
    return result;
  endfunction

  task automatic next_word(output string text);
    text = "";
    while ($fscanf(case_file, " %s", text) == 1) begin
      if (text.substr(0, 0) != "#") return;
      void'($fgets(comment, case_file));
      text = "";
    end
  endtask

  task automatic read_case();
    next_word(word);
    while (word != "") begin
      if (word == "setup") begin
        for (int i = 0; i < 5; i++) begin
          next_word(value);
          setup[i] = hex_word(value);
        end
        have_setup = 1;
      end else if (word == "dco") begin
        next_word(value);
        top_count = number(value);
        next_word(value);
        band_fall = number(value);
      end else if (word == "run") begin
        next_word(value);
        cycles = number(value);
      end else if (word == "at") begin
        if (events == 64) $fatal(1, "more than 64 events");
        next_word(value);
        event_cycle[events] = number(value);
        next_word(kind);
        next_word(value);
        if (!(kind == "early" && (value == "0" || value == "1" || value == "alternate"))
            && kind != "ctrl" && !(kind == "div" && (value == "0" || value == "1"))
            && !(kind == "late" && (value == "0" || value == "1")))
          $fatal(1, "unreadable event '%s %s'", kind, value);
        if (kind == "ctrl") void'(hex_word(value));
        event_kind[events] = kind;
        event_value[events] = value;
        events++;
      end else begin
        $fatal(1, "unreadable word '%s'", word);
      end
      next_word(word);
    end
    if (!have_setup) $fatal(1, "%s has no setup line", case_path);
    if (top_count < 0) $fatal(1, "%s has no dco line", case_path);
    if (cycles == 0) $fatal(1, "%s has no run line", case_path);
  endtask

  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk);
    reg_we    = 1'b0;
  endtask

  // one line for every cycle at which an output or COUNT changes
  string line, last_line = "";

  task automatic print_event(input integer cycle);
    reg_addr = 3'd7;
    #0.1;
    line = $sformatf("%0d %0d %b %b %b %b %b %b %0d", state, bank_coarse, bank_div_rst_n, locked,
                     lol, cal_fail, bias_en, dco_en, reg_rdata[12:0]);
    if (line != last_line) $display("event %0d %s", cycle, line);
    last_line = line;
  endtask

  // d8 edges of cycle n: count(band) over any 512 consecutive cycles, spread evenly
  function automatic integer d8_edges(input integer n, input integer band);
    integer count, whole, rest;
    count = top_count - band_fall * band;
    whole = count / 512;
    rest  = count % 512;
    return whole + ((n + 1) * rest / 512 - n * rest / 512);
  endfunction

  string  early_mode = "0";
  logic   divider_runs = 1'b1, late_start = 1'b0, released = 1'b0;
  integer edges;

  initial begin
    if (!$value$plusargs("case=%s", case_path)) $fatal(1, "no +case= file given");
    case_file = $fopen(case_path, "r");
    if (case_file == 0) $fatal(1, "cannot open %s", case_path);
    read_case();
    $fclose(case_file);

    #1;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    write_register(3'd1, setup[0]);
    write_register(3'd2, setup[1]);
    write_register(3'd3, setup[2]);
    write_register(3'd4, setup[3]);

    // a warm start is taken from manual codes
    if (setup[4][2]) write_register(3'd0, 16'h0001);
    @(posedge clk);
    #1;
    print_event(-1);

    // Cycle n ends on edge n, which takes the decision and any CTRL write of the cycle. Its d8
    // and div_out edges follow the codes of edge n - 1 and lie in the half cycle before edge n.
    for (integer n = 0; n <= cycles; n++) begin
      @(negedge clk);
      reg_we = 1'b0;
      if (n == 0) begin
        reg_addr  = 3'd0;
        reg_wdata = setup[4];
        reg_we    = 1'b1;
      end
      for (int i = 0; i < events; i++)
        if (event_cycle[i] == n) begin
          if (event_kind[i] == "early") early_mode = event_value[i];
          else if (event_kind[i] == "div") divider_runs = event_value[i] == "1";
          else if (event_kind[i] == "late") late_start = event_value[i] == "1";
          else begin
            reg_addr  = 3'd0;
            reg_wdata = hex_word(event_value[i]);
            reg_we    = 1'b1;
          end
        end
      early = early_mode == "alternate" ? n[0] : early_mode == "1";

      // a late divider gives no edge in its first cycle after release
      if (bank_div_rst_n && divider_runs && !(late_start && !released)) begin
        #0.2 div_out = 1'b1;
        #0.2 div_out = 1'b0;
      end
      released = bank_div_rst_n;
      edges = dco_en ? d8_edges(n, bank_coarse) : 0;
      if (edges > 9) $fatal(1, "%0d d8 edges in one cycle", edges);
      for (int i = 0; i < edges; i++) begin
        #0.15 d8 = 1'b1;
        #0.15 d8 = 1'b0;
      end
      @(posedge clk);
      #1;
      print_event(n);
    end
    $display("cycles = %0d", cycles);
    $finish;
  end

endmodule
