// ============================================================================
// line_driver_model.sv  real-number model of wake-up and settling
// ============================================================================

`timescale 1ns / 1ps

module line_driver_model #(
    parameter real UGB_HZ        = 9.0e6,   // loop.ugb_hz
    parameter real PM_DEG        = 65.0,    // loop.pm_deg
    parameter real SLEW_V_PER_US = 20.0,    // settle.slew_v_per_us, far end
    parameter real BIAS_NS       = 150.0,   // bias_start.start_ns
    parameter real GOOD_NS       = 0.0,     // good_start.good_ns
    parameter real LINE_R_OHM    = 300.0,   // line of tb/line.spice
    parameter real LINE_C_F      = 20.0e-12,// line of tb/line.spice
    parameter real STEP_NS       = 0.1      // integration step
) (
    input  logic pd,
    input  logic clk,
    input  real  vref,
    output real  out,
    output real  far,
    output logic rdy
);

  // ---------------------------------------------------------------------------
  // Sequencer, as synthesised
  // ---------------------------------------------------------------------------
  logic en_bias, en_main, en_nic;

  // The supply-good detector holds the reset for its own start after PD falls.
  logic good;
  real  released_at = -1.0;

  always #(STEP_NS) begin
    if (pd) released_at = -1.0;
    else if (released_at < 0.0) released_at = $realtime;
    good = released_at >= 0.0 && $realtime - released_at >= GOOD_NS;
  end

  seq sequencer (
      .clk    (clk & !pd & !rdy),
      .rst_n  (!pd && good),
      .en_bias(en_bias),
      .en_main(en_main),
      .en_nic (en_nic),
      .rdy    (rdy)
  );

  // ---------------------------------------------------------------------------
  // Closed main loop as a second-order system
  // ---------------------------------------------------------------------------
  // A loop gain K / (s (1 + s/p)) with crossover wc and margin PM has
  // p = wc tan(PM) and K = wc sqrt(1 + (wc/p)^2), so the closed loop has
  // wn = sqrt(K p) and zeta = p / (2 wn).
  // A two-pole loop has less than 90 deg of margin. A larger measured margin
  // comes from a zero near crossover, which this form cannot describe, so it
  // is taken as 89 deg, the nearest that the form can give.
  localparam real PI    = 3.14159265358979;
  localparam real PM_FIT = (PM_DEG > 89.0) ? 89.0 : PM_DEG;
  localparam real WC    = 2.0 * PI * UGB_HZ;
  localparam real POLE  = WC * $tan(PM_FIT * PI / 180.0);
  localparam real GAIN  = WC * $sqrt(1.0 + (WC / POLE) ** 2);
  localparam real WN    = $sqrt(GAIN * POLE);
  localparam real ZETA  = POLE / (2.0 * WN);
  localparam real SLEW  = SLEW_V_PER_US * 1.0e6;
  localparam real DT    = STEP_NS * 1.0e-9;
  // The far end follows OUT through the distributed line. Its Elmore delay,
  // R C / 2, is taken as one first-order lag.
  localparam real TAU_LINE = LINE_R_OHM * LINE_C_F / 2.0;

  real rate;
  real accel;
  real bias_since;

  // parameters that no loop can have
  initial
    if (UGB_HZ <= 0.0 || PM_DEG <= 0.0 || PM_DEG >= 180.0 || SLEW_V_PER_US <= 0.0 ||
        BIAS_NS < 0.0 || GOOD_NS < 0.0 || LINE_R_OHM <= 0.0 || LINE_C_F <= 0.0 || STEP_NS <= 0.0)
      $fatal(1, "line_driver_model: parameter out of range (UGB_HZ %g, PM_DEG %g, SLEW_V_PER_US %g, BIAS_NS %g, GOOD_NS %g)",
             UGB_HZ, PM_DEG, SLEW_V_PER_US, BIAS_NS, GOOD_NS);

  initial begin
    out        = 0.0;
    far        = 0.0;
    rate       = 0.0;
    bias_since = -1.0;
  end

  // bias settles a fixed time after its enable
  // Both edges are named, because Verilator takes a bare @(en_bias) as
  // combinational logic and reruns it on every clock edge.
  always @(posedge en_bias or negedge en_bias) bias_since = en_bias ? $realtime : -1.0;

  // Semi-implicit Euler. The rate is clipped to the slew rate, and the
  // output holds while the amplifier is off (its output is high-impedance).
  always #(STEP_NS) begin
    if (en_main && bias_since >= 0.0 && $realtime - bias_since >= BIAS_NS) begin
      accel = WN * WN * (vref - out) - 2.0 * ZETA * WN * rate;
      rate  = rate + accel * DT;
      if (rate > SLEW) rate = SLEW;
      if (rate < -SLEW) rate = -SLEW;
      out = out + rate * DT;
    end else begin
      rate = 0.0;
    end
    far = far + (out - far) * (1.0 - $exp(-DT / TAU_LINE));
  end

endmodule
