// ============================================================================
// seq_tb.sv  Self-checking testbench of the wake sequencer
// ============================================================================

`timescale 1ns / 1ps

module seq_tb;

  localparam realtime PERIOD = 100.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en_bias, en_main, en_nic, rdy;
  int   failures = 0;
  int   checks = 0;

  realtime release_offsets[3] = '{5.0, 50.0, 95.0};
  int      interrupt_edges[7] = '{0, 1, 2, 5, 9, 13, 17};

  seq dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  `include "seq_expected.svh"

  task automatic check(input logic [3:0] want, input string what);
    logic [3:0] seen;
    seen = {rdy, en_nic, en_main, en_bias};
    checks++;
    if (seen !== want) begin
      failures++;
      $display("FAIL %s at %0.1f ns: outputs %b, expected %b", what, $realtime, seen, want);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus steps
  // ---------------------------------------------------------------------------
  // Assert rst_n at the given offset after a rising edge. The outputs must clear
  // within 5 ns, without a clock edge, which leaves room for the two flop
  // delays of a gate-level netlist.
  task automatic assert_reset(input realtime offset);
    @(posedge clk);
    #(offset);
    rst_n = 1'b0;
    #5;
    check(4'b0000, "asynchronous clear");
  endtask

  // Release rst_n at the given offset after a rising edge, then follow the
  // sequence for the given number of edges, sampling 1 ns before each edge.
  task automatic release_and_follow(input realtime offset, input int edges);
    @(posedge clk);
    #(offset);
    rst_n = 1'b1;
    #(PERIOD - 1.0 - offset);
    check(expected(0), "edge 0");
    for (int edge_count = 1; edge_count <= edges; edge_count++) begin
      @(posedge clk);
      #(PERIOD - 1.0);
      check(expected(edge_count), $sformatf("edge %0d", edge_count));
    end
  endtask

  // Follow the sequence up to the given edge, then reset it there.
  task automatic interrupt_at(input int edges, input realtime low_time);
    release_and_follow(30.0, edges);
    assert_reset(20.0);
    #(low_time);
    check(4'b0000, "held in reset");
  endtask

  // ---------------------------------------------------------------------------
  // Test sequence
  // ---------------------------------------------------------------------------
  initial begin
    #(3 * PERIOD);
    check(4'b0000, "power-up reset");

    // full wake, released early, mid and late in the cycle
    foreach (release_offsets[i]) begin
      release_and_follow(release_offsets[i], 22);
      assert_reset(60.0);
      #(2 * PERIOD);
    end

    // reset in every state, held for a short pulse and for several cycles
    foreach (interrupt_edges[i]) begin
      interrupt_at(interrupt_edges[i], 10.0);
      interrupt_at(interrupt_edges[i], 3 * PERIOD);
    end

    // wake again after the last interruption
    release_and_follow(45.0, 20);

    // RUN holds
    repeat (40) begin
      @(posedge clk);
      #1;
      check(4'b1111, "RUN held");
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(400 * PERIOD);
    $display("FAIL time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
