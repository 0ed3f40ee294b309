// ============================================================================
// seq_random_tb.sv  Sequencer started from random flop values
// ============================================================================

`timescale 1ns / 1ps

module seq_random_tb;

  localparam realtime PERIOD = 100.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic lp_pin;
  logic lp, gate, gate_latch, seq_clk;
  logic en_bias, en_main, en_warm, en_nic, rdy, idle;
  logic [4:0] code;
  logic [5:0] outputs;
  logic [5:0] start_state;
  int   failures = 0;
  int   checks = 0;
  int   seq_edges = 0;

  `include "seq_expected.svh"

  // ---------------------------------------------------------------------------
  // Always-on cells, as in seq_power
  // ---------------------------------------------------------------------------
  assign lp    = lp_pin && rst_n;
  assign gate  = rst_n && (!idle || lp_pin == en_warm);

  always_latch if (!clk) gate_latch = gate;

  assign seq_clk = clk && gate_latch;

  seq dut (
      .clk    (seq_clk),
      .rst_n  (rst_n),
      .lp     (lp),
      .en_bias(en_bias),
      .en_main(en_main),
      .en_warm(en_warm),
      .en_nic (en_nic),
      .rdy    (rdy),
      .idle   (idle)
  );

  assign code    = {rdy, en_nic, en_warm, en_main, en_bias};
  assign outputs = {code, idle};

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge seq_clk) seq_edges++;

  // State codes of the RTL, each output bit followed by the DARK flag
  function automatic logic state_used(input logic [5:0] state);
    case (state)
      6'b00000_0, 6'b00001_0, 6'b00111_0, 6'b00011_0, 6'b01111_0,
      6'b11111_0, 6'b10111_1, 6'b10011_0, 6'b10111_0:
        return 1'b1;
      default:
        return 1'b0;
    endcase
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s at %0.1f ns: outputs %b", what, $realtime, outputs);
  endtask

  // ---------------------------------------------------------------------------
  // Test sequence
  // ---------------------------------------------------------------------------
  initial begin
    int   target;
    logic start_idle;

    // The reset synchroniser may itself start asserted, which clears the
    // rest at once.
    lp_pin = 1'($urandom);
    #1;
    start_state = dut.state;
    start_idle = idle;
    $display("start outputs = %b, state = %b, reset = %b, LP synchroniser = %b, count = %0d, LP = %b",
             outputs, dut.state, dut.reset_sync, dut.lp_sync, dut.count, lp_pin);

    // A start with idle set and LP at the mode of en_warm holds the clock
    // gate closed, so the code stays until LP changes. In the macro the
    // rail-up reset clears idle first.
    if (gate === 1'b0) begin
      $display("clock gate closed at the start, LP changed to open it");
      lp_pin = !lp_pin;
    end

    // An unused code leaves for BIAS on the first edge without idle, unless
    // the reset synchroniser clears it first.
    if (!state_used(start_state) && dut.reset_sync == 2'b11) begin
      target = start_idle ? 2 : 1;
      for (int edge_count = 0; edge_count < 4 && seq_edges < target; edge_count++) begin
        @(posedge clk);
        #1;
      end
      checks++;
      if (seq_edges != target || code != CODE_BIAS) fail("unused code did not decode to OFF");
    end

    // Free run with rst_n high. Two sequencer edges after the start the code
    // must be legal, and the run state of the held LP must follow within the
    // length of a whole wake. A gate closed by idle also needs a legal code.
    for (int edge_count = 1; edge_count <= 40; edge_count++) begin
      @(posedge clk);
      #1;
      checks++;
      if ((seq_edges >= 2 || !gate_latch) && !legal(code)) fail("unused code after two edges");
    end
    checks++;
    if (outputs != settled(lp_pin)) fail("free run did not reach the run state of LP");

    // reset between edges clears at once
    #(PERIOD / 3);
    rst_n = 1'b0;
    #5;
    checks++;
    if (outputs != 6'b0) fail("asynchronous clear");

    // exact wake after release
    @(posedge clk);
    #(PERIOD / 2);
    rst_n = 1'b1;
    #(PERIOD / 2 - 1.0);
    for (int edge_count = 0; edge_count <= 20; edge_count++) begin
      checks++;
      if (outputs != expected(edge_count, lp_pin)) fail($sformatf("wake at edge %0d", edge_count));
      @(posedge clk);
      #(PERIOD - 1.0);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(200 * PERIOD);
    $display("FAIL time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
