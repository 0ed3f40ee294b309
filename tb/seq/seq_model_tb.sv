// ============================================================================
// seq_model_tb.sv  Sequencer waking the real-number model
// ============================================================================

`timescale 1ns / 1ps

module seq_model_tb;

  localparam realtime PERIOD     = 100.0;    // 10 MHz
  localparam real     TARGET     = 0.6;
  localparam real     BAND       = 0.006;    // 1% of TARGET
  localparam realtime WAKE_MAX   = 2000.0;   // PD release to far end settled
  localparam realtime CLEAR_MAX  = 5.0;      // PD to every output low
  localparam realtime READY_MAX  = 5000.0;   // PD release to RDY, running clock
  localparam realtime CHANGE_MAX = 2000.0;   // LP edge to the other run state
  localparam realtime OBSERVE    = 3000.0;   // far end watched from PD release
  localparam realtime HOLD       = 500.0;    // RDY watched at least this long
  localparam realtime SAMPLE     = 0.1;      // far-end sampling step
  localparam realtime TIME_LIMIT = 300000.0;
  localparam int      WARM_EDGES = 4;        // EN_WARM ahead of EN_NIC, clock periods
  localparam int      IDLE_EDGES = 5;        // gated edges allowed with RDY high after a change

  // outputs {rdy, en_nic, en_warm, en_main, en_bias}; DARK and WARM share a code
  localparam logic [4:0] OFF     = 5'b00000;
  localparam logic [4:0] BIAS    = 5'b00001;
  localparam logic [4:0] MAIN    = 5'b00111;
  localparam logic [4:0] MAIN_LP = 5'b00011;
  localparam logic [4:0] NIC     = 5'b01111;
  localparam logic [4:0] RUN     = 5'b11111;
  localparam logic [4:0] DARK    = 5'b10111;
  localparam logic [4:0] RUN_LP  = 5'b10011;
  localparam logic [4:0] WARM    = 5'b10111;

  logic clk = 1'b0;
  logic clock_on = 1'b1;
  logic pd = 1'bx;
  logic lp = 1'b0;
  real  vref = TARGET;
  real  out;
  real  far;
  logic rdy;
  logic [4:0] outputs;

  int failures = 0;
  int checks = 0;
  int wakes = 0;

  line_driver_model model (
      .pd  (pd),
      .lp  (lp),
      .clk (clk),
      .vref(vref),
      .out (out),
      .far (far),
      .rdy (rdy)
  );

  assign outputs = {rdy, model.en_nic, model.en_warm, model.en_main, model.en_bias};

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s at %0.1f ns", what, $realtime);
  endtask

  function automatic logic in_band(input real volts);
    return volts <= TARGET + BAND && volts >= TARGET - BAND;
  endfunction

  // ---------------------------------------------------------------------------
  // Enable order
  // ---------------------------------------------------------------------------
  // Every settled change of the outputs is checked. With PD low it must be a
  // step of the state table, at least one clock period after the step before,
  // and never while the clock is stopped. With PD high it must clear every bit
  // at once. The zero delay reads the outputs after every bit that changes in
  // this time step has changed, so a bit-by-bit update of the concatenation is
  // not taken for a step.
  logic [4:0] previous = OFF;
  logic [4:0] prior = OFF;
  int         edges_since_change = 0;
  logic       monitoring = 1'b0;
  realtime    last_rise = 0.0;
  realtime    warm_since = 0.0;

  function automatic logic legal_step(input logic [4:0] earlier, input logic [4:0] from, input logic [4:0] to);
    if (from === DARK) return (earlier === RUN) ? to === RUN_LP : (earlier === RUN_LP && to === RUN);
    case (from)
      OFF:     return to === BIAS;
      BIAS:    return to === MAIN || to === MAIN_LP;
      MAIN:    return to === NIC;
      MAIN_LP: return to === RUN_LP;
      NIC:     return to === RUN;
      RUN:     return to === DARK;
      RUN_LP:  return to === WARM;
      default: return 1'b0;
    endcase
  endfunction

  always @(outputs) begin
    #0;
    if (monitoring && outputs !== previous) begin
      checks++;
      if (pd) begin
        if (outputs !== OFF) fail($sformatf("PD changed outputs %b to %b", previous, outputs));
      end else if (!clock_on) begin
        fail($sformatf("outputs %b to %b with the clock stopped", previous, outputs));
      end else if (!legal_step(prior, previous, outputs)) begin
        fail($sformatf("outputs %b to %b out of order", previous, outputs));
      end else if (previous !== OFF && $realtime - last_rise < PERIOD - 1.0) begin
        fail($sformatf("outputs %b to %b %0.1f ns after the previous step",
                       previous, outputs, $realtime - last_rise));
      end

      // EN_WARM leads EN_NIC on every path
      if (outputs[2] && !previous[2]) warm_since = $realtime;
      if (outputs[3] && !previous[3]) begin
        checks++;
        if (!previous[2] || $realtime - warm_since < WARM_EDGES * PERIOD - 1.0)
          fail($sformatf("EN_NIC rose %0.1f ns after EN_WARM", $realtime - warm_since));
      end

      if (!pd) last_rise = $realtime;
    end
    if (outputs !== previous) begin
      prior = previous;
      edges_since_change = 0;
    end
    previous = outputs;
  end

  // ---------------------------------------------------------------------------
  // Loop mode of the model
  // ---------------------------------------------------------------------------
  // The model's loop cancels from EN_NIC's rise until EN_WARM's fall: in NIC,
  // RUN and DARK, and in no other state. It is read 1 ns after each step,
  // once the model has taken a step of its own.
  always @(outputs) begin
    #1;
    if (monitoring && pd === 1'b0) begin
      checks++;
      if (model.cancelling !== (outputs === NIC || outputs === RUN || (outputs === DARK && prior === RUN)))
        fail($sformatf("model loop cancelling %b in outputs %b after %b", model.cancelling, outputs, prior));
    end
  end

  // ---------------------------------------------------------------------------
  // Far end against RDY
  // ---------------------------------------------------------------------------
  // The far end is sampled half a step away from the model's own steps and the
  // clock edges, so no sample races an update. While PD is low, the last sample
  // outside the band marks the settling time of the current wake.
  logic    band_checks = 1'b1;
  logic    band_reported = 1'b0;
  logic    tracking = 1'b0;
  real     excursion = 0.0;
  realtime released_at = 0.0;
  realtime last_out_of_band = 0.0;

  initial begin
    #(SAMPLE / 2);
    forever begin
      if (!pd && band_checks && !in_band(far)) begin
        last_out_of_band = $realtime;
        if (rdy === 1'b1 && !band_reported) begin
          band_reported = 1'b1;
          fail($sformatf("far end at %0.4f V with RDY high", far));
        end
      end
      if (rdy !== 1'b1) band_reported = 1'b0;
      if (tracking && far - TARGET > excursion) excursion = far - TARGET;
      if (tracking && TARGET - far > excursion) excursion = TARGET - far;
      #(SAMPLE);
    end
  end

  realtime ready_rose = 0.0;

  always @(negedge rdy) begin
    #0;
    if (monitoring && pd === 1'b0 && rdy !== 1'b1) fail("RDY fell with PD low");
  end

  always @(posedge rdy) begin
    ready_rose = $realtime;
    checks++;
    if (!in_band(far)) begin
      band_reported = 1'b1;
      fail($sformatf("RDY rose with the far end at %0.4f V", far));
    end
  end

  // ---------------------------------------------------------------------------
  // Gated clock
  // ---------------------------------------------------------------------------
  // With RDY high the sequencer's clock may run only for a mode change: a few
  // edges after an LP edge or a step of the outputs, then it must stop.
  int   gated_edges = 0;
  logic gate_reported = 1'b0;

  always @(posedge lp or negedge lp) edges_since_change = 0;

  always @(posedge model.seq_clk) begin
    gated_edges++;
    edges_since_change++;
    if (rdy !== 1'b1) begin
      gate_reported = 1'b0;
    end else if (edges_since_change > IDLE_EDGES && !gate_reported) begin
      gate_reported = 1'b1;
      fail($sformatf("sequencer clock ran %0d edges with RDY high and no mode change", edges_since_change));
    end
  end

  // ---------------------------------------------------------------------------
  // Stimulus steps
  // ---------------------------------------------------------------------------
  task automatic align(input realtime offset);
    @(posedge clk);
    #(offset);
  endtask

  // Wait, in 1 ns polls, for the outputs to reach a code.
  task automatic reach(input logic [4:0] code, input realtime limit, input string what);
    for (int step = 0; step < $rtoi(limit) && outputs !== code; step++) #1;
    checks++;
    if (outputs !== code)
      fail($sformatf("%s not reached %0.0f ns after PD release", what, $realtime - released_at));
  endtask

  // Assert PD for the given time. The reference returns to TARGET, in case the
  // line was emptied before.
  task automatic power_down(input string where, input realtime width);
    pd = 1'b1;
    vref = TARGET;
    band_checks = 1'b1;
    #(CLEAR_MAX);
    checks++;
    if (outputs !== OFF) fail($sformatf("PD in %s left outputs %b", where, outputs));
    #(width - CLEAR_MAX);
  endtask

  task automatic release_pd();
    pd = 1'b0;
    released_at = $realtime;
    last_out_of_band = $realtime;
  endtask

  // Wait for RDY and hold, then report when the far end settled for good. The
  // settling time is checked only for wakes with a running clock.
  task automatic finish_wake(input realtime limit, input logic timed);
    realtime ready_at;
    realtime settled;

    wakes++;
    reach(lp ? RUN_LP : RUN, limit - ($realtime - released_at), $sformatf("run state of wake %0d", wakes));
    ready_at = ready_rose - released_at;
    #(HOLD);
    if ($realtime < released_at + OBSERVE) #(released_at + OBSERVE - $realtime);

    settled = last_out_of_band - released_at;
    $display("wake %0d, LP %b: RDY %0.1f ns, far end settled %0.1f ns after PD release",
             wakes, lp, ready_at, settled);
    if (timed) begin
      checks++;
      if (settled > WAKE_MAX)
        fail($sformatf("wake %0d settled %0.1f ns after PD release", wakes, settled));
    end
  endtask

  task automatic wake_up();
    release_pd();
    finish_wake(READY_MAX, 1'b1);
  endtask

  // Drive the line to 0 V with the loop awake, so that the next wake starts
  // from an empty line. The model holds its output through power-down.
  task automatic empty_line();
    band_checks = 1'b0;
    vref = 0.0;
    #(1000.0);
  endtask

  // Change LP while awake and wait for the other run state. RDY must stay high
  // and the far end within the band all through, the model's loop must end in
  // the new mode, and the sequencer's clock must stop again.
  task automatic change_mode(input logic mode, input realtime offset);
    realtime started;
    int      edges;

    excursion = 0.0;
    tracking  = 1'b1;
    align(offset);
    lp = mode;
    started = $realtime;
    for (int step = 0; step < $rtoi(CHANGE_MAX) && outputs !== (mode ? RUN_LP : RUN); step++) #1;
    checks++;
    if (outputs !== (mode ? RUN_LP : RUN))
      fail($sformatf("LP %b left outputs %b after %0.0f ns", mode, outputs, $realtime - started));
    #(HOLD);
    tracking = 1'b0;
    $display("LP %b while awake: run state after %0.1f ns, far end within %0.3f mV of %0.1f V",
             mode, $realtime - HOLD - started, excursion * 1e3, TARGET);

    checks++;
    if (model.cancelling !== !mode) fail($sformatf("model loop cancelling %b with LP %b", model.cancelling, mode));
    checks++;
    if (excursion > BAND) fail($sformatf("far end moved %0.2f mV in a change of mode", excursion * 1e3));
    edges = gated_edges;
    #(1000.0);
    checks++;
    if (gated_edges != edges) fail($sformatf("clock ran on after LP %b", mode));
  endtask

  // Pulse LP across a rising clock edge while awake. Whether or not the
  // synchroniser takes it, the macro must end in its run state again.
  task automatic pulse_lp(input realtime width);
    logic [4:0] run_code;

    run_code = outputs;
    tracking = 1'b1;
    excursion = 0.0;
    align(PERIOD - width / 2);
    lp = !lp;
    #(width);
    lp = !lp;
    #(CHANGE_MAX);
    tracking = 1'b0;
    checks++;
    if (outputs !== run_code) fail($sformatf("LP pulse of %0.0f ns left outputs %b", width, outputs));
    checks++;
    if (excursion > BAND) fail($sformatf("far end moved %0.2f mV after an LP pulse", excursion * 1e3));
  endtask

  // Hold the clock at the given level for a while.
  task automatic stop_clock(input logic level, input realtime duration);
    if (level) @(posedge clk);
    else       @(negedge clk);
    #(10.0);
    clock_on = 1'b0;
    #(duration);
    clock_on = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // Test sequence
  // ---------------------------------------------------------------------------
  logic [4:0] states[3] = '{BIAS, MAIN, NIC};
  string      names[3]  = '{"BIAS", "MAIN", "NIC"};

  initial begin
    // PD starts undriven, as at rail-up, and is asserted before the first
    // clock edge. Held high from time zero, it gives the asynchronous reset no
    // edge in Icarus, and the flops would stay unknown.
    #(PERIOD / 10);
    pd = 1'b1;
    #(3 * PERIOD);
    checks++;
    if (outputs !== OFF) fail($sformatf("power-up left outputs %b", outputs));
    previous = outputs;
    monitoring = 1'b1;

    // wakes released with the clock high and low
    align(30.0);
    wake_up();
    empty_line();
    power_down("RUN", 500.0);
    align(80.0);
    wake_up();

    // PD in each wake state, then a clean wake
    foreach (states[i]) begin
      empty_line();
      power_down("RUN", 300.0);
      align(30.0);
      release_pd();
      reach(states[i], READY_MAX, names[i]);
      #(1.5 * PERIOD + 13.0);
      power_down(names[i], 300.0);
      align(60.0);
      wake_up();
    end

    // PD pulses shorter than a clock period, in RUN, in BIAS with the clock
    // low, and in MAIN across a rising edge
    empty_line();
    align(20.0);
    power_down("RUN", 20.0);
    wake_up();

    empty_line();
    power_down("RUN", 300.0);
    align(30.0);
    release_pd();
    reach(BIAS, READY_MAX, "BIAS");
    @(negedge clk);
    #(10.0);
    power_down("BIAS", 20.0);
    wake_up();

    empty_line();
    power_down("RUN", 300.0);
    align(30.0);
    release_pd();
    reach(MAIN, READY_MAX, "MAIN");
    align(PERIOD - 20.0);
    power_down("MAIN", 60.0);
    wake_up();

    // wake in the low-power mode, then changes of mode each way while awake
    empty_line();
    power_down("RUN", 300.0);
    lp = 1'b1;
    align(30.0);
    release_pd();
    reach(MAIN_LP, READY_MAX, "MAIN_LP");
    finish_wake(READY_MAX, 1'b1);
    checks++;
    if (model.cancelling !== 1'b0) fail("model loop cancelling after a low-power wake");
    change_mode(1'b0, 30.0);
    change_mode(1'b1, 70.0);
    change_mode(1'b0, 55.0);

    // LP pulses shorter than a clock period, in RUN and in RUN_LP
    pulse_lp(20.0);
    change_mode(1'b1, 30.0);
    pulse_lp(20.0);

    // PD in RUN_LP, DARK and WARM, each followed by a wake in the mode of LP
    empty_line();
    power_down("RUN_LP", 300.0);
    align(40.0);
    wake_up();
    lp = 1'b0;
    reach(WARM, CHANGE_MAX, "WARM");
    #(1.5 * PERIOD + 13.0);
    power_down("WARM", 300.0);
    align(40.0);
    wake_up();
    lp = 1'b1;
    reach(DARK, CHANGE_MAX, "DARK");
    power_down("DARK", 300.0);
    align(40.0);
    wake_up();

    // LP changed in MAIN: the wake keeps the mode sampled on entering MAIN
    // and changes it once awake
    empty_line();
    power_down("RUN_LP", 300.0);
    lp = 1'b0;
    align(30.0);
    release_pd();
    reach(MAIN, READY_MAX, "MAIN");
    #(1.5 * PERIOD + 13.0);
    lp = 1'b1;
    reach(NIC, READY_MAX, "NIC with LP raised in MAIN");
    finish_wake(READY_MAX, 1'b1);

    empty_line();
    power_down("RUN_LP", 300.0);
    align(30.0);
    release_pd();
    reach(MAIN_LP, READY_MAX, "MAIN_LP");
    #(2.5 * PERIOD + 13.0);
    lp = 1'b0;
    reach(RUN_LP, READY_MAX, "RUN_LP with LP lowered in MAIN");
    finish_wake(READY_MAX, 1'b1);

    // clock stopped in the synchroniser, BIAS, MAIN and NIC
    empty_line();
    power_down("RUN", 300.0);
    align(30.0);
    release_pd();
    stop_clock(1'b0, 500.0);
    reach(BIAS, READY_MAX, "BIAS");
    stop_clock(1'b0, 1000.0);
    reach(MAIN, READY_MAX, "MAIN");
    stop_clock(1'b1, 1000.0);
    reach(NIC, READY_MAX, "NIC");
    stop_clock(1'b0, 1000.0);
    finish_wake(READY_MAX + 3500.0, 1'b0);

    // RDY holds while the free clock runs on
    #(3000.0);
    checks++;
    if (rdy !== 1'b1) fail("RDY not held");
    checks++;
    if (gated_edges == 0) fail("sequencer clock never seen");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(TIME_LIMIT);
    $display("FAIL time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
