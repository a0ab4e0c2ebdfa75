`timescale 1ns / 1ps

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
    output logic [2:0]  state
);

  localparam logic [2:0] STATE_OFF     = 3'd0;
  localparam logic [2:0] STATE_MANUAL  = 3'd1;
  localparam logic [2:0] STATE_START   = 3'd2;
  localparam logic [2:0] STATE_ACQUIRE = 3'd3;
  localparam logic [2:0] STATE_TRACK   = 3'd4;

  localparam logic [2:0] ADDR_CTRL     = 3'd0;
  localparam logic [2:0] ADDR_GEAR_ACQ = 3'd1;
  localparam logic [2:0] ADDR_GEAR_TRK = 3'd2;
  localparam logic [2:0] ADDR_LOCK_CFG = 3'd3;
  localparam logic [2:0] ADDR_MANUAL   = 3'd4;
  localparam logic [2:0] ADDR_STATUS   = 3'd5;
  localparam logic [2:0] ADDR_CODES    = 3'd6;
  localparam logic [2:0] ADDR_COUNT    = 3'd7;

  localparam int RUN_LIMIT = 16;

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // register file
  logic       ctrl_en, ctrl_auto, ctrl_warm, ctrl_hold;
  logic [3:0] acq_alpha;
  logic [4:0] acq_beta;
  logic [3:0] trk_alpha;
  logic [2:0] trk_beta;
  logic [3:0] lock_window;
  logic [5:0] lock_threshold;
  logic [5:0] manual_coarse;
  logic [7:0] manual_fine;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      {ctrl_hold, ctrl_warm, ctrl_auto, ctrl_en} <= 4'b0000;
      acq_alpha      <= 4'd2;
      acq_beta       <= 5'd16;
      trk_alpha      <= 4'd5;
      trk_beta       <= 3'd4;
      lock_window    <= 4'd5;
      lock_threshold <= 6'd8;
      manual_coarse  <= 6'd32;
      manual_fine    <= 8'd128;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CTRL:     {ctrl_hold, ctrl_warm, ctrl_auto, ctrl_en} <= reg_wdata[3:0];
        ADDR_GEAR_ACQ: {acq_beta, acq_alpha} <= reg_wdata[8:0];
        ADDR_GEAR_TRK: {trk_beta, trk_alpha} <= reg_wdata[6:0];
        ADDR_LOCK_CFG: {lock_threshold, lock_window} <= reg_wdata[9:0];
        ADDR_MANUAL:   {manual_fine, manual_coarse} <= reg_wdata[13:0];
        default: ;
      endcase
    end

  // loop state
  logic [2:0]         state_q;
  logic [1:0]         stage;
  logic               locked_q;
  logic               entry_q;
  logic [19:0]        integral;
  logic [5:0]         coarse_q;
  logic [7:0]         fine_q;
  logic [15:0]        window_count;
  logic signed [16:0] sign_sum;
  logic [4:0]         run_length;
  logic               run_too_long;
  logic               last_early;
  logic [24:0]        code_sum;

  // filter arithmetic
  logic [4:0]         stage_beta, following_beta;
  logic [4:0]         stage_alpha;
  logic [3:0]         alpha;
  logic [12:0]        step;
  logic signed [21:0] integral_moved;
  logic [19:0]        integral_low, integral_high, integral_inside, integral_filtered;
  logic [7:0]         integer_part, integer_held;
  logic [3:0]         track_beta;

  // acquisition stage k: beta >> 2k, alpha + 2k saturated at 12
  assign stage_beta     = acq_beta >> {stage, 1'b0};
  assign following_beta = acq_beta >> ({stage, 1'b0} + 3'd2);
  assign stage_alpha    = {1'b0, acq_alpha} + {2'd0, stage, 1'b0};

  // An alpha above 12 still gives no integral step, in every stage.
  assign alpha = (state_q == STATE_TRACK) ? trk_alpha
               : (acq_alpha > 4'd12)      ? acq_alpha
               : (stage_alpha > 5'd12)    ? 4'd12 : stage_alpha[3:0];
  assign step  = 13'h1000 >> alpha;
  assign integral_moved = early ? $signed({2'b00, integral}) + $signed({9'd0, step})
                                : $signed({2'b00, integral}) - $signed({9'd0, step});
  assign integral_low  = {3'd0, acq_beta, 12'd0};
  assign integral_high = {8'd255 - {3'd0, acq_beta}, 12'd0};
  assign integral_inside = integral_moved[19:0];

  always_comb
    if (integral_moved < $signed({2'b00, integral_low})) integral_filtered = integral_low;
    else if (integral_moved > $signed({2'b00, integral_high})) integral_filtered = integral_high;
    else integral_filtered = integral_inside;

  assign integer_part = integral_filtered[19:12];
  assign integer_held = integral[19:12];

  // One unit either side is all that the 8-unit bank holds around the outer centres 1 and 7,
  // so GEAR_TRK.beta saturates here and reads back as written.
  assign track_beta = {3'd0, |trk_beta};

  // mean code of the lock window
  logic [9:0]  code_applied;
  logic [24:0] code_sum_next;
  logic [34:0] mean_wide;
  logic [19:0] mean_code, integral_mean;
  logic [7:0]  integer_mean;

  assign code_applied  = {fine_q, integral[11:10]};
  assign code_sum_next = code_sum + {15'd0, code_applied};
  assign mean_wide     = {code_sum_next, 10'd0} >> lock_window;

  // The bank centre 1 + 2q stands for q/4 + 1/8 LSB, so half a quarter LSB (512) is added.
  // Without it the new integral sits an eighth of an LSB below the mean frequency applied.
  assign mean_code = mean_wide[19:0] + 20'd512;

  always_comb
    if (mean_code < integral_low) integral_mean = integral_low;
    else if (mean_code > integral_high) integral_mean = integral_high;
    else integral_mean = mean_code;

  assign integer_mean = integral_mean[19:12];

  // proportional bank, centred on the top two fraction bits of the integral
  logic [3:0] centre_held, centre_filtered, centre_mean;

  assign centre_held     = {1'b0, integral[11:10], 1'b1};
  assign centre_filtered = {1'b0, integral_filtered[11:10], 1'b1};
  assign centre_mean     = {1'b0, integral_mean[11:10], 1'b1};

  // lock detector arithmetic
  logic [15:0]        window_last;
  logic [4:0]         run_next;
  logic               run_too_long_next;
  logic signed [16:0] sign_sum_next;
  logic [16:0]        sign_sum_size;
  logic               window_done, window_passed;

  assign window_last       = (16'd1 << lock_window) - 16'd1;
  assign run_next          = (run_length != 5'd0 && early == last_early)
                             ? ((run_length > 5'(RUN_LIMIT)) ? run_length : run_length + 5'd1)
                             : 5'd1;
  assign run_too_long_next = run_too_long || run_next > 5'(RUN_LIMIT);
  assign sign_sum_next     = early ? sign_sum + 17'sd1 : sign_sum - 17'sd1;
  assign sign_sum_size     = sign_sum_next[16] ? 17'(-sign_sum_next) : 17'(sign_sum_next);
  assign window_done       = window_count == window_last;
  assign window_passed     = sign_sum_size <= {11'd0, lock_threshold} && !run_too_long_next;

  // next state and codes
  logic [2:0]  state_next;
  logic [1:0]  stage_next;
  logic        locked_next;
  logic [19:0] integral_next;
  logic [5:0]  coarse_next;
  logic [7:0]  fine_next;
  logic [3:0]  prop_units;
  logic        divider_run;
  logic        detector_clear, detector_count;

  always_comb begin
    state_next     = state_q;
    stage_next     = 2'd0;
    locked_next    = locked_q;
    integral_next  = integral;
    coarse_next    = manual_coarse;
    fine_next      = manual_fine;
    prop_units     = 4'd1;
    detector_clear = 1'b0;
    detector_count = 1'b0;

    if (!ctrl_en) begin
      state_next  = STATE_OFF;
      locked_next = 1'b0;
    end else if (!ctrl_auto) begin
      state_next  = STATE_MANUAL;
      locked_next = 1'b0;
    end else begin
      case (state_q)
        STATE_OFF, STATE_MANUAL:
          if (ctrl_warm) begin
            state_next     = STATE_ACQUIRE;
            integral_next  = {manual_fine, 12'd0};
            detector_clear = 1'b1;
          end else begin
            state_next = STATE_START;
          end

        STATE_ACQUIRE, STATE_TRACK: begin
          coarse_next = coarse_q;
          stage_next  = stage;
          // The first decision after entry was taken while the divider was still in reset,
          // so that cycle is held like CTRL.hold.
          if (ctrl_hold || entry_q) begin
            fine_next  = integer_held;
            prop_units = centre_held;
          end else if (state_q == STATE_TRACK) begin
            integral_next = integral_filtered;
            fine_next     = integer_part;
            prop_units    = early ? centre_filtered + track_beta : centre_filtered - track_beta;
          end else if (window_done && window_passed && following_beta != 5'd0) begin
            stage_next     = stage + 2'd1;
            integral_next  = integral_mean;
            fine_next      = early ? integer_mean + {3'd0, following_beta}
                                   : integer_mean - {3'd0, following_beta};
            prop_units     = centre_mean;
            detector_count = 1'b1;
          end else if (window_done && window_passed) begin
            state_next     = STATE_TRACK;
            stage_next     = 2'd0;
            locked_next    = 1'b1;
            integral_next  = integral_mean;
            fine_next      = integer_mean;
            prop_units     = early ? centre_mean + track_beta : centre_mean - track_beta;
            detector_count = 1'b1;
          end else begin
            integral_next  = integral_filtered;
            fine_next      = early ? integer_part + {3'd0, stage_beta}
                                   : integer_part - {3'd0, stage_beta};
            prop_units     = centre_filtered;
            detector_count = 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

  // divider released in the filter states
  always_comb
    case (state_next)
      STATE_ACQUIRE, STATE_TRACK: divider_run = 1'b1;
      default:                    divider_run = 1'b0;
    endcase

  // The codes and the divider reset leave as the next state, so the register beside the banks
  // is their only register. early reaches them from the falling-edge capture flop: a half-cycle
  // path.
  assign coarse    = coarse_next;
  assign fine      = fine_next;
  assign prop      = ~(8'hff << prop_units);
  assign div_rst_n = divider_run;

  // state registers
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state_q  <= STATE_OFF;
      stage    <= 2'd0;
      locked_q <= 1'b0;
      entry_q  <= 1'b0;
      integral <= {8'd128, 12'd0};
      coarse_q <= 6'd32;
      fine_q   <= 8'd128;
    end else begin
      state_q  <= state_next;
      stage    <= stage_next;
      locked_q <= locked_next;
      entry_q  <= state_next == STATE_ACQUIRE && state_q != STATE_ACQUIRE;
      integral <= integral_next;
      coarse_q <= coarse_next;
      fine_q   <= fine_next;
    end

  // lock detector
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      window_count <= 16'd0;
      sign_sum     <= 17'sd0;
      run_length   <= 5'd0;
      run_too_long <= 1'b0;
      last_early   <= 1'b0;
      code_sum     <= 25'd0;
    end else if (detector_clear) begin
      window_count <= 16'd0;
      sign_sum     <= 17'sd0;
      run_length   <= 5'd0;
      run_too_long <= 1'b0;
      code_sum     <= 25'd0;
    end else if (detector_count) begin
      last_early <= early;
      run_length <= run_next;
      if (window_done) begin
        window_count <= 16'd0;
        sign_sum     <= 17'sd0;
        run_too_long <= 1'b0;
        code_sum     <= 25'd0;
      end else begin
        window_count <= window_count + 16'd1;
        sign_sum     <= sign_sum_next;
        run_too_long <= run_too_long_next;
        code_sum     <= code_sum_next;
      end
    end

  assign locked   = locked_q;
  assign cal_fail = 1'b0;
  assign state    = state_q;

  // register read
  always_comb
    case (reg_addr)
      ADDR_CTRL:     reg_rdata = {12'd0, ctrl_hold, ctrl_warm, ctrl_auto, ctrl_en};
      ADDR_GEAR_ACQ: reg_rdata = {7'd0, acq_beta, acq_alpha};
      ADDR_GEAR_TRK: reg_rdata = {9'd0, trk_beta, trk_alpha};
      ADDR_LOCK_CFG: reg_rdata = {6'd0, lock_threshold, lock_window};
      ADDR_MANUAL:   reg_rdata = {2'd0, manual_fine, manual_coarse};
      ADDR_STATUS:   reg_rdata = {10'd0, state_q, cal_fail, 1'b0, locked_q};
      ADDR_CODES:    reg_rdata = {2'd0, fine_q, coarse_q};
      ADDR_COUNT:    reg_rdata = 16'd0;
      default:       reg_rdata = 16'd0;
    endcase

endmodule
