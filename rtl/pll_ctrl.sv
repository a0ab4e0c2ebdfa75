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
    output logic [2:0]  state,
    output logic        lol,
    output logic        bias_en,
    output logic        dco_en
);

  localparam logic [2:0] STATE_OFF     = 3'd0;
  localparam logic [2:0] STATE_MANUAL  = 3'd1;
  localparam logic [2:0] STATE_START   = 3'd2;
  localparam logic [2:0] STATE_ACQUIRE = 3'd3;
  localparam logic [2:0] STATE_TRACK   = 3'd4;
  localparam logic [2:0] STATE_SEARCH  = 3'd5;
  localparam logic [2:0] STATE_FAIL    = 3'd6;

  localparam logic [2:0] ADDR_CTRL     = 3'd0;
  localparam logic [2:0] ADDR_GEAR_ACQ = 3'd1;
  localparam logic [2:0] ADDR_GEAR_TRK = 3'd2;
  localparam logic [2:0] ADDR_LOCK_CFG = 3'd3;
  localparam logic [2:0] ADDR_MANUAL   = 3'd4;
  localparam logic [2:0] ADDR_STATUS   = 3'd5;
  localparam logic [2:0] ADDR_CODES    = 3'd6;
  localparam logic [2:0] ADDR_COUNT    = 3'd7;

  localparam int RUN_LIMIT = 16;

  // tracking-gear lock test, and the wait after every gear change
  localparam int TRACK_WINDOW    = 256;
  localparam int TRACK_THRESHOLD = 96;
  localparam int TRACK_RUN_LIMIT = 64;
  localparam int GEAR_WAIT       = 64;

  // sequencer, in reference cycles
  localparam int BIAS_CYCLES   = 100;
  localparam int START_CYCLES  = 200;
  localparam int SEARCH_SETTLE = 16;
  localparam int SEARCH_WINDOW = 512;
  localparam int SEARCH_DRAIN  = 4;
  localparam int SEARCH_READ   = SEARCH_SETTLE + SEARCH_WINDOW + SEARCH_DRAIN - 1;
  localparam int SEARCH_TARGET = 2048;

  // fine codes a count of the search, taken the same at every corner
  localparam int COUNT_SLOPE = 24;

  // counts from the target beyond which the fine range cannot reach
  localparam int REACH_COUNTS = 8;

  // band move, calibration failure and relock
  localparam int MOVE_OCCUPANCY = 48;
  localparam int TRACK_OCCUPANCY = 16;
  localparam int MOVE_LIMIT     = 2;
  localparam int ACQUIRE_LIMIT  = 2000;
  localparam int RELOCK_CYCLES  = 100000;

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
  logic [3:0] trk_units;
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
      // Five units an LSB stays monotonic for any unit below a quarter of an LSB, which
      // covers the resized unit of about a sixth and the eighth-LSB unit before it.
      trk_units      <= 4'd5;
      lock_window    <= 4'd5;
      lock_threshold <= 6'd8;
      manual_coarse  <= 6'd32;
      manual_fine    <= 8'd128;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CTRL:     {ctrl_hold, ctrl_warm, ctrl_auto, ctrl_en} <= reg_wdata[3:0];
        ADDR_GEAR_ACQ: {acq_beta, acq_alpha} <= reg_wdata[8:0];
        ADDR_GEAR_TRK: {trk_units, trk_beta, trk_alpha} <= reg_wdata[10:0];
        ADDR_LOCK_CFG: {lock_threshold, lock_window} <= reg_wdata[9:0];
        ADDR_MANUAL:   {manual_fine, manual_coarse} <= reg_wdata[13:0];
        default: ;
      endcase
    end

  // loop state
  logic [2:0]         state_q;
  logic [1:0]         stage;
  logic               locked_q;
  logic               lol_q;
  logic               entry_q;
  logic [19:0]        integral;
  logic [5:0]         coarse_q;
  logic [7:0]         fine_q;
  logic [15:0]        window_count;
  logic signed [16:0] sign_sum;
  logic [6:0]         run_length;
  logic               run_too_long;
  logic               last_early;
  logic [26:0]        code_sum;
  logic               first_window;
  logic [6:0]         gear_wait;
  logic               counting;
  logic signed [1:0]  count_error;

  // sequencer state
  logic [10:0]        timer;
  logic [2:0]         search_step;
  logic [5:0]         search_code;
  logic [5:0]         search_band;
  logic [12:0]        search_first;
  logic [12:0]        count_q;
  logic               gate_q;
  logic [1:0]         moves;
  logic [5:0]         move_window;
  logic [6:0]         clamp_low, clamp_high;
  logic [16:0]        loss_timer;
  logic               bias_en_q, dco_en_q;

  // d8 counter, in its own domain
  logic [1:0]         gate_sync;
  logic               gate_last;
  logic [12:0]        d8_count;

  always_ff @(posedge d8 or negedge reset_n)
    if (!reset_n) begin
      gate_sync <= 2'b00;
      gate_last <= 1'b0;
      d8_count  <= 13'd0;
    end else begin
      gate_sync <= {gate_sync[0], gate_q};
      gate_last <= gate_sync[1];
      if (gate_sync[1]) d8_count <= (gate_last ? d8_count : 13'd0) + 13'd1;
    end

  // div_out count, Gray coded in its own domain
  logic [15:0] div_binary, div_gray;

  always_ff @(posedge div_out or negedge reset_n)
    if (!reset_n) begin
      div_binary <= 16'd0;
      div_gray   <= 16'd0;
    end else begin
      div_binary <= div_binary + 16'd1;
      div_gray   <= (div_binary + 16'd1) ^ ((div_binary + 16'd1) >> 1);
    end

  // The Gray count changes one bit an edge, so a sample taken during a change reads the old or
  // the new count and the two-flop synchroniser is safe for the whole word.
  logic [15:0] div_sync_first, div_sync, div_seen, div_last, div_window;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      div_sync_first <= 16'd0;
      div_sync       <= 16'd0;
    end else begin
      div_sync_first <= div_gray;
      div_sync       <= div_sync_first;
    end

  assign div_seen[15] = div_sync[15];

  for (genvar i = 14; i >= 0; i--) begin : gray_binary
    assign div_seen[i] = div_seen[i + 1] ^ div_sync[i];
  end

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

  // The centres span units_per_lsb - 1 units above beta, so 2 beta + units_per_lsb - 1 must
  // stay within the 8-unit bank. A units_per_lsb above 7 leaves no room for one unit either
  // side and is used as 7. A units_per_lsb of 0 keeps the eighth-LSB bank's centres 1 + 2q
  // with beta 1, so a GEAR_TRK write without the field leaves the gear as it was; those
  // centres fall back at every carry with a unit above an eighth of an LSB. Both fields read
  // back as written.
  logic [2:0] units_used, beta_room;

  assign units_used = trk_units[3] ? 3'd7 : trk_units[2:0];
  assign beta_room  = (units_used == 3'd0) ? 3'd1 : 3'(4'd9 - {1'b0, units_used} >> 1);
  assign track_beta = {1'b0, (trk_beta > beta_room) ? beta_room : trk_beta};

  // mean code of the lock window
  logic [11:0] code_applied;
  logic [26:0] code_sum_next;
  logic [34:0] mean_wide;
  logic [19:0] mean_code, integral_mean;
  logic [7:0]  integer_mean;

  assign code_applied  = {fine_q, integral[11:8]};
  assign code_sum_next = code_sum + {15'd0, code_applied};
  assign mean_wide     = {code_sum_next, 8'd0} >> lock_window;

  // The fraction stands for the centre's offset above beta units to within half a unit, so
  // the mean of fine plus fraction is the integral that applies the same mean frequency.
  // Half a sixteenth (128) undoes the truncation of the fraction.
  assign mean_code = mean_wide[19:0] + 20'd128;

  always_comb
    if (mean_code < integral_low) integral_mean = integral_low;
    else if (mean_code > integral_high) integral_mean = integral_high;
    else integral_mean = mean_code;

  assign integer_mean = integral_mean[19:12];

  // proportional bank, centred floor(fraction x units_per_lsb) units above beta
  logic [3:0] centre_held, centre_filtered, centre_mean;

  function automatic logic [3:0] centre_of(input logic [11:0] fraction,
                                           input logic [2:0] units, input logic [3:0] beta);
    logic [14:0] scaled;
    scaled = fraction * units;
    if (units == 3'd0) centre_of = {1'b0, fraction[11:10], 1'b1};
    else centre_of = beta + {1'b0, scaled[14:12]};
  endfunction

  assign centre_held     = centre_of(integral[11:0], units_used, track_beta);
  assign centre_filtered = centre_of(integral_filtered[11:0], units_used, track_beta);
  assign centre_mean     = centre_of(integral_mean[11:0], units_used, track_beta);

  // lock detector arithmetic
  logic               tracking;
  logic [15:0]        window_last, div_expected, div_total, div_error;
  logic [6:0]         run_limit, run_next;
  logic               run_too_long_next;
  logic signed [16:0] sign_sum_next;
  logic [16:0]        sign_sum_size, sign_limit;
  logic               count_passed, window_done, window_passed;

  assign tracking          = state_q == STATE_TRACK;
  assign window_last       = tracking ? 16'(TRACK_WINDOW - 1) : (16'd1 << lock_window) - 16'd1;
  assign run_limit         = tracking ? 7'(TRACK_RUN_LIMIT) : 7'(RUN_LIMIT);
  assign sign_limit        = tracking ? 17'(TRACK_THRESHOLD) : {11'd0, lock_threshold};
  assign run_next          = (run_length != 7'd0 && early == last_early)
                             ? ((run_length > run_limit) ? run_length : run_length + 7'd1)
                             : 7'd1;
  assign run_too_long_next = run_too_long || run_next > run_limit;
  assign sign_sum_next     = early ? sign_sum + 17'sd1 : sign_sum - 17'sd1;
  assign sign_sum_size     = sign_sum_next[16] ? 17'(-sign_sum_next) : 17'(sign_sum_next);
  assign window_done       = window_count == window_last;

  // The synchroniser delays the count by two cycles, so the first window after the divider's
  // release spans one cycle of reset and expects one edge less.
  assign div_total     = div_window + div_seen - div_last;
  assign div_expected  = window_last + {15'd0, !first_window};
  assign div_error     = div_total - div_expected;
  assign count_passed  = div_error == 16'd0 || div_error == 16'd1 || div_error == 16'hffff;

  // In acquisition the edge count must also hold within one edge summed over every window
  // since the entry, so that a loop slipping a cycle every window or two cannot lock.
  logic signed [16:0] count_error_next;
  logic               count_held;

  assign count_error_next = $signed({{15{count_error[1]}}, count_error})
                            + $signed({div_error[15], div_error});
  assign count_held       = count_error_next >= -17'sd1 && count_error_next <= 17'sd1;
  assign window_passed    = sign_sum_size <= sign_limit && !run_too_long_next && count_passed
                            && (tracking || count_held);

  // band search arithmetic
  logic [5:0]  search_bit, search_kept, search_other, search_nearer;
  logic [12:0] search_error, first_error;
  logic        search_fast;

  assign search_bit    = 6'd32 >> search_step;
  assign search_fast   = d8_count > 13'(SEARCH_TARGET);
  assign search_kept   = search_fast ? search_code : search_code & ~search_bit;
  assign search_other  = !search_fast ? search_code - 6'd1
                       : (search_code == 6'd63) ? 6'd62 : search_code + 6'd1;
  assign search_error  = search_fast ? d8_count - 13'(SEARCH_TARGET)
                                     : 13'(SEARCH_TARGET) - d8_count;
  assign first_error   = (search_first > 13'(SEARCH_TARGET)) ? search_first - 13'(SEARCH_TARGET)
                                                             : 13'(SEARCH_TARGET) - search_first;
  assign search_nearer = search_error < first_error ? search_code : search_band;

  // band move arithmetic
  logic       at_low, at_high, move_done, move_low, move_high, move_failed;
  logic [6:0] clamp_low_next, clamp_high_next, occupancy;
  logic [5:0] move_band;

  assign at_low          = integral_filtered == integral_low;
  assign at_high         = integral_filtered == integral_high;
  assign clamp_low_next  = clamp_low + {6'd0, at_low};
  assign clamp_high_next = clamp_high + {6'd0, at_high};
  assign move_done       = move_window == 6'd63;
  assign occupancy       = tracking ? 7'(TRACK_OCCUPANCY) : 7'(MOVE_OCCUPANCY);
  assign move_low        = move_done && clamp_low_next >= occupancy;
  assign move_high       = move_done && clamp_high_next >= occupancy;
  assign move_failed     = moves == 2'(MOVE_LIMIT) || (move_high && coarse_q == 6'd63)
                           || (move_low && coarse_q == 6'd0);
  assign move_band       = (move_high && coarse_q != 6'd63) ? coarse_q + 6'd1
                         : (move_low && coarse_q != 6'd0)   ? coarse_q - 6'd1 : coarse_q;

  // integral at acquisition entry, from the count of the band kept or moved to
  logic [12:0]        kept_count;
  logic signed [19:0] preset_code;
  logic [7:0]         preset_integer;
  logic [19:0]        preset;

  assign kept_count  = (counting || search_code != search_band) ? count_q : search_first;
  assign preset_code = 20'sd128 + 20'(COUNT_SLOPE)
                       * ($signed({7'd0, kept_count}) - 20'(SEARCH_TARGET));
  assign preset_integer = (preset_code < $signed({15'd0, acq_beta})) ? {3'd0, acq_beta}
                        : (preset_code > $signed(20'd255 - {15'd0, acq_beta}))
                          ? 8'd255 - {3'd0, acq_beta} : preset_code[7:0];
  assign preset         = {preset_integer, 12'd0};

  // a band that the fine range cannot bring to the target is left before acquisition
  logic       reach_fast, reach_slow, reach_out, end_band;
  logic [5:0] reach_band;

  assign reach_fast = kept_count > 13'(SEARCH_TARGET + REACH_COUNTS);
  assign reach_slow = kept_count < 13'(SEARCH_TARGET - REACH_COUNTS);
  assign reach_out  = reach_fast || reach_slow;
  assign end_band   = (reach_fast && coarse_q == 6'd63) || (reach_slow && coarse_q == 6'd0);
  assign reach_band = reach_fast ? ((coarse_q == 6'd63) ? 6'd63 : coarse_q + 6'd1)
                                 : ((coarse_q == 6'd0) ? 6'd0 : coarse_q - 6'd1);


  // next state and codes
  logic [2:0]  state_next;
  logic [1:0]  stage_next;
  logic        locked_next, lol_next;
  logic [19:0] integral_next;
  logic [5:0]  coarse_next;
  logic [7:0]  fine_next;
  logic [3:0]  prop_units;
  logic        divider_run, handover;
  logic        detector_clear, detector_count, window_fresh;
  logic [6:0]  gear_wait_next;
  logic        counting_next;
  logic [10:0] timer_next;
  logic [2:0]  search_step_next;
  logic [5:0]  search_code_next, search_band_next;
  logic [12:0] search_first_next, count_next;
  logic [1:0]  moves_next;
  logic [5:0]  move_window_next;
  logic [6:0]  clamp_low_kept, clamp_high_kept;
  logic [16:0] loss_timer_next;

  always_comb begin
    state_next        = state_q;
    stage_next        = 2'd0;
    locked_next       = locked_q;
    lol_next          = lol_q;
    integral_next     = integral;
    coarse_next       = manual_coarse;
    fine_next         = manual_fine;
    prop_units        = 4'd1;
    handover          = 1'b0;
    detector_clear    = 1'b0;
    detector_count    = 1'b0;
    window_fresh      = 1'b0;
    gear_wait_next    = gear_wait;
    counting_next     = 1'b0;
    timer_next        = timer;
    search_step_next  = search_step;
    search_code_next  = search_code;
    search_band_next  = search_band;
    search_first_next = search_first;
    count_next        = count_q;
    moves_next        = moves;
    move_window_next  = move_window;
    clamp_low_kept    = clamp_low;
    clamp_high_kept   = clamp_high;
    loss_timer_next   = 17'd0;

    if (!ctrl_en) begin
      state_next  = STATE_OFF;
      locked_next = 1'b0;
      lol_next    = 1'b0;
    end else if (!ctrl_auto) begin
      state_next  = STATE_MANUAL;
      locked_next = 1'b0;
      lol_next    = 1'b0;
    end else begin
      case (state_q)
        // A warm start from OFF passes through the bias and DCO start first.
        STATE_OFF, STATE_MANUAL:
          if (ctrl_warm && state_q == STATE_MANUAL) begin
            state_next     = STATE_ACQUIRE;
            integral_next  = {manual_fine, 12'd0};
            prop_units     = track_beta;
            detector_clear = 1'b1;
            window_fresh   = 1'b1;
            gear_wait_next = 7'd0;
            timer_next     = 11'd0;
            moves_next     = 2'd0;
            move_window_next = 6'd0;
            clamp_low_kept   = 7'd0;
            clamp_high_kept  = 7'd0;
          end else begin
            state_next = STATE_START;
            timer_next = 11'd0;
          end

        STATE_START:
          if (timer == 11'(START_CYCLES - 1) && ctrl_warm) begin
            state_next       = STATE_ACQUIRE;
            integral_next    = {manual_fine, 12'd0};
            prop_units       = track_beta;
            detector_clear   = 1'b1;
            window_fresh     = 1'b1;
            gear_wait_next   = 7'd0;
            timer_next       = 11'd0;
            moves_next       = 2'd0;
            move_window_next = 6'd0;
            clamp_low_kept   = 7'd0;
            clamp_high_kept  = 7'd0;
          end else if (timer == 11'(START_CYCLES - 1)) begin
            state_next       = STATE_SEARCH;
            timer_next       = 11'd0;
            search_step_next = 3'd0;
            search_code_next = 6'd32;
            coarse_next      = 6'd32;
            fine_next        = 8'd128;
          end else begin
            timer_next = timer + 11'd1;
          end

        STATE_SEARCH: begin
          coarse_next = search_code;
          fine_next   = 8'd128;
          timer_next  = timer + 11'd1;
          if (search_step == 3'd7 && end_band) begin
            state_next  = STATE_FAIL;
            coarse_next = reach_band;
            fine_next   = 8'd128;
          end else if (search_step == 3'd7 && reach_out) begin
            state_next     = STATE_ACQUIRE;
            coarse_next    = reach_band;
            integral_next  = {8'd128, 12'd0};
            fine_next      = 8'd128;
            counting_next  = 1'b1;
            detector_clear = 1'b1;
            timer_next     = 11'd0;
            moves_next     = 2'd1;
          end else if (search_step == 3'd7) begin
            state_next       = STATE_ACQUIRE;
            integral_next    = preset;
            detector_clear   = 1'b1;
            window_fresh     = 1'b1;
            gear_wait_next   = 7'd0;
            timer_next       = 11'd0;
            moves_next       = 2'd0;
            move_window_next = 6'd0;
            clamp_low_kept   = 7'd0;
            clamp_high_kept  = 7'd0;
          end else if (timer == 11'(SEARCH_READ)) begin
            timer_next       = 11'd0;
            search_step_next = search_step + 3'd1;
            // d8_count stopped at least two d8 edges ago, so its bits are taken without a
            // synchroniser and the path is false in the flow.
            count_next       = d8_count;
            if (search_step < 3'd5) begin
              search_code_next = search_kept | (search_bit >> 1);
            end else if (search_step == 3'd5) begin
              search_band_next  = search_code;
              search_first_next = d8_count;
              search_code_next  = search_other;
            end else begin
              // the divider is reset for this one cycle and released on entry
              search_code_next = search_nearer;
              handover         = 1'b1;
            end
            coarse_next = search_code_next;
          end
        end

        STATE_ACQUIRE, STATE_TRACK: begin
          coarse_next = coarse_q;
          stage_next  = stage;
          if (loss_timer != 17'd0 && loss_timer != 17'(RELOCK_CYCLES))
            loss_timer_next = loss_timer + 17'd1;

          // After a band move the new band is counted as in the search, and acquisition starts
          // again from the count with the divider reset for one cycle.
          if (counting) begin
            fine_next  = 8'd128;
            timer_next = timer + 11'd1;
            if (timer == 11'(SEARCH_READ)) begin
              count_next    = d8_count;
              handover      = 1'b1;
              counting_next = 1'b1;
            end else if (timer == 11'(SEARCH_READ + 1)
                         && (end_band || (reach_out && moves == 2'(MOVE_LIMIT)))) begin
              state_next  = STATE_FAIL;
              coarse_next = reach_band;
            end else if (timer == 11'(SEARCH_READ + 1) && reach_out) begin
              coarse_next    = reach_band;
              integral_next  = {8'd128, 12'd0};
              counting_next  = 1'b1;
              detector_clear = 1'b1;
              timer_next     = 11'd0;
              moves_next     = moves + 2'd1;
            end else if (timer == 11'(SEARCH_READ + 1)) begin
              integral_next    = preset;
              detector_clear   = 1'b1;
              window_fresh     = 1'b1;
              gear_wait_next   = 7'd0;
              timer_next       = 11'd0;
              move_window_next = 6'd0;
              clamp_low_kept   = 7'd0;
              clamp_high_kept  = 7'd0;
            end else begin
              counting_next = 1'b1;
            end

          // The first decision after entry was taken while the divider was still in reset,
          // so that cycle is held like CTRL.hold.
          end else if (ctrl_hold || entry_q) begin
            fine_next  = integer_held;
            prop_units = centre_held;
          end else if (state_q == STATE_TRACK) begin
            integral_next    = integral_filtered;
            fine_next        = integer_part;
            prop_units       = early ? centre_filtered + track_beta : centre_filtered - track_beta;
            move_window_next = move_window + 6'd1;
            clamp_low_kept   = move_done ? 7'd0 : clamp_low_next;
            clamp_high_kept  = move_done ? 7'd0 : clamp_high_next;
            if (gear_wait != 7'd0) gear_wait_next = gear_wait - 7'd1;
            else detector_count = 1'b1;

            // A move is taken ahead of a loss of lock in the same cycle, because the clamp is
            // what lost it.
            if ((move_low || move_high) && move_failed) begin
              state_next  = STATE_FAIL;
              locked_next = 1'b0;
              coarse_next = move_band;
              fine_next   = 8'd128;
              prop_units  = 4'd1;
            end else if (move_low || move_high) begin
              state_next     = STATE_ACQUIRE;
              locked_next    = 1'b0;
              coarse_next    = move_band;
              integral_next  = {8'd128, 12'd0};
              fine_next      = 8'd128;
              prop_units     = 4'd1;
              counting_next  = 1'b1;
              detector_clear = 1'b1;
              timer_next     = 11'd0;
              moves_next     = moves + 2'd1;
            end else if (detector_count && window_done && !window_passed) begin
              locked_next    = 1'b0;
              lol_next       = 1'b1;
              detector_clear = 1'b1;
              if (loss_timer != 17'd0) begin
                state_next       = STATE_SEARCH;
                timer_next       = 11'd0;
                search_step_next = 3'd0;
                search_code_next = 6'd32;
                coarse_next      = 6'd32;
                fine_next        = 8'd128;
                prop_units       = 4'd1;
                loss_timer_next  = 17'd0;
              end else begin
                state_next       = STATE_ACQUIRE;
                stage_next       = 2'd0;
                fine_next        = early ? integer_part + {3'd0, acq_beta}
                                         : integer_part - {3'd0, acq_beta};
                prop_units       = centre_filtered;
                gear_wait_next   = 7'(GEAR_WAIT);
                timer_next       = 11'd0;
                move_window_next = 6'd0;
                clamp_low_kept   = 7'd0;
                clamp_high_kept  = 7'd0;
                loss_timer_next  = 17'd1;
              end
            end
          end else begin
            timer_next       = timer + 11'd1;
            move_window_next = move_window + 6'd1;
            clamp_low_kept   = move_done ? 7'd0 : clamp_low_next;
            clamp_high_kept  = move_done ? 7'd0 : clamp_high_next;
            if (gear_wait != 7'd0) gear_wait_next = gear_wait - 7'd1;
            else detector_count = 1'b1;

            if (detector_count && window_done && window_passed && following_beta != 5'd0) begin
              stage_next     = stage + 2'd1;
              integral_next  = integral_mean;
              fine_next      = early ? integer_mean + {3'd0, following_beta}
                                     : integer_mean - {3'd0, following_beta};
              prop_units     = centre_mean;
            end else if (detector_count && window_done && window_passed) begin
              state_next       = STATE_TRACK;
              stage_next       = 2'd0;
              locked_next      = 1'b1;
              lol_next         = 1'b0;
              integral_next    = integral_mean;
              fine_next        = integer_mean;
              prop_units       = early ? centre_mean + track_beta : centre_mean - track_beta;
              detector_clear   = 1'b1;
              gear_wait_next   = 7'(GEAR_WAIT);
              moves_next       = 2'd0;
              timer_next       = 11'd0;
              move_window_next = 6'd0;
              clamp_low_kept   = 7'd0;
              clamp_high_kept  = 7'd0;
            end else if (timer == 11'(ACQUIRE_LIMIT - 1) || ((move_low || move_high) && move_failed))
            begin
              state_next  = STATE_FAIL;
              stage_next  = 2'd0;
              coarse_next = (timer == 11'(ACQUIRE_LIMIT - 1)) ? coarse_q : move_band;
              fine_next   = 8'd128;
            end else if (move_low || move_high) begin
              stage_next     = 2'd0;
              coarse_next    = move_band;
              integral_next  = {8'd128, 12'd0};
              fine_next      = 8'd128;
              counting_next  = 1'b1;
              detector_clear = 1'b1;
              timer_next     = 11'd0;
              moves_next     = moves + 2'd1;
            end else begin
              integral_next  = integral_filtered;
              fine_next      = early ? integer_part + {3'd0, stage_beta}
                                     : integer_part - {3'd0, stage_beta};
              prop_units     = centre_filtered;
              if (detector_count && window_done && !count_held) stage_next = 2'd0;
            end
          end
        end

        STATE_FAIL: begin
          coarse_next = coarse_q;
          fine_next   = 8'd128;
        end

        default: ;
      endcase
    end
  end

  // divider released while the search counts and in the filter states
  always_comb
    case (state_next)
      STATE_SEARCH, STATE_ACQUIRE, STATE_TRACK: divider_run = !handover;
      default:                                  divider_run = 1'b0;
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
      lol_q    <= 1'b0;
      entry_q  <= 1'b0;
      integral <= {8'd128, 12'd0};
      coarse_q <= 6'd32;
      fine_q   <= 8'd128;
    end else begin
      state_q  <= state_next;
      stage    <= stage_next;
      locked_q <= locked_next;
      lol_q    <= lol_next;
      entry_q  <= state_next == STATE_ACQUIRE && window_fresh;
      integral <= integral_next;
      coarse_q <= coarse_next;
      fine_q   <= fine_next;
    end

  // sequencer registers
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      timer        <= 11'd0;
      search_step  <= 3'd0;
      search_code  <= 6'd32;
      search_band  <= 6'd32;
      search_first <= 13'd0;
      count_q      <= 13'd0;
      gate_q       <= 1'b0;
      moves        <= 2'd0;
      move_window  <= 6'd0;
      clamp_low    <= 7'd0;
      clamp_high   <= 7'd0;
      loss_timer   <= 17'd0;
      gear_wait    <= 7'd0;
      counting     <= 1'b0;
      bias_en_q    <= 1'b0;
      dco_en_q     <= 1'b0;
    end else begin
      timer        <= timer_next;
      search_step  <= search_step_next;
      search_code  <= search_code_next;
      search_band  <= search_band_next;
      search_first <= search_first_next;
      count_q      <= count_next;
      gate_q       <= (state_next == STATE_SEARCH || counting_next)
                      && timer_next >= 11'(SEARCH_SETTLE)
                      && timer_next < 11'(SEARCH_SETTLE + SEARCH_WINDOW);
      moves        <= moves_next;
      move_window  <= move_window_next;
      clamp_low    <= clamp_low_kept;
      clamp_high   <= clamp_high_kept;
      loss_timer   <= loss_timer_next;
      gear_wait    <= gear_wait_next;
      counting     <= counting_next;
      bias_en_q    <= state_next != STATE_OFF;
      dco_en_q     <= state_next != STATE_OFF
                      && (state_next != STATE_START || timer_next >= 11'(BIAS_CYCLES));
    end

  // lock detector
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      window_count <= 16'd0;
      sign_sum     <= 17'sd0;
      run_length   <= 7'd0;
      run_too_long <= 1'b0;
      last_early   <= 1'b0;
      code_sum     <= 27'd0;
      div_window   <= 16'd0;
      first_window <= 1'b0;
      count_error  <= 2'sd0;
    end else if (detector_clear) begin
      window_count <= 16'd0;
      sign_sum     <= 17'sd0;
      run_length   <= 7'd0;
      run_too_long <= 1'b0;
      code_sum     <= 27'd0;
      div_window   <= 16'd0;
      first_window <= window_fresh;
      count_error  <= 2'sd0;
    end else if (detector_count) begin
      last_early <= early;
      run_length <= run_next;
      if (window_done) begin
        window_count <= 16'd0;
        sign_sum     <= 17'sd0;
        run_too_long <= 1'b0;
        code_sum     <= 27'd0;
        div_window   <= 16'd0;
        first_window <= 1'b0;
        count_error  <= (count_held && !tracking) ? count_error_next[1:0] : 2'sd0;
      end else begin
        window_count <= window_count + 16'd1;
        sign_sum     <= sign_sum_next;
        run_too_long <= run_too_long_next;
        code_sum     <= code_sum_next;
        div_window   <= div_total;
      end
    end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) div_last <= 16'd0;
    else div_last <= div_seen;

  assign locked   = locked_q;
  assign lol      = lol_q;
  assign cal_fail = state_q == STATE_FAIL;
  assign state    = state_q;
  assign bias_en  = bias_en_q;
  assign dco_en   = dco_en_q;

  // register read
  always_comb
    case (reg_addr)
      ADDR_CTRL:     reg_rdata = {12'd0, ctrl_hold, ctrl_warm, ctrl_auto, ctrl_en};
      ADDR_GEAR_ACQ: reg_rdata = {7'd0, acq_beta, acq_alpha};
      ADDR_GEAR_TRK: reg_rdata = {5'd0, trk_units, trk_beta, trk_alpha};
      ADDR_LOCK_CFG: reg_rdata = {6'd0, lock_threshold, lock_window};
      ADDR_MANUAL:   reg_rdata = {2'd0, manual_fine, manual_coarse};
      ADDR_STATUS:   reg_rdata = {10'd0, state_q, cal_fail, lol_q, locked_q};
      ADDR_CODES:    reg_rdata = {2'd0, fine_q, coarse_q};
      ADDR_COUNT:    reg_rdata = {3'd0, count_q};
      default:       reg_rdata = 16'd0;
    endcase

endmodule
