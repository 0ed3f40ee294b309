// ============================================================================
// line_driver_model.sv  real-number model of wake-up, settling and modes
// ============================================================================

`timescale 1ns / 1ps

module line_driver_model #(
    parameter real UGB_HZ             = 9.0e6,   // loop.ugb_hz
    parameter real PM_DEG             = 65.0,    // loop.pm_deg
    parameter real SLEW_V_PER_US      = 20.0,    // settle.slew_v_per_us, far end
    parameter real UGB_DARK_HZ        = 8.5e6,   // loop.ugb_hz at lp = 1
    parameter real PM_DARK_DEG        = 60.0,    // loop.pm_deg at lp = 1
    parameter real SLEW_DARK_V_PER_US = 20.0,    // settle.slew_v_per_us at lp = 1
    parameter real BIAS_NS            = 150.0,   // bias_start.start_ns
    parameter real GOOD_NS            = 0.0,     // good_start.good_ns
    parameter real LINE_R_OHM         = 300.0,   // line of tb/line.spice
    parameter real LINE_C_F           = 20.0e-12,// line of tb/line.spice
    parameter real STEP_NS            = 0.1      // integration step
) (
    input  logic pd,
    input  logic lp,
    input  logic clk,
    input  real  vref,
    output real  out,
    output real  far,
    output logic rdy
);

  // ---------------------------------------------------------------------------
  // Sequencer, as synthesised
  // ---------------------------------------------------------------------------
  logic en_bias, en_main, en_warm, en_nic, idle;

  // The supply-good detector holds the reset for its own start after PD falls.
  logic good;
  real  released_at = -1.0;

  always #(STEP_NS) begin
    if (pd) released_at = -1.0;
    else if (released_at < 0.0) released_at = $realtime;
    good = released_at >= 0.0 && $realtime - released_at >= GOOD_NS;
  end

  // Clock gate of seq_power. A difference between LP and the run state's mode
  // opens it, the idle flop closes it, and its latch holds the enable through
  // the high phase of CLK, so an LP edge never makes a runt clock edge.
  logic gate_open;
  logic gate_held;
  logic seq_clk;

  assign gate_open = !pd && (!idle || (lp ~^ en_warm));
  always_latch if (!clk) gate_held = gate_open;
  assign seq_clk = clk && !pd && gate_held;

  seq sequencer (
      .clk    (seq_clk),
      .rst_n  (!pd && good),
      .lp     (lp),
      .en_bias(en_bias),
      .en_main(en_main),
      .en_warm(en_warm),
      .en_nic (en_nic),
      .rdy    (rdy),
      .idle   (idle)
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
  localparam real PI = 3.14159265358979;

  function automatic real crossover(input real ugb_hz);
    return 2.0 * PI * ugb_hz;
  endfunction

  function automatic real pole(input real ugb_hz, input real pm_deg);
    return crossover(ugb_hz) * $tan(((pm_deg > 89.0) ? 89.0 : pm_deg) * PI / 180.0);
  endfunction

  function automatic real natural(input real ugb_hz, input real pm_deg);
    real wc = crossover(ugb_hz);
    real p  = pole(ugb_hz, pm_deg);
    return $sqrt(wc * $sqrt(1.0 + (wc / p) ** 2) * p);
  endfunction

  function automatic real damping(input real ugb_hz, input real pm_deg);
    return pole(ugb_hz, pm_deg) / (2.0 * natural(ugb_hz, pm_deg));
  endfunction

  // cancelling and dark loops
  localparam real WN_ON     = natural(UGB_HZ, PM_DEG);
  localparam real ZETA_ON   = damping(UGB_HZ, PM_DEG);
  localparam real SLEW_ON   = SLEW_V_PER_US * 1.0e6;
  localparam real WN_DARK   = natural(UGB_DARK_HZ, PM_DARK_DEG);
  localparam real ZETA_DARK = damping(UGB_DARK_HZ, PM_DARK_DEG);
  localparam real SLEW_DARK = SLEW_DARK_V_PER_US * 1.0e6;

  localparam real DT = STEP_NS * 1.0e-9;
  // The far end follows OUT through the distributed line. Its Elmore delay,
  // R C / 2, is taken as one first-order lag.
  localparam real TAU_LINE = LINE_R_OHM * LINE_C_F / 2.0;

  // parameters that no loop can have
  initial
    if (UGB_HZ <= 0.0 || PM_DEG <= 0.0 || PM_DEG >= 180.0 || SLEW_V_PER_US <= 0.0 ||
        UGB_DARK_HZ <= 0.0 || PM_DARK_DEG <= 0.0 || PM_DARK_DEG >= 180.0 || SLEW_DARK_V_PER_US <= 0.0 ||
        BIAS_NS < 0.0 || GOOD_NS < 0.0 || LINE_R_OHM <= 0.0 || LINE_C_F <= 0.0 || STEP_NS <= 0.0)
      $fatal(1, "line_driver_model: parameter out of range (UGB_HZ %g, PM_DEG %g, SLEW_V_PER_US %g, UGB_DARK_HZ %g, PM_DARK_DEG %g, SLEW_DARK_V_PER_US %g, BIAS_NS %g, GOOD_NS %g)",
             UGB_HZ, PM_DEG, SLEW_V_PER_US, UGB_DARK_HZ, PM_DARK_DEG, SLEW_DARK_V_PER_US, BIAS_NS, GOOD_NS);

  // ---------------------------------------------------------------------------
  // Loop and line
  // ---------------------------------------------------------------------------
  // The loop cancels from EN_NIC's rise until EN_WARM's fall, and is dark
  // otherwise, in the wake's MAIN state too. A switch changes the loop's
  // parameters alone and adds no step, because the converter's start and stop
  // are held to 6 mV at OUT, well inside the 1% band.
  logic cancelling = 1'b0;
  real wn;
  real zeta;
  real slew;
  real rate;
  real accel;
  real bias_since;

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
    if (en_nic)        cancelling = 1'b1;
    else if (!en_warm) cancelling = 1'b0;

    wn   = cancelling ? WN_ON   : WN_DARK;
    zeta = cancelling ? ZETA_ON : ZETA_DARK;
    slew = cancelling ? SLEW_ON : SLEW_DARK;

    if (en_main && bias_since >= 0.0 && $realtime - bias_since >= BIAS_NS) begin
      accel = wn * wn * (vref - out) - 2.0 * zeta * wn * rate;
      rate  = rate + accel * DT;
      if (rate > slew) rate = slew;
      if (rate < -slew) rate = -slew;
      out = out + rate * DT;
    end else begin
      rate = 0.0;
    end

    far = far + (out - far) * (1.0 - $exp(-DT / TAU_LINE));
  end

endmodule
