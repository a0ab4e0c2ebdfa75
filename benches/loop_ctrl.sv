`timescale 1ns / 1ps

module loop_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic       d8,
    input  logic       div_out,
    output logic [5:0] coarse,
    output logic [7:0] fine,
    output logic [7:0] prop,
    output logic       div_rst_n,
    output logic       locked,
    output logic       cal_fail,
    output logic [2:0] state
);

  // start-up settings
  // units_per_lsb 0 keeps the eighth-LSB centres, as a GEAR_TRK word without the field does
  integer alpha_acq = 2, beta_acq = 16, alpha_trk = 5, beta_trk = 4, units_per_lsb = 0;
  integer window = 5, threshold = 8, coarse_start = 32, fine_start = 128, hold_cycles = 0;

  initial begin
    void'($value$plusargs("alpha_acq=%d", alpha_acq));
    void'($value$plusargs("beta_acq=%d", beta_acq));
    void'($value$plusargs("alpha_trk=%d", alpha_trk));
    void'($value$plusargs("beta_trk=%d", beta_trk));
    void'($value$plusargs("units_per_lsb=%d", units_per_lsb));
    if (units_per_lsb < 0 || units_per_lsb > 15)
      $fatal(1, "loop_ctrl: +units_per_lsb=%0d", units_per_lsb);
    void'($value$plusargs("window=%d", window));
    void'($value$plusargs("threshold=%d", threshold));
    void'($value$plusargs("coarse=%d", coarse_start));
    void'($value$plusargs("fine=%d", fine_start));
    void'($value$plusargs("hold=%d", hold_cycles));
    if (hold_cycles < 0 || hold_cycles > 60000) $fatal(1, "loop_ctrl: +hold=%0d", hold_cycles);
    $display({"loop_ctrl: gears %0d/%0d %0d/%0d units_per_lsb %0d window %0d threshold %0d ",
              "start %0d/%0d hold %0d"}, alpha_acq, beta_acq, alpha_trk, beta_trk, units_per_lsb,
             window, threshold, coarse_start, fine_start, hold_cycles);
  end

  // register master
  logic [15:0] sequence_step = 16'd0;
  logic [2:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_we;
  logic [15:0] reg_rdata;
  logic [5:0]  control_coarse;
  logic [7:0]  control_fine, control_prop;
  logic        control_div_rst_n, control_locked, control_cal_fail;
  logic [2:0]  control_state;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sequence_step <= 16'd0;
    else if (sequence_step != 16'hffff) sequence_step <= sequence_step + 16'd1;

  // The first write waits two cycles for the reset synchroniser inside pll_ctrl. MANUAL mode
  // comes before the warm start, which would otherwise pass through the 2 us oscillator start,
  // and GEAR_TRK is needed only once the loop tracks.
  always_comb begin
    reg_we    = 1'b1;
    reg_addr  = 3'd0;
    reg_wdata = 16'd0;
    if (sequence_step == 16'd2) begin
      reg_addr  = 3'd4;
      reg_wdata = 16'((fine_start & 255) << 6 | (coarse_start & 63));
    end else if (sequence_step == 16'd3) begin
      reg_addr  = 3'd1;
      reg_wdata = 16'((beta_acq & 31) << 4 | (alpha_acq & 15));
    end else if (sequence_step == 16'd4) begin
      reg_wdata = 16'h0001;
    end else if (sequence_step == 16'd5) begin
      reg_addr  = 3'd3;
      reg_wdata = 16'((threshold & 63) << 4 | (window & 15));
    end else if (sequence_step == 16'd6) begin
      reg_wdata = hold_cycles > 0 ? 16'h000f : 16'h0007;
    end else if (hold_cycles > 0 && sequence_step == 16'(6 + hold_cycles)) begin
      reg_wdata = 16'h0007;
    end else if (sequence_step == 16'(7 + hold_cycles)) begin
      reg_addr  = 3'd2;
      reg_wdata = 16'((units_per_lsb & 15) << 7 | (beta_trk & 7) << 4 | (alpha_trk & 15));
    end else begin
      reg_we = 1'b0;
    end
  end

  pll_ctrl control (
      .clk(clk), .rst_n(rst_n), .early(early), .d8(d8), .div_out(div_out),
      .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
      .coarse(control_coarse), .fine(control_fine), .prop(control_prop),
      .div_rst_n(control_div_rst_n), .locked(control_locked), .cal_fail(control_cal_fail),
      .state(control_state));

  // Present the start codes until MANUAL holds them, so the bank register keeps the preset
  // codes through reset instead of the reset value of MANUAL.
  always_comb
    if (sequence_step < 16'd3) begin
      coarse    = 6'(coarse_start);
      fine      = 8'(fine_start);
      prop      = 8'h01;
      div_rst_n = 1'b0;
      locked    = 1'b0;
      cal_fail  = 1'b0;
      state     = 3'd0;
    end else begin
      coarse    = control_coarse;
      fine      = control_fine;
      prop      = control_prop;
      div_rst_n = control_div_rst_n;
      locked    = control_locked;
      cal_fail  = control_cal_fail;
      state     = control_state;
    end

endmodule
