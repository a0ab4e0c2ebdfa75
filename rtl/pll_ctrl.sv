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
  localparam int COUNT_LIMIT   = SEARCH_READ + 64;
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

  // verdict registers of the last lock window and of the last move window
  logic               result_valid;
  logic signed [16:0] result_sum;
  logic               result_run;
  logic [15:0]        result_error;
  logic [26:0]        result_code_sum;
  logic               move_low_q, move_high_q;

  // sequencer state
  logic [10:0]        timer;
  logic [2:0]         search_step;
  logic [5:0]         search_code;
  logic [5:0]         search_band;
  logic [12:0]        search_first;
  logic [12:0]        count_q;
  logic               gate_q;
  logic [1:0]         moves;
  logic [5:0]         counted_band;
  logic [5:0]         move_window;
  logic [6:0]         clamp_low, clamp_high;
  logic [16:0]        loss_timer;
  logic               bias_en_q, dco_en_q;

  // d8 counter, in its own domain
  // A 4-bit prescaler carries into two short counters through registered carries, and their
  // increments are formed an edge ahead, so no path in the domain holds more than a 4-bit
  // increment. The done toggle flips on the edge after the counter stops.
  logic [1:0]  gate_sync;
  logic        gate_last, count_start, count_run, done_toggle;
  logic [3:0]  d8_low, d8_mid, mid_plus;
  logic [4:0]  d8_high, high_plus;
  logic        low_full, mid_full, mid_top;
  logic [12:0] d8_count;

  always_ff @(posedge d8 or negedge reset_n)
    if (!reset_n) begin
      gate_sync   <= 2'b00;
      gate_last   <= 1'b0;
      count_start <= 1'b0;
      count_run   <= 1'b0;
      done_toggle <= 1'b0;
      d8_low      <= 4'd0;
      d8_mid      <= 4'd0;
      d8_high     <= 5'd0;
      mid_plus    <= 4'd1;
      high_plus   <= 5'd1;
      low_full    <= 1'b0;
      mid_full    <= 1'b0;
      mid_top     <= 1'b0;
    end else begin
      gate_sync   <= {gate_sync[0], gate_q};
      gate_last   <= gate_sync[1];
      count_start <= gate_sync[0] && !gate_sync[1];
      count_run   <= gate_sync[0];
      mid_plus    <= d8_mid + 4'd1;
      high_plus   <= d8_high + 5'd1;
      mid_top     <= d8_mid == 4'd15;
      // The carries may change while the counter stands, because only a running counter
      // takes them.
      low_full    <= !count_start && d8_low == 4'd14;
      mid_full    <= !count_start && d8_low == 4'd14 && mid_top;
      if (count_start) begin
        d8_low  <= 4'd1;
        d8_mid  <= 4'd0;
        d8_high <= 5'd0;
      end else if (count_run) begin
        d8_low <= d8_low + 4'd1;
        if (low_full) d8_mid <= mid_plus;
        if (mid_full) d8_high <= high_plus;
      end
      if (gate_last && !gate_sync[1]) done_toggle <= !done_toggle;
    end

  assign d8_count = {d8_high, d8_mid, d8_low};

  // The count is taken only once the done toggle has come through two flip-flops, so its bits
  // have stopped by then and need no synchroniser of their own.
  logic [1:0] done_sync;
  logic       done_seen, count_ready, count_fresh;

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

  logic [15:0] div_delta;

  for (genvar i = 0; i < 16; i++) begin : gray_binary
    assign div_seen[i] = ^div_sync[15:i];
  end

  // filter arithmetic
  logic [4:0]         stage_beta, following_beta;
  logic [4:0]         stage_alpha;
  logic [3:0]         alpha;
  logic [12:0]        step;
  logic [19:0]        integral_low, integral_high;
  logic [7:0]         integer_held;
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
  assign integral_low  = {3'd0, acq_beta, 12'd0};
  assign integral_high = {8'd255 - {3'd0, acq_beta}, 12'd0};
  assign integer_held  = integral[19:12];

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

  // proportional bank, centred floor(fraction x units_per_lsb) units above beta
  function automatic logic [3:0] centre_of(input logic [11:0] fraction,
                                           input logic [2:0] units, input logic [3:0] beta);
    logic [14:0] scaled;
    scaled = fraction * units;
    if (units == 3'd0) centre_of = {1'b0, fraction[11:10], 1'b1};
    else centre_of = beta + {1'b0, scaled[14:12]};
  endfunction

  logic [3:0] centre_held, centre_mean;

  assign centre_held = centre_of(integral[11:0], units_used, track_beta);

  // lock detector arithmetic
  logic        tracking;
  logic [15:0] window_last, div_expected, div_total, div_error;
  logic [6:0]  run_limit;
  logic [16:0] sign_limit;
  logic        window_done;

  assign tracking    = state_q == STATE_TRACK;
  assign window_last = tracking ? 16'(TRACK_WINDOW - 1) : (16'd1 << lock_window) - 16'd1;
  assign run_limit   = tracking ? 7'(TRACK_RUN_LIMIT) : 7'(RUN_LIMIT);
  assign sign_limit  = tracking ? 17'(TRACK_THRESHOLD) : {11'd0, lock_threshold};
  assign window_done = window_count == window_last;

  // The count reaches the window three cycles late (two synchroniser stages and the edge
  // difference register), so the first window after the divider's release spans two cycles
  // of reset and expects two edges less.
  assign div_total    = div_window + div_delta;
  assign div_expected = first_window ? window_last - 16'd1 : window_last + 16'd1;
  assign div_error    = div_total - div_expected;

  // mean code of the lock window
  logic [11:0] code_applied;
  logic [26:0] code_sum_next;

  assign code_applied  = {fine_q, integral[11:8]};
  assign code_sum_next = code_sum + {15'd0, code_applied};

  // A window's verdict is taken from the registers that hold its sums, one cycle after its last
  // decision, and the cycle in between is filtered as usual.
  logic [16:0]        result_size;
  logic               result_count_passed, result_count_held, result_passed;
  logic signed [16:0] result_count_error;

  assign result_size         = result_sum[16] ? 17'(-result_sum) : 17'(result_sum);
  assign result_count_passed = result_error == 16'd0 || result_error == 16'd1
                               || result_error == 16'hffff;

  // In acquisition the edge count must also hold within one edge summed over every window
  // since the entry, so that a loop slipping a cycle every window or two cannot lock.
  assign result_count_error = $signed({{15{count_error[1]}}, count_error})
                              + $signed({result_error[15], result_error});
  assign result_count_held  = result_count_error >= -17'sd1 && result_count_error <= 17'sd1;
  assign result_passed      = result_size <= sign_limit && !result_run && result_count_passed
                              && (tracking || result_count_held);

  // The fraction stands for the centre's offset above beta units to within half a unit, so
  // the mean of fine plus fraction is the integral that applies the same mean frequency.
  // Half a sixteenth (128) undoes the truncation of the fraction.
  logic [34:0] mean_wide;
  logic [19:0] mean_code, integral_mean;
  logic [7:0]  integer_mean;

  assign mean_wide = {result_code_sum, 8'd0} >> lock_window;
  assign mean_code = mean_wide[19:0] + 20'd128;

  always_comb
    if (mean_code < integral_low) integral_mean = integral_low;
    else if (mean_code > integral_high) integral_mean = integral_high;
    else integral_mean = mean_code;

  assign integer_mean = integral_mean[19:12];
  assign centre_mean  = centre_of(integral_mean[11:0], units_used, track_beta);

  // band search arithmetic
  logic [5:0]  search_bit, search_kept, search_other, search_nearer;
  logic [12:0] search_error, first_error;
  logic        search_fast;

  assign search_bit    = 6'd32 >> search_step;
  assign search_fast   = count_q > 13'(SEARCH_TARGET);
  assign search_kept   = search_fast ? search_code : search_code & ~search_bit;
  assign search_other  = !search_fast ? search_code - 6'd1
                       : (search_code == 6'd63) ? 6'd62 : search_code + 6'd1;
  assign search_error  = search_fast ? count_q - 13'(SEARCH_TARGET)
                                     : 13'(SEARCH_TARGET) - count_q;
  assign first_error   = (search_first > 13'(SEARCH_TARGET)) ? search_first - 13'(SEARCH_TARGET)
                                                             : 13'(SEARCH_TARGET) - search_first;
  assign search_nearer = search_error < first_error ? search_code : search_band;

  // band move arithmetic, on the clamp counts of the window that ended a cycle earlier
  logic       move_done, move_failed;
  logic [6:0] occupancy;
  logic [5:0] move_band;

  assign move_done   = move_window == 6'd63;
  assign occupancy   = tracking ? 7'(TRACK_OCCUPANCY) : 7'(MOVE_OCCUPANCY);
  assign move_failed = moves == 2'(MOVE_LIMIT) || (move_high_q && coarse_q == 6'd63)
                       || (move_low_q && coarse_q == 6'd0);
  assign move_band   = (move_high_q && coarse_q != 6'd63) ? coarse_q + 6'd1
                     : (move_low_q && coarse_q != 6'd0)   ? coarse_q - 6'd1 : coarse_q;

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

  // A count that sends the band back to the band counted before it, as two bands out of order
  // do, moves on to the band beyond that one instead.
  logic       back_move, beyond_fits;
  logic [5:0] next_count_band;

  assign back_move       = reach_band == counted_band && reach_band != coarse_q;
  assign beyond_fits     = reach_fast ? coarse_q <= 6'd61 : coarse_q >= 6'd2;
  assign next_count_band = !(back_move && beyond_fits) ? reach_band
                         : reach_fast ? coarse_q + 6'd2 : coarse_q - 6'd2;

  // the same for a move off a clamp
  logic       move_back, move_fits;
  logic [5:0] next_move_band;

  assign move_back      = move_band == counted_band && move_band != coarse_q;
  assign move_fits      = move_high_q ? coarse_q <= 6'd61 : coarse_q >= 6'd2;
  assign next_move_band = !(move_back && move_fits) ? move_band
                        : move_high_q ? coarse_q + 6'd2 : coarse_q - 6'd2;

  // next state and codes
  logic [2:0]         state_next;
  logic [1:0]         stage_next;
  logic               locked_next, lol_next;
  logic [19:0]        integral_next;
  logic [5:0]         coarse_next;
  logic [7:0]         fine_next;
  logic [3:0]         prop_units;
  logic               divider_run, handover;
  logic               detector_clear, detector_count, window_fresh;
  logic [6:0]         gear_wait_next;
  logic               counting_next;
  logic [10:0]        timer_next;
  logic [2:0]         search_step_next;
  logic [5:0]         search_code_next, search_band_next;
  logic [12:0]        search_first_next, count_next;
  logic [1:0]         moves_next;
  logic [5:0]         move_window_next;
  logic [6:0]         clamp_low_kept, clamp_high_kept;
  logic [16:0]        loss_timer_next;
  logic               result_used, move_low_latch, move_high_latch, count_read;
  logic [6:0]         run_next;
  logic               run_too_long_next;
  logic signed [16:0] sign_sum_next;

  localparam int NEXT_BITS = 177;

  // Both next states are formed from registers alone, one for each value of early, and early
  // only selects between them. The state and sequencer decisions do not depend on early, so
  // synthesis shares their logic between the two branches.
  wire [1:0][NEXT_BITS-1:0] branch_next;
  wire [NEXT_BITS-1:0]      selected_next;

  for (genvar branch = 0; branch < 2; branch++) begin : next
    localparam logic decision = branch[0];

    logic signed [21:0] integral_moved;
    logic [19:0]        integral_inside, integral_filtered;
    logic [7:0]         integer_part;
    logic [3:0]         centre_filtered;
    logic [6:0]         run_next_b, clamp_low_next, clamp_high_next;
    logic               run_too_long_next_b;
    logic signed [16:0] sign_sum_next_b;

    assign integral_moved = decision ? $signed({2'b00, integral}) + $signed({9'd0, step})
                                     : $signed({2'b00, integral}) - $signed({9'd0, step});

    assign integral_inside = integral_moved[19:0];

    always_comb
      if (integral_moved < $signed({2'b00, integral_low})) integral_filtered = integral_low;
      else if (integral_moved > $signed({2'b00, integral_high})) integral_filtered = integral_high;
      else integral_filtered = integral_inside;

    assign integer_part    = integral_filtered[19:12];
    assign centre_filtered = centre_of(integral_filtered[11:0], units_used, track_beta);
    assign clamp_low_next  = clamp_low + {6'd0, integral_filtered == integral_low};
    assign clamp_high_next = clamp_high + {6'd0, integral_filtered == integral_high};

    assign run_next_b          = (run_length != 7'd0 && decision == last_early)
                                 ? ((run_length > run_limit) ? run_length : run_length + 7'd1)
                                 : 7'd1;
    assign run_too_long_next_b = run_too_long || run_next_b > run_limit;
    assign sign_sum_next_b     = decision ? sign_sum + 17'sd1 : sign_sum - 17'sd1;

    logic [2:0]  state_next_b;
    logic [1:0]  stage_next_b;
    logic        locked_next_b, lol_next_b;
    logic [19:0] integral_next_b;
    logic [5:0]  coarse_next_b;
    logic [7:0]  fine_next_b;
    logic [3:0]  prop_units_b;
    logic        handover_b, detector_clear_b, detector_count_b, window_fresh_b;
    logic [6:0]  gear_wait_next_b;
    logic        counting_next_b;
    logic [10:0] timer_next_b;
    logic [2:0]  search_step_next_b;
    logic [5:0]  search_code_next_b, search_band_next_b;
    logic [12:0] search_first_next_b, count_next_b;
    logic [1:0]  moves_next_b;
    logic [5:0]  move_window_next_b;
    logic [6:0]  clamp_low_kept_b, clamp_high_kept_b;
    logic [16:0] loss_timer_next_b;
    logic        result_used_b, move_low_latch_b, move_high_latch_b, count_read_b;

    always_comb begin
      state_next_b        = state_q;
      stage_next_b        = 2'd0;
      locked_next_b       = locked_q;
      lol_next_b          = lol_q;
      integral_next_b     = integral;
      coarse_next_b       = manual_coarse;
      fine_next_b         = manual_fine;
      prop_units_b        = 4'd1;
      handover_b          = 1'b0;
      detector_clear_b    = 1'b0;
      detector_count_b    = 1'b0;
      window_fresh_b      = 1'b0;
      gear_wait_next_b    = gear_wait;
      counting_next_b     = 1'b0;
      timer_next_b        = timer;
      search_step_next_b  = search_step;
      search_code_next_b  = search_code;
      search_band_next_b  = search_band;
      search_first_next_b = search_first;
      count_next_b        = count_q;
      moves_next_b        = moves;
      move_window_next_b  = move_window;
      clamp_low_kept_b    = clamp_low;
      clamp_high_kept_b   = clamp_high;
      loss_timer_next_b   = 17'd0;
      result_used_b       = 1'b0;
      count_read_b        = 1'b0;
      move_low_latch_b    = 1'b0;
      move_high_latch_b   = 1'b0;

      if (!ctrl_en) begin
        state_next_b  = STATE_OFF;
        locked_next_b = 1'b0;
        lol_next_b    = 1'b0;
      end else if (!ctrl_auto) begin
        state_next_b  = STATE_MANUAL;
        locked_next_b = 1'b0;
        lol_next_b    = 1'b0;
      end else begin
        case (state_q)
          // A warm start from OFF passes through the bias and DCO start first.
          STATE_OFF, STATE_MANUAL:
            if (ctrl_warm && state_q == STATE_MANUAL) begin
              state_next_b     = STATE_ACQUIRE;
              integral_next_b  = {manual_fine, 12'd0};
              prop_units_b     = track_beta;
              detector_clear_b = 1'b1;
              window_fresh_b   = 1'b1;
              gear_wait_next_b = 7'd0;
              timer_next_b     = 11'd0;
              moves_next_b     = 2'd0;
              move_window_next_b = 6'd0;
              clamp_low_kept_b   = 7'd0;
              clamp_high_kept_b  = 7'd0;
            end else begin
              state_next_b = STATE_START;
              timer_next_b = 11'd0;
            end

          STATE_START:
            if (timer == 11'(START_CYCLES - 1) && ctrl_warm) begin
              state_next_b       = STATE_ACQUIRE;
              integral_next_b    = {manual_fine, 12'd0};
              prop_units_b       = track_beta;
              detector_clear_b   = 1'b1;
              window_fresh_b     = 1'b1;
              gear_wait_next_b   = 7'd0;
              timer_next_b       = 11'd0;
              moves_next_b       = 2'd0;
              move_window_next_b = 6'd0;
              clamp_low_kept_b   = 7'd0;
              clamp_high_kept_b  = 7'd0;
            end else if (timer == 11'(START_CYCLES - 1)) begin
              state_next_b       = STATE_SEARCH;
              timer_next_b       = 11'd0;
              search_step_next_b = 3'd0;
              search_code_next_b = 6'd32;
              coarse_next_b      = 6'd32;
              fine_next_b        = 8'd128;
            end else begin
              timer_next_b = timer + 11'd1;
            end

          STATE_SEARCH: begin
            coarse_next_b = search_code;
            fine_next_b   = 8'd128;
            timer_next_b  = timer + 11'd1;
            if (search_step == 3'd7 && end_band) begin
              state_next_b  = STATE_FAIL;
              coarse_next_b = reach_band;
              fine_next_b   = 8'd128;
            end else if (search_step == 3'd7 && reach_out) begin
              state_next_b     = STATE_ACQUIRE;
              coarse_next_b    = reach_band;
              integral_next_b  = {8'd128, 12'd0};
              fine_next_b      = 8'd128;
              counting_next_b  = 1'b1;
              detector_clear_b = 1'b1;
              timer_next_b     = 11'd0;
              moves_next_b     = 2'd1;
            end else if (search_step == 3'd7) begin
              state_next_b       = STATE_ACQUIRE;
              integral_next_b    = preset;
              detector_clear_b   = 1'b1;
              window_fresh_b     = 1'b1;
              gear_wait_next_b   = 7'd0;
              timer_next_b       = 11'd0;
              moves_next_b       = 2'd0;
              move_window_next_b = 6'd0;
              clamp_low_kept_b   = 7'd0;
              clamp_high_kept_b  = 7'd0;
            end else if (count_fresh) begin
              timer_next_b       = 11'd0;
              search_step_next_b = search_step + 3'd1;
              if (search_step < 3'd5) begin
                search_code_next_b = search_kept | (search_bit >> 1);
              end else if (search_step == 3'd5) begin
                search_band_next_b  = search_code;
                search_first_next_b = count_q;
                search_code_next_b  = search_other;
              end else begin
                // the divider is reset for this one cycle and released on entry
                search_code_next_b = search_nearer;
                handover_b         = 1'b1;
              end
              coarse_next_b = search_code_next_b;
            end else if (timer >= 11'(SEARCH_READ) && count_ready) begin
              count_next_b = d8_count;
              count_read_b = 1'b1;
            end else if (timer == 11'(COUNT_LIMIT)) begin
              state_next_b = STATE_FAIL;
            end
          end

          STATE_ACQUIRE, STATE_TRACK: begin
            coarse_next_b = coarse_q;
            stage_next_b  = stage;
            if (loss_timer != 17'd0 && loss_timer != 17'(RELOCK_CYCLES))
              loss_timer_next_b = loss_timer + 17'd1;

            // After a band move the new band is counted as in the search, and acquisition starts
            // again from the count with the divider reset for one cycle.
            if (counting) begin
              fine_next_b  = 8'd128;
              timer_next_b = timer + 11'd1;
              if (count_fresh && (end_band || (reach_out && moves == 2'(MOVE_LIMIT)))) begin
                state_next_b  = STATE_FAIL;
                coarse_next_b = reach_band;
              end else if (count_fresh && reach_out) begin
                coarse_next_b    = next_count_band;
                integral_next_b  = {8'd128, 12'd0};
                counting_next_b  = 1'b1;
                detector_clear_b = 1'b1;
                timer_next_b     = 11'd0;
                moves_next_b     = moves + 2'd1;
              end else if (count_fresh) begin
                integral_next_b    = preset;
                detector_clear_b   = 1'b1;
                window_fresh_b     = 1'b1;
                gear_wait_next_b   = 7'd0;
                timer_next_b       = 11'd0;
                move_window_next_b = 6'd0;
                clamp_low_kept_b   = 7'd0;
                clamp_high_kept_b  = 7'd0;
              end else if (timer >= 11'(SEARCH_READ) && count_ready) begin
                count_next_b    = d8_count;
                count_read_b    = 1'b1;
                handover_b      = 1'b1;
                counting_next_b = 1'b1;
              end else if (timer == 11'(COUNT_LIMIT)) begin
                state_next_b  = STATE_FAIL;
                stage_next_b  = 2'd0;
              end else begin
                counting_next_b = 1'b1;
              end

            // The first decision after entry was taken while the divider was still in reset,
            // so that cycle is held like CTRL.hold.
            end else if (ctrl_hold || entry_q) begin
              fine_next_b  = integer_held;
              prop_units_b = centre_held;
            end else if (state_q == STATE_TRACK) begin
              integral_next_b    = integral_filtered;
              fine_next_b        = integer_part;
              prop_units_b       = decision ? centre_filtered + track_beta
                                            : centre_filtered - track_beta;
              move_window_next_b = move_window + 6'd1;
              clamp_low_kept_b   = move_done ? 7'd0 : clamp_low_next;
              clamp_high_kept_b  = move_done ? 7'd0 : clamp_high_next;
              move_low_latch_b   = move_done && clamp_low_next >= occupancy;
              move_high_latch_b  = move_done && clamp_high_next >= occupancy;
              result_used_b      = 1'b1;
              if (gear_wait != 7'd0) gear_wait_next_b = gear_wait - 7'd1;
              else detector_count_b = 1'b1;

              // A move is taken ahead of a loss of lock in the same cycle, because the clamp is
              // what lost it.
              if ((move_low_q || move_high_q) && move_failed) begin
                state_next_b  = STATE_FAIL;
                locked_next_b = 1'b0;
                coarse_next_b = move_band;
                fine_next_b   = 8'd128;
                prop_units_b  = 4'd1;
              end else if (move_low_q || move_high_q) begin
                state_next_b     = STATE_ACQUIRE;
                locked_next_b    = 1'b0;
                coarse_next_b    = next_move_band;
                integral_next_b  = {8'd128, 12'd0};
                fine_next_b      = 8'd128;
                prop_units_b     = 4'd1;
                counting_next_b  = 1'b1;
                detector_clear_b = 1'b1;
                timer_next_b     = 11'd0;
                moves_next_b     = moves + 2'd1;
              end else if (result_valid && !result_passed) begin
                locked_next_b    = 1'b0;
                lol_next_b       = 1'b1;
                detector_clear_b = 1'b1;
                if (loss_timer != 17'd0) begin
                  state_next_b       = STATE_SEARCH;
                  timer_next_b       = 11'd0;
                  search_step_next_b = 3'd0;
                  search_code_next_b = 6'd32;
                  coarse_next_b      = 6'd32;
                  fine_next_b        = 8'd128;
                  prop_units_b       = 4'd1;
                  loss_timer_next_b  = 17'd0;
                end else begin
                  state_next_b       = STATE_ACQUIRE;
                  stage_next_b       = 2'd0;
                  fine_next_b        = decision ? integer_part + {3'd0, acq_beta}
                                           : integer_part - {3'd0, acq_beta};
                  prop_units_b       = centre_filtered;
                  gear_wait_next_b   = 7'(GEAR_WAIT);
                  timer_next_b       = 11'd0;
                  move_window_next_b = 6'd0;
                  clamp_low_kept_b   = 7'd0;
                  clamp_high_kept_b  = 7'd0;
                  loss_timer_next_b  = 17'd1;
                end
              end
            end else begin
              timer_next_b       = timer + 11'd1;
              move_window_next_b = move_window + 6'd1;
              clamp_low_kept_b   = move_done ? 7'd0 : clamp_low_next;
              clamp_high_kept_b  = move_done ? 7'd0 : clamp_high_next;
              move_low_latch_b   = move_done && clamp_low_next >= occupancy;
              move_high_latch_b  = move_done && clamp_high_next >= occupancy;
              result_used_b      = 1'b1;
              if (gear_wait != 7'd0) gear_wait_next_b = gear_wait - 7'd1;
              else detector_count_b = 1'b1;

              if (result_valid && result_passed && following_beta != 5'd0) begin
                stage_next_b     = stage + 2'd1;
                integral_next_b  = integral_mean;
                fine_next_b      = decision ? integer_mean + {3'd0, following_beta}
                                       : integer_mean - {3'd0, following_beta};
                prop_units_b     = centre_mean;
              end else if (result_valid && result_passed) begin
                state_next_b       = STATE_TRACK;
                stage_next_b       = 2'd0;
                locked_next_b      = 1'b1;
                lol_next_b         = 1'b0;
                integral_next_b    = integral_mean;
                fine_next_b        = integer_mean;
                prop_units_b       = decision ? centre_mean + track_beta : centre_mean - track_beta;
                detector_clear_b   = 1'b1;
                gear_wait_next_b   = 7'(GEAR_WAIT);
                moves_next_b       = 2'd0;
                timer_next_b       = 11'd0;
                move_window_next_b = 6'd0;
                clamp_low_kept_b   = 7'd0;
                clamp_high_kept_b  = 7'd0;
              end else if (timer == 11'(ACQUIRE_LIMIT - 1)
                           || ((move_low_q || move_high_q) && move_failed))
              begin
                state_next_b  = STATE_FAIL;
                stage_next_b  = 2'd0;
                coarse_next_b = (timer == 11'(ACQUIRE_LIMIT - 1)) ? coarse_q : move_band;
                fine_next_b   = 8'd128;
              end else if (move_low_q || move_high_q) begin
                stage_next_b     = 2'd0;
                coarse_next_b    = next_move_band;
                integral_next_b  = {8'd128, 12'd0};
                fine_next_b      = 8'd128;
                counting_next_b  = 1'b1;
                detector_clear_b = 1'b1;
                timer_next_b     = 11'd0;
                moves_next_b     = moves + 2'd1;
              end else begin
                integral_next_b  = integral_filtered;
                fine_next_b      = decision ? integer_part + {3'd0, stage_beta}
                                       : integer_part - {3'd0, stage_beta};
                prop_units_b     = centre_filtered;
                if (result_valid && !result_count_held) stage_next_b = 2'd0;
              end
            end
          end

          STATE_FAIL: begin
            coarse_next_b = coarse_q;
            fine_next_b   = 8'd128;
          end

          default: ;
        endcase
      end
    end

    assign branch_next[branch] = {state_next_b, stage_next_b, locked_next_b, lol_next_b,
                                  integral_next_b, coarse_next_b, fine_next_b, prop_units_b,
                                  handover_b, detector_clear_b, detector_count_b, window_fresh_b,
                                  gear_wait_next_b, counting_next_b, timer_next_b,
                                  search_step_next_b, search_code_next_b, search_band_next_b,
                                  search_first_next_b, count_next_b, moves_next_b,
                                  move_window_next_b, clamp_low_kept_b, clamp_high_kept_b,
                                  loss_timer_next_b, result_used_b, move_low_latch_b,
                                  move_high_latch_b, count_read_b, run_next_b,
                                  run_too_long_next_b,
                                  sign_sum_next_b};
  end

  pll_ctrl_select #(.WIDTH(NEXT_BITS)) select (
      .branches(branch_next), .early(early), .selected(selected_next));

  assign {state_next, stage_next, locked_next, lol_next, integral_next, coarse_next, fine_next,
          prop_units, handover, detector_clear, detector_count, window_fresh, gear_wait_next,
          counting_next, timer_next, search_step_next, search_code_next, search_band_next,
          search_first_next, count_next, moves_next, move_window_next, clamp_low_kept,
          clamp_high_kept, loss_timer_next, result_used, move_low_latch, move_high_latch,
          count_read, run_next, run_too_long_next, sign_sum_next} = selected_next;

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
      counted_band <= 6'd32;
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
      if (counting_next && coarse_next != coarse_q) counted_band <= coarse_q;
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
    end else if (detector_clear) begin
      window_count <= 16'd0;
      sign_sum     <= 17'sd0;
      run_length   <= 7'd0;
      run_too_long <= 1'b0;
      code_sum     <= 27'd0;
      div_window   <= 16'd0;
      first_window <= window_fresh;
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
      end else begin
        window_count <= window_count + 16'd1;
        sign_sum     <= sign_sum_next;
        run_too_long <= run_too_long_next;
        code_sum     <= code_sum_next;
        div_window   <= div_total;
      end
    end

  // window verdict, taken on the following edge
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      result_valid    <= 1'b0;
      result_sum      <= 17'sd0;
      result_run      <= 1'b0;
      result_error    <= 16'd0;
      result_code_sum <= 27'd0;
      count_error     <= 2'sd0;
      move_low_q      <= 1'b0;
      move_high_q     <= 1'b0;
    end else begin
      result_valid <= detector_count && window_done && !detector_clear;
      if (detector_count && window_done) begin
        result_sum      <= sign_sum_next;
        result_run      <= run_too_long_next;
        result_error    <= div_error;
        result_code_sum <= code_sum_next;
      end
      if (detector_clear) count_error <= 2'sd0;
      else if (result_used && result_valid)
        count_error <= (result_count_held && !tracking) ? result_count_error[1:0] : 2'sd0;
      move_low_q  <= move_low_latch;
      move_high_q <= move_high_latch;
    end

  // d8 count handed over on the done toggle
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      done_sync   <= 2'b00;
      done_seen   <= 1'b0;
      count_ready <= 1'b0;
      count_fresh <= 1'b0;
    end else begin
      done_sync   <= {done_sync[0], done_toggle};
      done_seen   <= done_sync[1];
      count_ready <= !gate_q && !count_read && (count_ready || done_sync[1] != done_seen);
      count_fresh <= count_read;
    end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      div_last  <= 16'd0;
      div_delta <= 16'd0;
    end else begin
      div_last  <= div_seen;
      div_delta <= div_seen - div_last;
    end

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

// A separate module, so that synthesis cannot move early back into the arithmetic of the two
// branches.
(* keep_hierarchy *)
module pll_ctrl_select #(
    parameter int WIDTH = 1
) (
    input  logic [1:0][WIDTH-1:0] branches,
    input  logic                  early,
    output logic [WIDTH-1:0]      selected
);

  assign selected = early ? branches[1] : branches[0];

endmodule
