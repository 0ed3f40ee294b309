// ============================================================================
// model_tb.sv  step and wake runs of the real-number model
// ============================================================================

`timescale 1ns / 1ps

module model_tb;

  parameter real UGB_HZ             = 9.0e6;
  parameter real PM_DEG             = 65.0;
  parameter real SLEW_V_PER_US      = 20.0;
  parameter real UGB_DARK_HZ        = 8.5e6;
  parameter real PM_DARK_DEG        = 60.0;
  parameter real SLEW_DARK_V_PER_US = 20.0;
  parameter real BIAS_NS            = 150.0;
  parameter real GOOD_NS            = 0.0;
  parameter real LINE_R_OHM         = 300.0;
  parameter real LINE_C_F           = 20.0e-12;
  parameter real EDGE_NS            = 5.0;     // reference edge, as in the settle bench
  parameter bit  LP                 = 1'b0;    // mode pin, held through both runs

  logic pd;
  logic clk = 1'b0;
  real  vref = 0.4;
  real  out;
  real  far;
  logic rdy;

  line_driver_model #(
      .UGB_HZ            (UGB_HZ),
      .PM_DEG            (PM_DEG),
      .SLEW_V_PER_US     (SLEW_V_PER_US),
      .UGB_DARK_HZ       (UGB_DARK_HZ),
      .PM_DARK_DEG       (PM_DARK_DEG),
      .SLEW_DARK_V_PER_US(SLEW_DARK_V_PER_US),
      .BIAS_NS           (BIAS_NS),
      .GOOD_NS           (GOOD_NS),
      .LINE_R_OHM        (LINE_R_OHM),
      .LINE_C_F          (LINE_C_F)
  ) model (
      .pd  (pd),
      .lp  (LP),
      .clk (clk),
      .vref(vref),
      .out (out),
      .far (far),
      .rdy (rdy)
  );

  // rising edges at 25 ns and every 100 ns after, as in the whole bench
  initial begin
    #25 clk = 1'b1;
    forever #50 clk = !clk;
  end

  // ---------------------------------------------------------------------------
  // Settling
  // ---------------------------------------------------------------------------
  real step_at;
  real last_out_of_band;
  real target;
  real tolerance;
  logic watching = 1'b0;

  always #(0.1) begin
    if (watching && ((far - target > tolerance) || (target - far > tolerance)))
      last_out_of_band = $realtime;
  end

  initial begin
    // wake from power-down with the reference at 0.6 V
    pd        = 1'b1;
    vref      = 0.6;
    target    = 0.6;
    tolerance = 0.006;
    last_out_of_band = 200.0;
    #200 pd = 1'b0;
    watching = 1'b1;
    #2800;
    $display("model_wake_us = %.6f", (last_out_of_band - 200.0) / 1000.0);

    // 0.4 V to 0.6 V step once awake and settled at 0.4 V
    watching = 1'b0;
    vref = 0.4;
    #2000;
    target    = 0.6;
    tolerance = 0.002;
    step_at   = $realtime;
    last_out_of_band = step_at;
    watching = 1'b1;
    // linear edge of EDGE_NS in 0.1 ns steps
    for (int k = 1; k <= $rtoi(EDGE_NS * 10.0); k++) #0.1 vref = 0.4 + 0.2 * k / (EDGE_NS * 10.0);
    vref = 0.6;
    #1000;
    $display("model_settle_ns = %.3f", last_out_of_band - step_at);
    $finish;
  end

endmodule
