// Towlok logic constants
`timescale 1ns / 1ps

package towlok_pkg;

  // Clock and count window
  localparam int LOGIC_PERIOD_PS = 16000;
  localparam int WINDOW_CYCLES = 64;
  localparam int TARGET_COUNT = 256;
  localparam int COUNT_BITS = 10;

  // A sample of the fb count is two clk_logic cycles old, through its two sampling flops
  localparam int SAMPLE_DELAY = 2;

  // Sequencer waits in clk_logic cycles
  // The start-up wait covers the bias, the oscillator and the preset filter from cold, with margin
  // over the slowest corner's measured start-up.
  localparam int STARTUP_CYCLES = 64;
  localparam int SETTLE_CYCLES = 13;
  // The close step holds div8 in reset long enough for the frozen fb count to pass the two
  // sampling flops, so the first lock window starts from a clean sample.
  localparam int DIVIDER_HOLD_CYCLES = 4;

  // Codes after reset
  localparam int RESET_BAND = 8;
  localparam int RESET_ICP = 8;

  // Band search limits in counts
  // One count is 15.625 MHz. The oscillator spans about 140 MHz over 0.4 to 0.8 V, so a band more
  // than 4 counts (62.5 MHz) from the target is beyond the loop's pull and beyond the trim table.
  localparam int BAND_MISS_COUNTS = 4;
  localparam int BAND_SPREAD_COUNTS = 4;
  localparam int RESIDUAL_MIN = -4;
  localparam int RESIDUAL_MAX = 4;

  // Lock detection in fb cycles of accumulated phase
  localparam int LOCK_WINDOWS = 2;
  localparam int LOCK_LIMIT = 1;
  localparam int LOSS_LIMIT = 2;

  // Relock after a loss of lock
  // Each try of a relock waits 2.048 us with div8 in reset, nearly four times the slowest corner's
  // cold start (545 ns at ss_hot), so an oscillator or divider that restarts is counting by the first
  // try. Four tries of 205 cycles each end about 14.2 us after fb stops, so a dead
  // oscillator still raises band_fail within the 15 us that a cold start has to lock.
  localparam int RELOCK_HOLD_CYCLES = 128;
  localparam int RELOCK_TRIES = 4;
  // A relock keeps the band it held when that band counts within 2 of the target at the preset and
  // the trim table gives a code short of both ends of the pump's range for that count. Adjacent
  // bands lie 1.9 to 3.9 counts apart, so a target midway between two keeps its band.
  localparam int HELD_BAND_COUNTS = 2;

  // Reference watchdog in fb cycles
  localparam int WATCHDOG_FB_CYCLES = 32;

  // Sequencer states, as read from register 7
  typedef enum logic [2:0] {
    STATE_RESET = 3'd0,
    STATE_START = 3'd1,
    STATE_SETTLE = 3'd2,
    STATE_COUNT = 3'd3,
    STATE_TRIM = 3'd4,
    STATE_CLOSE = 3'd5,
    STATE_TRACK = 3'd6,
    STATE_FAIL = 3'd7
  } state_t;

endpackage
