// ============================================================================
// seq_reset_tb.sv  Unknown-value check of the sequencer after reset
// ============================================================================

`timescale 1ns / 1ps

module seq_reset_tb;

  localparam realtime PERIOD = 100.0;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic lp_pin = 1'bx;
  logic lp;
  logic en_bias, en_main, en_warm, en_nic, rdy, idle;
  logic [5:0] outputs;
  logic reset_done = 1'b0;
  int   failures = 0;
  int   samples = 0;

  // LP reaches the sequencer only while the rail is up, as in seq_power.
  assign lp = lp_pin && rst_n;

  seq dut (.*);

  assign outputs = {rdy, en_nic, en_warm, en_main, en_bias, idle};

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Unknown-value monitor
  // ---------------------------------------------------------------------------
  // Every output is sampled on each nanosecond once reset has been asserted.
  // The XOR reduction is used because Icarus returns 1 from $isunknown of a
  // concatenation even when every bit is known.
  always #1 begin
    if (reset_done) begin
      samples++;
      if ((^outputs) === 1'bx) begin
        failures++;
        if (failures <= 10)
          $display("FAIL unknown output at %0.1f ns: %b", $realtime, outputs);
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Test sequence
  // ---------------------------------------------------------------------------
  // The flops start unknown and rst_n and LP undriven, as at rail-up.
  // Asserting rst_n ahead of the first edge must clear every output without
  // a clock, whatever LP is.
  initial begin
    #(PERIOD / 10);
    rst_n = 1'b0;
    #5;
    reset_done = 1'b1;

    #(3 * PERIOD);
    lp_pin = 1'b0;
    rst_n = 1'b1;
    #(25 * PERIOD);

    // reset again in RUN, a short low pulse in BIAS, then a wake in the
    // low-power mode and a change in either direction
    rst_n = 1'b0;
    #(PERIOD / 3);
    rst_n = 1'b1;
    #(5 * PERIOD);
    rst_n = 1'b0;
    #(PERIOD / 5);
    lp_pin = 1'b1;
    rst_n = 1'b1;
    #(25 * PERIOD);
    if (outputs !== 6'b10011_1) begin
      failures++;
      $display("FAIL wake did not reach RUN_LP: %b", outputs);
    end

    lp_pin = 1'b0;
    #(25 * PERIOD);
    lp_pin = 1'b1;
    #(25 * PERIOD);
    lp_pin = 1'b0;
    #(25 * PERIOD);

    if (samples == 0) failures++;
    if (outputs !== 6'b11111_1) begin
      failures++;
      $display("FAIL sequence did not reach RUN: %b", outputs);
    end

    $display("samples = %0d", samples);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
