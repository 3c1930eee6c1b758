// Towlok fb clock domain
`timescale 1ns / 1ps

module towlok_fb_domain
  import towlok_pkg::*;
(
  input  logic                  fb,
  input  logic                  rst_n,
  input  logic                  clock_toggle,
  input  logic                  loss_ack,
  output logic [COUNT_BITS-1:0] gray,
  output logic                  reference_lost
);

  localparam int IDLE_BITS = $clog2(WATCHDOG_FB_CYCLES + 1);

  logic [1:0] reset_sync;
  logic fb_rst_n;
  logic [COUNT_BITS-1:0] binary;
  logic [COUNT_BITS-1:0] binary_next;
  logic [2:0] toggle_sync;
  logic [1:0] ack_sync;
  logic [IDLE_BITS-1:0] idle;

  // Release the reset on fb edges
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign fb_rst_n = reset_sync[1];

  // Count fb in Gray code
  // The Gray value is a register of its own, so exactly one bit changes at each fb edge and a
  // sample in clk_logic is always a value the counter held.
  assign binary_next = binary + 1'b1;

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      binary <= '0;
      gray <= '0;
    end else begin
      binary <= binary_next;
      gray <= binary_next ^ (binary_next >> 1);
    end
  end

  // Watch clk_logic from fb
  // reference_lost stays set until clk_logic has acknowledged it, so clk_logic always clears its
  // lock flag before the mask on lock is lifted.
  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      toggle_sync <= 3'b000;
      ack_sync <= 2'b00;
      idle <= '0;
      reference_lost <= 1'b0;
    end else begin
      toggle_sync <= {toggle_sync[1:0], clock_toggle};
      ack_sync <= {ack_sync[0], loss_ack};

      if (toggle_sync[2] != toggle_sync[1]) idle <= '0;
      else if (idle != IDLE_BITS'(WATCHDOG_FB_CYCLES)) idle <= idle + 1'b1;

      if (ack_sync[1]) reference_lost <= 1'b0;
      else if (idle == IDLE_BITS'(WATCHDOG_FB_CYCLES)) reference_lost <= 1'b1;
    end
  end

endmodule
