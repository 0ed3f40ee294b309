// ============================================================================
// seq_tb.sv  Self-checking testbench of the wake and mode sequencer
// ============================================================================

`timescale 1ns / 1ps

module seq_tb;

  localparam realtime PERIOD = 100.0;
  localparam realtime SETTLE = 30 * PERIOD;

  logic clk = 1'b0;
  logic pd = 1'bx;
  logic lp_pin = 1'b0;
  logic en_bias, en_main, en_warm, en_nic, rdy, idle;
  logic rst_n, lp, gate, gate_latch, seq_clk;
  logic [4:0] code;
  logic [5:0] outputs;
  int   failures = 0;
  int   checks = 0;

  realtime release_offsets[3] = '{5.0, 50.0, 95.0};
  int      interrupt_edges[9] = '{0, 1, 2, 5, 9, 11, 13, 15, 17};

  `include "seq_expected.svh"

  // ---------------------------------------------------------------------------
  // Always-on cells, as in seq_power
  // ---------------------------------------------------------------------------
  // The gate latch is transparent while the clock is low, as in dlclkp. LP
  // opens the gate when it differs from the mode of the run state (mode 1 has
  // en_warm low), and only the idle flop closes it.
  assign rst_n = !pd;
  assign lp    = lp_pin && !pd;
  assign gate  = !pd && (!idle || lp_pin == en_warm);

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

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s at %0.1f ns: outputs %b", what, $realtime, outputs);
  endtask

  task automatic check(input logic [5:0] want, input string what);
    checks++;
    if (outputs !== want) fail($sformatf("%s, expected %b", what, want));
  endtask

  // ---------------------------------------------------------------------------
  // Order of the enables
  // ---------------------------------------------------------------------------
  // Every settled change of the outputs is checked. With PD high it must clear
  // every output. With PD low it must come with a sequencer clock edge, reach a
  // legal code by an edge of the state graph, raise en_nic no sooner than four
  // periods after en_warm, and drop en_warm no sooner than one period after
  // en_nic.
  logic [4:0] previous = CODE_OFF;
  logic       monitoring = 1'b0;
  realtime    last_seq_edge = -1.0;
  realtime    warm_rose = 0.0;
  realtime    nic_fell = 0.0;

  function automatic logic step_allowed(input logic [4:0] from, input logic [4:0] to);
    case (from)
      CODE_OFF:     return to == CODE_BIAS;
      CODE_BIAS:    return to == CODE_MAIN || to == CODE_MAIN_LP;
      CODE_MAIN:    return to == CODE_NIC;
      CODE_MAIN_LP: return to == CODE_RUN_LP;
      CODE_NIC:     return to == CODE_RUN;
      CODE_RUN:     return to == CODE_WARM;
      CODE_WARM:    return to == CODE_RUN || to == CODE_RUN_LP;
      CODE_RUN_LP:  return to == CODE_WARM;
      default:      return 1'b0;
    endcase
  endfunction

  always @(posedge seq_clk) last_seq_edge = $realtime;

  always @(code) begin
    #0;
    if (monitoring && code !== previous) begin
      checks++;
      if (pd !== 1'b0) begin
        if (code !== CODE_OFF) fail($sformatf("PD changed outputs %b to %b", previous, code));
      end else begin
        if ($realtime != last_seq_edge)
          fail($sformatf("outputs %b to %b without a sequencer edge", previous, code));
        if (!legal(code) || !step_allowed(previous, code))
          fail($sformatf("outputs %b to %b out of order", previous, code));
        if (en_warm && !previous[2]) warm_rose = $realtime;
        if (!en_nic && previous[3]) nic_fell = $realtime;
        if (en_nic && !previous[3] && $realtime - warm_rose < 4 * PERIOD - 1.0)
          fail($sformatf("en_nic %0.1f ns after en_warm", $realtime - warm_rose));
        if (!en_warm && previous[2] && $realtime - nic_fell < PERIOD - 1.0)
          fail($sformatf("en_warm fell %0.1f ns after en_nic", $realtime - nic_fell));
      end
    end
    previous = code;
  end

  // ---------------------------------------------------------------------------
  // Edges let through by LP alone
  // ---------------------------------------------------------------------------
  // With idle set, the gate is held open by LP alone, so such an edge may be a
  // runt. No state or counter flop may change on it, only the synchroniser
  // and idle.
  logic [7:0] frozen;
  logic       idle_before;

  always @(posedge seq_clk) begin
    idle_before = idle;
    frozen = {dut.state, dut.count};
    #1;
    if (idle_before === 1'b1) begin
      checks++;
      if ({dut.state, dut.count} !== frozen) fail("state moved on an edge that LP alone enabled");
    end
  end

  // Idle only in a run state, and a closed gate only where the run state
  // matches LP.
  always @(idle or code) begin
    #0;
    if (monitoring && idle === 1'b1 && code !== CODE_RUN && code !== CODE_RUN_LP) fail("idle outside a run state");
  end

  always @(negedge gate_latch) begin
    #0;
    if (monitoring && pd === 1'b0) begin
      checks++;
      if (outputs !== settled(lp_pin)) fail($sformatf("clock gate closed with LP = %b", lp_pin));
    end
  end

  // ---------------------------------------------------------------------------
  // Stimulus steps
  // ---------------------------------------------------------------------------
  task automatic power_down(input realtime offset);
    @(posedge clk);
    #(offset);
    pd = 1'b1;
    #1;
    check({CODE_OFF, 1'b0}, "asynchronous clear");
  endtask

  // Release PD at the given offset after a rising edge, then follow the wake
  // for the given number of edges, sampling 1 ns before each edge.
  task automatic release_and_follow(input realtime offset, input int edges);
    logic mode;
    mode = lp_pin;
    @(posedge clk);
    #(offset);
    pd = 1'b0;
    #(PERIOD - 1.0 - offset);
    check(expected(0, mode), "wake edge 0");
    for (int edge_count = 1; edge_count <= edges; edge_count++) begin
      @(posedge clk);
      #(PERIOD - 1.0);
      check(expected(edge_count, mode), $sformatf("wake edge %0d, mode %b", edge_count, mode));
    end
  endtask

  task automatic wake(input logic mode);
    power_down(60.0);
    lp_pin = mode;
    #(2 * PERIOD);
    release_and_follow(40.0, 18);
  endtask

  // Change LP at the given offset after a rising edge and follow the change.
  task automatic change_and_follow(input logic mode, input realtime offset, input int edges);
    @(posedge clk);
    #(offset);
    lp_pin = mode;
    #(PERIOD - 1.0 - offset);
    for (int edge_count = 1; edge_count <= edges; edge_count++) begin
      @(posedge clk);
      #(PERIOD - 1.0);
      check(expected_change(edge_count, mode), $sformatf("change edge %0d to mode %b", edge_count, mode));
    end
  endtask

  // Wait until the clock gate has long closed and the run state matches LP.
  task automatic settles(input string what);
    #(SETTLE);
    check(settled(lp_pin), what);
    checks++;
    if (gate_latch !== 1'b0) fail($sformatf("%s: clock gate open", what));
  endtask

  // An LP pulse of the given width starting at the given offset after a
  // rising edge.
  task automatic lp_pulse(input realtime offset, input realtime width);
    @(posedge clk);
    #(offset);
    lp_pin = !lp_pin;
    #(width);
    lp_pin = !lp_pin;
  endtask

  // ---------------------------------------------------------------------------
  // Test sequence
  // ---------------------------------------------------------------------------
  initial begin
    // PD starts undriven, as at rail-up, so that the asynchronous reset sees
    // an edge.
    #(PERIOD / 10);
    pd = 1'b1;
    #(3 * PERIOD);
    check({CODE_OFF, 1'b0}, "power-up reset");
    monitoring = 1'b1;

    // wake in each mode, released early, mid and late in the cycle
    for (int mode = 0; mode < 2; mode++) begin
      lp_pin = mode[0];
      foreach (release_offsets[i]) begin
        release_and_follow(release_offsets[i], 22);
        power_down(60.0);
        #(2 * PERIOD);
      end
    end

    // PD in every wake state, for a short pulse and for several cycles
    for (int mode = 0; mode < 2; mode++) begin
      lp_pin = mode[0];
      foreach (interrupt_edges[i]) begin
        release_and_follow(30.0, interrupt_edges[i]);
        power_down(20.0);
        #(10.0);
        release_and_follow(45.0, 18);
        power_down(20.0);
        #(3 * PERIOD);
        check({CODE_OFF, 1'b0}, "held in power-down");
      end
    end

    // change each way while awake, LP early and late in the cycle
    wake(1'b0);
    change_and_follow(1'b1, 30.0, 10);
    change_and_follow(1'b0, 30.0, 12);
    change_and_follow(1'b1, 90.0, 10);
    change_and_follow(1'b0, 90.0, 12);
    settles("after the changes");

    // LP toggled in every wake state, once and back again; a change in MAIN
    // must wait for the run state of the sampled mode
    for (int mode = 0; mode < 2; mode++) begin
      for (int edge_count = 0; edge_count <= 17; edge_count++) begin
        power_down(60.0);
        lp_pin = mode[0];
        #(2 * PERIOD);
        release_and_follow(40.0, edge_count);
        @(posedge clk);
        #(30.0);
        lp_pin = !lp_pin;
        settles($sformatf("LP changed at wake edge %0d, mode %b", edge_count, mode));

        power_down(60.0);
        lp_pin = mode[0];
        #(2 * PERIOD);
        release_and_follow(40.0, edge_count);
        lp_pulse(30.0, 2 * PERIOD);
        settles($sformatf("LP pulsed at wake edge %0d, mode %b", edge_count, mode));
      end
    end

    // a change in MAIN, exactly: the wake keeps its mode, then leaves the run
    // state through DARK or WARM
    power_down(60.0);
    lp_pin = 1'b0;
    #(2 * PERIOD);
    release_and_follow(40.0, 8);
    lp_pin = 1'b1;
    for (int edge_count = 9; edge_count <= 17; edge_count++) begin
      @(posedge clk);
      #(PERIOD - 1.0);
      if (edge_count < 16) check(expected(edge_count, 1'b0), $sformatf("MAIN kept, edge %0d", edge_count));
      else if (edge_count < 17) check({CODE_WARM, 1'b0}, "DARK after the wake");
      else check({CODE_RUN_LP, 1'b0}, "RUN_LP after DARK");
    end
    settles("after DARK");

    power_down(60.0);
    lp_pin = 1'b1;
    #(2 * PERIOD);
    release_and_follow(40.0, 8);
    lp_pin = 1'b0;
    for (int edge_count = 9; edge_count <= 20; edge_count++) begin
      @(posedge clk);
      #(PERIOD - 1.0);
      if (edge_count < 12) check(expected(edge_count, 1'b1), $sformatf("MAIN_LP kept, edge %0d", edge_count));
      else if (edge_count < 16) check({CODE_WARM, 1'b0}, "WARM after the wake");
      else if (edge_count < 17) check({CODE_RUN, 1'b0}, "RUN after WARM");
      else check({CODE_RUN, 1'b1}, "idle after WARM");
    end

    // PD during a change, at each edge of it, then a clean wake
    for (int mode = 0; mode < 2; mode++) begin
      for (int edge_count = 1; edge_count <= 9; edge_count++) begin
        wake(!mode[0]);
        change_and_follow(mode[0], 30.0, edge_count);
        power_down(50.0);
        #(2 * PERIOD);
        release_and_follow(45.0, 18);
      end
    end

    // LP pulses shorter than a clock period, from either run state
    for (int mode = 0; mode < 2; mode++) begin
      wake(mode[0]);
      for (int offset = 5; offset < 100; offset += 15) begin
        lp_pulse(offset, 5.0);
        settles("short pulse");
        lp_pulse(offset, 45.0);
        settles("pulse of half a period");
        lp_pulse(offset, 95.0);
        settles("pulse of most of a period");
      end
    end

    // LP pulses that end near a rising clock edge, in steps of 0.1 ns
    for (int mode = 0; mode < 2; mode++) begin
      wake(mode[0]);
      for (int step = -20; step <= 20; step++) begin
        lp_pulse(40.0, 60.0 + step * 0.1);
        settles($sformatf("pulse ending %0.1f ns from an edge", step * 0.1));
        lp_pulse(40.0, 160.0 + step * 0.1);
        settles($sformatf("pulse ending %0.1f ns from the second edge", step * 0.1));
      end
      // and a change that follows still completes
      lp_pulse(30.0, 3 * PERIOD);
      settles("pulse after the pulses");
      lp_pin = !lp_pin;
      settles("change after the pulses");
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(40000 * PERIOD);
    $display("FAIL time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
