// Towlok control logic
`timescale 1ns / 1ps

module towlok_logic
  import towlok_pkg::*;
(
  input  logic       clk_logic,
  input  logic       rst_n,
  input  logic       fb,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic [3:0] band,
  output logic [3:0] icp,
  output logic       en_bias,
  output logic       en_vco,
  output logic       pfd_en,
  output logic       div_rst,
  output logic       preset,
  output logic       clk_rst,
  output logic       lock,
  output logic       band_fail
);

  `include "trim_table.svh"

  localparam int FIRST_WINDOW = WINDOW_CYCLES + SAMPLE_DELAY;
  localparam int START_WAIT = STARTUP_CYCLES > RELOCK_HOLD_CYCLES ? STARTUP_CYCLES : RELOCK_HOLD_CYCLES;
  localparam int LONGEST_WAIT = START_WAIT > FIRST_WINDOW ? START_WAIT : FIRST_WINDOW;
  localparam int TIMER_BITS = $clog2(LONGEST_WAIT);
  localparam int GROUP_BITS = $clog2(LOCK_WINDOWS + 1);
  localparam int SUM_BITS = COUNT_BITS + GROUP_BITS + 2;
  localparam int TRY_BITS = RELOCK_TRIES > 1 ? $clog2(RELOCK_TRIES) : 1;

  // Refuse a close step too short for the frozen count to reach the sample
  if (DIVIDER_HOLD_CYCLES <= SAMPLE_DELAY) begin : hold_too_short
    $error("DIVIDER_HOLD_CYCLES must exceed SAMPLE_DELAY");
  end

  // Refuse a relock without a try
  if (RELOCK_TRIES < 1) begin : no_relock_try
    $error("RELOCK_TRIES must be at least 1");
  end

  typedef logic [TIMER_BITS-1:0] timer_t;
  typedef logic signed [SUM_BITS-1:0] sum_t;
  typedef logic [COUNT_BITS-1:0] count_t;

  // Convert a sampled Gray count
  function automatic count_t gray_to_binary(input count_t value);
    count_t result;
    result[COUNT_BITS-1] = value[COUNT_BITS-1];
    for (int i = COUNT_BITS - 2; i >= 0; i--) result[i] = result[i+1] ^ value[i];
    return result;
  endfunction

  function automatic sum_t magnitude(input sum_t value);
    return value < 0 ? -value : value;
  endfunction

  function automatic logic signed [4:0] clamp_residual(input sum_t value);
    if (value < sum_t'(RESIDUAL_MIN)) return 5'(RESIDUAL_MIN);
    if (value > sum_t'(RESIDUAL_MAX)) return 5'(RESIDUAL_MAX);
    return 5'(value);
  endfunction

  // Registers of the clk_logic domain
  logic [1:0] reset_sync;
  logic logic_rst_n;
  state_t state, state_next;
  timer_t timer, timer_next;
  logic no_relock, manual_band, manual_icp, start_closed;
  logic no_relock_next, manual_band_next, manual_icp_next, start_closed_next;
  logic [3:0] band_override, band_override_next;
  logic [3:0] icp_override, icp_override_next;
  logic sticky_loss, sticky_loss_next;
  logic sticky_reference, sticky_reference_next;
  logic sticky_fail, sticky_fail_next;
  logic lock_flag, lock_next;
  logic band_fail_next;
  logic [3:0] band_next, icp_next;
  logic en_bias_next, en_vco_next, pfd_en_next, div_rst_next, preset_next;
  count_t last_count, last_count_next;
  count_t window_start, window_start_next;
  logic manual_trial, manual_trial_next;
  logic held_trial, held_trial_next;
  logic relock, relock_next;
  logic [3:0] held_band, held_band_next;
  logic [TRY_BITS-1:0] tries_left, tries_left_next;
  logic fb_stopped, fb_stopped_next;
  logic [3:0] trial_band, trial_band_next;
  logic [1:0] search_bit, search_bit_next;
  logic [2:0] trial_index, trial_index_next;
  logic band0_measured, band0_measured_next;
  count_t first_count, first_count_next;
  logic [3:0] best_band, best_band_next;
  sum_t best_residual, best_residual_next;
  logic best_valid, best_valid_next;
  sum_t lock_sum, lock_sum_next;
  logic [GROUP_BITS-1:0] group_window, group_window_next;
  logic group_ok, group_ok_next;
  logic clock_toggle;
  logic [1:0] lost_sync;
  logic loss_ack;

  // Crossing from the fb domain
  count_t gray;
  count_t gray_stages [SAMPLE_DELAY];
  count_t sample;
  logic reference_lost;
  logic reference_event;

  towlok_fb_domain fb_domain (
    .fb(fb),
    .rst_n(rst_n),
    .clock_toggle(clock_toggle),
    .loss_ack(loss_ack),
    .gray(gray),
    .reference_lost(reference_lost)
  );

  assign clk_rst = !rst_n;

  // Release the reset on clk_logic edges
  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign logic_rst_n = reset_sync[1];

  // Sample the fb count and the watchdog
  always_ff @(posedge clk_logic or negedge logic_rst_n) begin
    if (!logic_rst_n) begin
      for (int i = 0; i < SAMPLE_DELAY; i++) gray_stages[i] <= '0;
      clock_toggle <= 1'b0;
      lost_sync <= 2'b00;
      loss_ack <= 1'b0;
    end else begin
      gray_stages[0] <= gray;
      for (int i = 1; i < SAMPLE_DELAY; i++) gray_stages[i] <= gray_stages[i-1];
      clock_toggle <= !clock_toggle;
      lost_sync <= {lost_sync[0], reference_lost};
      loss_ack <= lost_sync[1];
    end
  end

  assign sample = gray_to_binary(gray_stages[SAMPLE_DELAY-1]);
  assign reference_event = lost_sync[1] && !loss_ack;

  // Register writes
  logic write_control, write_band, write_icp, write_status;
  logic restart_request, closed_entry;
  logic clear_loss, clear_reference, clear_fail;
  logic [7:0] count_low, count_high;

  assign write_control = reg_we && reg_addr == 4'd0;
  assign write_band = reg_we && reg_addr == 4'd1;
  assign write_icp = reg_we && reg_addr == 4'd2;
  assign write_status = reg_we && reg_addr == 4'd3;
  assign restart_request = write_control && reg_wdata[0];
  assign clear_loss = write_status && reg_wdata[1];
  assign clear_reference = write_status && reg_wdata[3];
  assign clear_fail = write_status && reg_wdata[4];

  assign no_relock_next = write_control ? reg_wdata[1] : no_relock;
  assign manual_band_next = write_control ? reg_wdata[2] : manual_band;
  assign manual_icp_next = write_control ? reg_wdata[3] : manual_icp;
  assign start_closed_next = write_control ? reg_wdata[4] : start_closed;
  assign band_override_next = write_band ? reg_wdata[3:0] : band_override;
  assign icp_override_next = write_icp ? reg_wdata[3:0] : icp_override;
  assign closed_entry = manual_band_next && manual_icp_next && start_closed_next;

  // Window count and residual
  count_t count;
  sum_t residual, error, sum_after;
  logic [3:0] trial_cleared;
  logic [3:0] search_result;
  logic [3:0] table_code;
  logic table_served;
  sum_t spread;
  logic take_best;
  logic start_search;
  logic start_binary;
  logic search_failed;
  logic start_hold;
  logic start_wait;

  assign count = sample - window_start;
  assign residual = sum_t'(count) - sum_t'(TARGET_COUNT);
  assign error = magnitude(residual);
  assign sum_after = lock_sum + residual;

  // Look up the kept trial's pump code
  // An end code of the pump's range is where the trim ran out of current for that band and count.
  assign table_code = trim_code(best_band, clamp_residual(best_residual));
  assign table_served = table_code != '0 && table_code != '1;

  // Binary search step
  // Frequency rises with band, so a count above the target clears the bit under trial.
  assign trial_cleared = trial_band & ~(4'b0001 << search_bit);
  assign search_result = count > count_t'(TARGET_COUNT) ? trial_cleared : trial_band;
  assign spread = trial_band[3] ? sum_t'(count) - sum_t'(first_count)
                                : sum_t'(first_count) - sum_t'(count);
  assign take_best = !best_valid || error < magnitude(best_residual);

  // Sequencer
  always_comb begin
    state_next = state;
    timer_next = timer != 0 ? timer - 1'b1 : timer;
    sticky_loss_next = sticky_loss;
    sticky_reference_next = sticky_reference;
    sticky_fail_next = sticky_fail;
    lock_next = lock_flag;
    band_fail_next = band_fail;
    band_next = band;
    icp_next = icp;
    last_count_next = last_count;
    window_start_next = window_start;
    manual_trial_next = manual_trial;
    held_trial_next = held_trial;
    relock_next = relock;
    held_band_next = held_band;
    tries_left_next = tries_left;
    fb_stopped_next = fb_stopped;
    trial_band_next = trial_band;
    search_bit_next = search_bit;
    trial_index_next = trial_index;
    band0_measured_next = band0_measured;
    first_count_next = first_count;
    best_band_next = best_band;
    best_residual_next = best_residual;
    best_valid_next = best_valid;
    lock_sum_next = lock_sum;
    group_window_next = group_window;
    group_ok_next = group_ok;
    start_search = 1'b0;
    start_binary = 1'b0;
    search_failed = 1'b0;
    start_hold = 1'b0;
    start_wait = 1'b0;

    // Clear sticky bits on a write of 1
    if (clear_loss) sticky_loss_next = 1'b0;
    if (clear_reference) sticky_reference_next = 1'b0;
    if (clear_fail) sticky_fail_next = 1'b0;

    case (state)
      STATE_RESET: begin
        state_next = STATE_START;
        timer_next = timer_t'(STARTUP_CYCLES - 1);
      end

      STATE_START: begin
        if (timer == 0) start_search = 1'b1;
      end

      STATE_SETTLE: begin
        if (timer == 0) begin
          state_next = STATE_COUNT;
          timer_next = timer_t'(WINDOW_CYCLES - 1);
          window_start_next = sample;
        end
      end

      STATE_COUNT: begin
        if (timer == 0) begin
          last_count_next = count;
          trial_index_next = trial_index + 1'b1;
          if (trial_band == 4'd0) band0_measured_next = 1'b1;
          if (trial_index == 0) first_count_next = count;
          if (take_best) begin
            best_band_next = trial_band;
            best_residual_next = residual;
            best_valid_next = 1'b1;
          end

          if (manual_trial) begin
            best_band_next = trial_band;
            best_residual_next = residual;
            state_next = STATE_TRIM;
          end else if (count == 0) begin
            search_failed = 1'b1;
          end else if (held_trial) begin
            if (magnitude(residual) <= sum_t'(HELD_BAND_COUNTS)) state_next = STATE_TRIM;
            else start_binary = 1'b1;
          end else if (trial_index == 1 && spread < sum_t'(BAND_SPREAD_COUNTS)) begin
            search_failed = 1'b1;
          end else if (search_bit != 0) begin
            search_bit_next = search_bit - 1'b1;
            trial_band_next = search_result | (4'b0001 << (search_bit - 1'b1));
            band_next = trial_band_next;
            state_next = STATE_SETTLE;
            timer_next = timer_t'(SETTLE_CYCLES - 1);
          end else if (search_result == 4'd0 && trial_band != 4'd0 && !band0_measured) begin
            // Band 0 is the only result the search never measures, so it gets a trial of its own.
            trial_band_next = 4'd0;
            band_next = 4'd0;
            state_next = STATE_SETTLE;
            timer_next = timer_t'(SETTLE_CYCLES - 1);
          end else if (magnitude(take_best ? residual : best_residual) > sum_t'(BAND_MISS_COUNTS)) begin
            search_failed = 1'b1;
            band_next = take_best ? trial_band : best_band;
          end else begin
            state_next = STATE_TRIM;
          end
        end
      end

      // Keep a held band only where the trim table serves its count
      // A held band that has drifted far along its curve locks where Kvco has fallen, and the
      // table then asks for an end code that can't restore the gain, so the relock searches.
      STATE_TRIM: begin
        if (held_trial && !table_served) begin
          start_binary = 1'b1;
        end else begin
          band_next = best_band;
          icp_next = manual_icp ? icp_override : table_code;
          state_next = STATE_CLOSE;
          timer_next = timer_t'(DIVIDER_HOLD_CYCLES - 1);
        end
      end

      // Release the loop
      // The first window runs two cycles longer, so that it ends on the fb count of exactly 64
      // cycles after the release.
      STATE_CLOSE: begin
        if (timer == 0) begin
          state_next = STATE_TRACK;
          timer_next = timer_t'(FIRST_WINDOW - 1);
          window_start_next = sample;
          lock_sum_next = '0;
          group_window_next = '0;
          group_ok_next = 1'b1;
        end
      end

      STATE_TRACK: begin
        if (timer == 0) begin
          last_count_next = count;
          timer_next = timer_t'(WINDOW_CYCLES - 1);
          window_start_next = sample;
          if (lock_flag) begin
            if (magnitude(sum_after) > sum_t'(LOSS_LIMIT)) begin
              lock_next = 1'b0;
              sticky_loss_next = 1'b1;
              lock_sum_next = '0;
              group_window_next = '0;
              group_ok_next = 1'b1;
              if (!no_relock) begin
                start_hold = 1'b1;
                relock_next = 1'b1;
                held_band_next = band;
                tries_left_next = TRY_BITS'(RELOCK_TRIES - 1);
              end
            end else begin
              lock_sum_next = sum_after;
            end
          end else if (group_window == GROUP_BITS'(LOCK_WINDOWS - 1)) begin
            // Clear the sum after a group that fails, so a slip with no_relock set can lock again.
            group_window_next = '0;
            group_ok_next = 1'b1;
            if (group_ok && magnitude(sum_after) <= sum_t'(LOCK_LIMIT)) begin
              lock_next = 1'b1;
              lock_sum_next = sum_after;
            end else begin
              lock_sum_next = '0;
            end
          end else begin
            group_window_next = group_window + 1'b1;
            group_ok_next = group_ok && magnitude(sum_after) <= sum_t'(LOCK_LIMIT);
            lock_sum_next = sum_after;
          end
        end
      end

      // Count fb in the failure hold
      // A window without fb followed by one with fb is an oscillator or divider that has started
      // again, so the hold ends there. A failure with fb counting stays until a restart or reset.
      STATE_FAIL: begin
        if (timer == 0) begin
          last_count_next = count;
          timer_next = timer_t'(WINDOW_CYCLES - 1);
          window_start_next = sample;
          if (count == 0) begin
            fb_stopped_next = 1'b1;
          end else if (fb_stopped) begin
            band_fail_next = 1'b0;
            tries_left_next = TRY_BITS'(RELOCK_TRIES - 1);
            start_hold = 1'b1;
          end
        end
      end

      default: ;
    endcase

    // Lost reference
    // A window in progress spans the stop, so a search starts again and tracking takes a new window.
    if (reference_event) begin
      lock_next = 1'b0;
      sticky_reference_next = 1'b1;
      if (state == STATE_SETTLE || state == STATE_COUNT) begin
        start_search = 1'b1;
        start_binary = 1'b0;
        search_failed = 1'b0;
      end
      if (state == STATE_TRACK) begin
        timer_next = timer_t'(WINDOW_CYCLES - 1);
        window_start_next = sample;
        lock_sum_next = '0;
        group_window_next = '0;
        group_ok_next = 1'b1;
      end
    end

    // Retry a relock, or hold with band_fail
    if (search_failed) begin
      if (relock && tries_left != 0) begin
        tries_left_next = tries_left - 1'b1;
        start_hold = 1'b1;
      end else begin
        state_next = STATE_FAIL;
        timer_next = timer_t'(WINDOW_CYCLES - 1);
        window_start_next = sample;
        band_fail_next = 1'b1;
        sticky_fail_next = 1'b1;
        fb_stopped_next = count == 0;
      end
    end

    // Begin the band search
    // A relock tries its held band alone first, and a held band that misses goes on to the
    // binary search as after reset.
    if (start_search || start_binary) begin
      state_next = STATE_SETTLE;
      timer_next = timer_t'(SETTLE_CYCLES - 1);
      manual_trial_next = start_search && manual_band;
      held_trial_next = start_search && !manual_band && relock;
      if (manual_trial_next) trial_band_next = band_override;
      else if (held_trial_next) trial_band_next = held_band;
      else trial_band_next = 4'(RESET_BAND);
      band_next = trial_band_next;
      icp_next = 4'(RESET_ICP);
      search_bit_next = 2'd3;
      trial_index_next = '0;
      band0_measured_next = 1'b0;
      best_valid_next = 1'b0;
      lock_next = 1'b0;
    end

    // Wait before each try of a relock
    // The wait holds the preset on as well, because a loop that ran off may have left vcp near a
    // rail, and the preset takes longer than one settle to bring it back to vmid.
    if (start_hold) begin
      state_next = STATE_START;
      timer_next = timer_t'(RELOCK_HOLD_CYCLES - 1);
      band_next = 4'(RESET_BAND);
      icp_next = 4'(RESET_ICP);
      lock_next = 1'b0;
    end

    // Restart by register
    if (restart_request) begin
      lock_next = 1'b0;
      band_fail_next = 1'b0;
      relock_next = 1'b0;
      if (closed_entry) begin
        state_next = STATE_CLOSE;
        timer_next = timer_t'(DIVIDER_HOLD_CYCLES - 1);
        band_next = band_override_next;
        icp_next = icp_override_next;
      end else begin
        start_wait = 1'b1;
      end
    end

    // Return to the start wait
    if (start_wait) begin
      state_next = STATE_START;
      timer_next = timer_t'(STARTUP_CYCLES - 1);
      band_next = 4'(RESET_BAND);
      icp_next = 4'(RESET_ICP);
      lock_next = 1'b0;
    end

    // Analog controls of the next state
    en_bias_next = state_next != STATE_RESET;
    en_vco_next = state_next != STATE_RESET;
    div_rst_next = state_next == STATE_RESET || state_next == STATE_START || state_next == STATE_CLOSE;
    preset_next = state_next != STATE_TRACK;
    pfd_en_next = state_next == STATE_TRACK;
  end

  always_ff @(posedge clk_logic or negedge logic_rst_n) begin
    if (!logic_rst_n) begin
      state <= STATE_RESET;
      timer <= '0;
      no_relock <= 1'b0;
      manual_band <= 1'b0;
      manual_icp <= 1'b0;
      start_closed <= 1'b0;
      band_override <= '0;
      icp_override <= '0;
      sticky_loss <= 1'b0;
      sticky_reference <= 1'b0;
      sticky_fail <= 1'b0;
      lock_flag <= 1'b0;
      band_fail <= 1'b0;
      band <= 4'(RESET_BAND);
      icp <= 4'(RESET_ICP);
      en_bias <= 1'b0;
      en_vco <= 1'b0;
      pfd_en <= 1'b0;
      div_rst <= 1'b1;
      preset <= 1'b1;
      last_count <= '0;
      window_start <= '0;
      manual_trial <= 1'b0;
      held_trial <= 1'b0;
      relock <= 1'b0;
      held_band <= 4'(RESET_BAND);
      tries_left <= '0;
      fb_stopped <= 1'b0;
      trial_band <= 4'(RESET_BAND);
      search_bit <= 2'd3;
      trial_index <= '0;
      band0_measured <= 1'b0;
      first_count <= '0;
      best_band <= 4'(RESET_BAND);
      best_residual <= '0;
      best_valid <= 1'b0;
      lock_sum <= '0;
      group_window <= '0;
      group_ok <= 1'b1;
    end else begin
      state <= state_next;
      timer <= timer_next;
      no_relock <= no_relock_next;
      manual_band <= manual_band_next;
      manual_icp <= manual_icp_next;
      start_closed <= start_closed_next;
      band_override <= band_override_next;
      icp_override <= icp_override_next;
      sticky_loss <= sticky_loss_next;
      sticky_reference <= sticky_reference_next;
      sticky_fail <= sticky_fail_next;
      lock_flag <= lock_next;
      band_fail <= band_fail_next;
      band <= band_next;
      icp <= icp_next;
      en_bias <= en_bias_next;
      en_vco <= en_vco_next;
      pfd_en <= pfd_en_next;
      div_rst <= div_rst_next;
      preset <= preset_next;
      last_count <= last_count_next;
      window_start <= window_start_next;
      manual_trial <= manual_trial_next;
      held_trial <= held_trial_next;
      relock <= relock_next;
      held_band <= held_band_next;
      tries_left <= tries_left_next;
      fb_stopped <= fb_stopped_next;
      trial_band <= trial_band_next;
      search_bit <= search_bit_next;
      trial_index <= trial_index_next;
      band0_measured <= band0_measured_next;
      first_count <= first_count_next;
      best_band <= best_band_next;
      best_residual <= best_residual_next;
      best_valid <= best_valid_next;
      lock_sum <= lock_sum_next;
      group_window <= group_window_next;
      group_ok <= group_ok_next;
    end
  end

  // Lock is masked from the fb domain while the reference is stopped
  assign lock = lock_flag && !reference_lost;

  // Register read
  assign count_low = last_count[7:0];
  assign count_high = {6'b000000, last_count[9:8]};

  always_comb begin
    case (reg_addr)
      4'd0: reg_rdata = {3'b000, start_closed, manual_icp, manual_band, no_relock, 1'b0};
      4'd1: reg_rdata = {4'b0000, band_override};
      4'd2: reg_rdata = {4'b0000, icp_override};
      4'd3: reg_rdata = {3'b000, sticky_fail, sticky_reference || reference_lost, band_fail, sticky_loss, lock};
      4'd4: reg_rdata = {band, icp};
      4'd5: reg_rdata = count_low;
      4'd6: reg_rdata = count_high;
      4'd7: reg_rdata = {5'b00000, state};
      default: reg_rdata = 8'h00;
    endcase
  end

endmodule
