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
  localparam realtime OBSERVE    = 3000.0;   // far end watched from PD release
  localparam realtime HOLD       = 500.0;    // RDY watched at least this long
  localparam realtime SAMPLE     = 0.1;      // far-end sampling step
  localparam realtime TIME_LIMIT = 200000.0;

  localparam logic [3:0] OFF  = 4'b0000;
  localparam logic [3:0] BIAS = 4'b0001;
  localparam logic [3:0] MAIN = 4'b0011;
  localparam logic [3:0] NIC  = 4'b0111;
  localparam logic [3:0] RUN  = 4'b1111;

  logic clk = 1'b0;
  logic clock_on = 1'b1;
  logic pd = 1'bx;
  real  vref = TARGET;
  real  out;
  real  far;
  logic rdy;
  logic [3:0] outputs;

  int failures = 0;
  int checks = 0;
  int wakes = 0;

  line_driver_model model (
      .pd  (pd),
      .clk (clk),
      .vref(vref),
      .out (out),
      .far (far),
      .rdy (rdy)
  );

  assign outputs = {rdy, model.en_nic, model.en_main, model.en_bias};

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
  // Every settled change of the outputs is checked. With PD low it must set the
  // next bit of the thermometer {rdy, en_nic, en_main, en_bias}, at least one
  // clock period after the bit before, and never while the clock is stopped.
  // With PD high it must clear every bit at once. The zero delay reads the
  // outputs after every bit that changes in this time step has changed, so a
  // bit-by-bit update of the concatenation is not taken for a step.
  logic [3:0] previous = OFF;
  logic       monitoring = 1'b0;
  realtime    last_rise = 0.0;

  always @(outputs) begin
    #0;
    if (monitoring && outputs !== previous) begin
      checks++;
      if (pd) begin
        if (outputs !== OFF) fail($sformatf("PD changed outputs %b to %b", previous, outputs));
      end else if (!clock_on) begin
        fail($sformatf("outputs %b to %b with the clock stopped", previous, outputs));
      end else if (previous === RUN || outputs !== {previous[2:0], 1'b1}) begin
        fail($sformatf("outputs %b to %b out of order", previous, outputs));
      end else if (previous !== OFF && $realtime - last_rise < PERIOD - 1.0) begin
        fail($sformatf("outputs %b to %b %0.1f ns after the previous enable",
                       previous, outputs, $realtime - last_rise));
      end
      if (!pd) last_rise = $realtime;
    end
    previous = outputs;
  end

  // ---------------------------------------------------------------------------
  // Far end against RDY
  // ---------------------------------------------------------------------------
  // The far end is sampled half a step away from the model's own steps and the
  // clock edges, so no sample races an update. While PD is low, the last sample
  // outside the band marks the settling time of the current wake.
  logic    band_checks = 1'b1;
  logic    band_reported = 1'b0;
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
      #(SAMPLE);
    end
  end

  always @(posedge rdy) begin
    checks++;
    if (!in_band(far)) begin
      band_reported = 1'b1;
      fail($sformatf("RDY rose with the far end at %0.4f V", far));
    end
  end

  // ---------------------------------------------------------------------------
  // Gated clock
  // ---------------------------------------------------------------------------
  int   gated_edges = 0;
  logic gate_reported = 1'b0;

  always @(posedge model.sequencer.clk) begin
    gated_edges++;
    if (rdy !== 1'b1) begin
      gate_reported = 1'b0;
    end else if (!gate_reported) begin
      gate_reported = 1'b1;
      fail("sequencer clock ran with RDY high");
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
  task automatic reach(input logic [3:0] code, input realtime limit, input string what);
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
    reach(RUN, limit - ($realtime - released_at), $sformatf("RDY of wake %0d", wakes));
    ready_at = $realtime - released_at;
    #(HOLD);
    if ($realtime < released_at + OBSERVE) #(released_at + OBSERVE - $realtime);

    settled = last_out_of_band - released_at;
    $display("wake %0d: RDY %0.1f ns, far end settled %0.1f ns after PD release",
             wakes, ready_at, settled);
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
  logic [3:0] states[3] = '{BIAS, MAIN, NIC};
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
