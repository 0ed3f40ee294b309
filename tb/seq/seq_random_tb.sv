// ============================================================================
// seq_random_tb.sv  Sequencer started from random flop values
// ============================================================================

`timescale 1ns / 1ps

module seq_random_tb;

  localparam realtime PERIOD = 100.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en_bias, en_main, en_nic, rdy;
  logic [3:0] outputs, previous;
  int   failures = 0;
  int   checks = 0;

  seq dut (.*);

  assign outputs = {rdy, en_nic, en_main, en_bias};

  always #(PERIOD / 2) clk = ~clk;

  `include "seq_expected.svh"

  function automatic logic legal(input logic [3:0] code);
    return code inside {4'b0000, 4'b0001, 4'b0011, 4'b0111, 4'b1111};
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s at %0.1f ns: outputs %b", what, $realtime, outputs);
  endtask

  // ---------------------------------------------------------------------------
  // Test sequence
  // ---------------------------------------------------------------------------
  initial begin
    $display("start outputs = %b, synchroniser = %b, count = %0d",
             outputs, dut.reset_sync, dut.count);

    // Free run with rst_n high. After one edge the code must be legal, it may
    // only move forward through the sequence (or clear once), and RUN must
    // follow within the length of a whole wake.
    @(posedge clk);
    #1;
    previous = outputs;
    for (int edge_count = 1; edge_count <= 20; edge_count++) begin
      checks++;
      if (!legal(outputs)) fail("unused code after an edge");
      else if (outputs != 4'b0000 && (outputs & previous) != previous)
        fail("sequence moved backward");
      previous = outputs;
      @(posedge clk);
      #1;
    end
    checks++;
    if (outputs != 4'b1111) fail("free run did not reach RUN");

    // reset between edges clears at once
    #(PERIOD / 3);
    rst_n = 1'b0;
    #5;
    checks++;
    if (outputs != 4'b0000) fail("asynchronous clear");

    // exact wake after release
    @(posedge clk);
    #(PERIOD / 2);
    rst_n = 1'b1;
    #(PERIOD / 2 - 1.0);
    for (int edge_count = 0; edge_count <= 20; edge_count++) begin
      checks++;
      if (outputs != expected(edge_count)) fail($sformatf("wake at edge %0d", edge_count));
      @(posedge clk);
      #(PERIOD - 1.0);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
