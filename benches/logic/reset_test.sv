// Towlok logic reset test
`timescale 1ns / 1ps

module reset_test;

  logic clk_logic = 1'b0;
  logic rst_n;
  logic fb = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic [3:0] band, icp;
  logic en_bias, en_vco, pfd_en, div_rst, preset, clk_rst, lock, band_fail;

  bit fb_running;
  int checks = 0;

  towlok_logic dut (.*);

  // Run clk_logic at 62.5 MHz
  always #8 clk_logic = !clk_logic;

  // Run fb near 256 MHz, unrelated to clk_logic, or hold it low
  always begin
    if (fb_running) begin
      fb = 1'b1;
      #1.95;
      fb = 1'b0;
      #1.95;
    end else begin
      fb = 1'b0;
      #1;
    end
  end

  function automatic int unknown(input logic [15:0] value);
    int count = 0;
    for (int i = 0; i < 16; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  // Count unknown bits of every output and of every register address
  task automatic check(input string label);
    int count;
    count = unknown({band, icp, en_bias, en_vco, pfd_en, div_rst, preset, clk_rst, lock, band_fail});
    for (int address = 0; address < 16; address++) begin
      reg_addr = address[3:0];
      #0.01;
      count += unknown({8'h00, reg_rdata});
    end
    reg_addr = 4'd0;
    checks++;
    $display("check %s unknown %0d", label, count);
  endtask

  task automatic after_cycles(input int cycles, input string label);
    repeat (cycles) @(negedge clk_logic);
    check(label);
  endtask

  initial begin
    fb_running = $test$plusargs("fb_running");

    // Apply reset from power-up
    // rst_n starts unknown and falls at 1 ns, so that every asynchronous reset sees its edge, as a
    // falling rst_n on a powered chip gives it.
    #1 rst_n = 1'b0;
    after_cycles(20, "in_reset");

    // Release away from a clock edge
    #5.3 rst_n = 1'b1;
    check("released");
    after_cycles(1, "after_1");
    after_cycles(1, "after_2");
    after_cycles(1, "after_3");
    after_cycles(2, "after_5");
    after_cycles(5, "after_10");
    after_cycles(90, "after_100");
    after_cycles(200, "after_300");

    // Reset again in the middle of operation
    #3.1 rst_n = 1'b0;
    check("reset_again");
    after_cycles(5, "reset_again_5");
    #7.7 rst_n = 1'b1;
    check("released_again");
    after_cycles(1, "again_after_1");
    after_cycles(2, "again_after_3");
    after_cycles(97, "again_after_100");

    if (fb_running) $display("done fb=running checks %0d", checks);
    else $display("done fb=dead checks %0d", checks);
    $finish;
  end

endmodule
