* long_pd: wake from the DC power-down state, line floating or held
* ============================================================================
* long_pd.spice  wake after an arbitrarily long power-down
* ============================================================================
.include ../spice/ald_core.spice
.include ../spice/line_driver.spice
.include line.spice

* supplies and references, one set a macro
vdd_float  vdd_float 0 {vdd}
vdd_held   vdd_held  0 {vdd}
vref_float vref_source_float 0 {0.6 + 0}
rref_float vref_source_float vref_float 1k
vref_held  vref_source_held  0 {0.6 + 0}
rref_held  vref_source_held  vref_held  1k

* clock at 10 MHz and PD released at 0.2 us, through 50 ohm to each macro
vclk clk_source 0 pulse(0 {vdd} 25n 1n 1n 49n 100n)
rclk_float clk_source clk_float 50
rclk_held  clk_source clk_held  50
vpd pd_source 0 pwl(0 {vdd} 200n {vdd} 201n 0)
rpd_float pd_source pd_float 50
rpd_held  pd_source pd_held  50

* mode pin of both macros, 1 for the low-power mode
.param lp = 0
vlp lp_source 0 {lp*vdd}
rlp lp_source lp 1k

* macros into their lines, 100 Mohm bleed at each far end
xfloat vdd_float 0 vref_float out_float pd_float clk_float rdy_float lp line_driver
xline_float out_float far_float line
rbleed_float far_float 0 100meg
xheld vdd_held 0 vref_held out_held pd_held clk_held rdy_held lp line_driver
xline_held out_held far_held line
rbleed_held far_held 0 100meg

* Line holders, off-macro. Both hold their far end at 0.6 V in the operating
* point, so that the wake starts from the DC power-down state. The first lets
* go at once; the second about 25 ns before EN_MAIN (0.825 us), as in rewake.
vhold hold 0 {0.6 + 0}
vhold_float hold_float_on 0 pwl(0 1 1n 1 1.001n 0)
vhold_held  hold_held_on  0 pwl(0 1 801n 1 801.001n 0)
shold_float far_float hold hold_float_on 0 line_holder
shold_held  far_held  hold hold_held_on  0 line_holder
.model line_holder sw vt=0.5 vh=0.1 ron=10 roff=1e13

.control
save v(out_float) v(far_float) v(out_held) v(far_held) i(vdd_float)
+    v(xfloat.xcore.xmain.n1) v(xheld.xcore.xmain.n1)

* A failed operating point must not pass for a DC one, so the transient
* fallback is cut to 1 ps and the start is checked below.
optran 1 1 1 1e-12 1e-12 0
tran 1n 2.2u

* DC start: OUT of each macro at 0.6 V through its line
let start_target = 0.6
let start_tol = 1m
let start_sig = v(out_float)
.include measure/start_point.ctl
let start_float = start_ok
let start_sig = v(out_held)
.include measure/start_point.ctl
let start_held = start_ok

if start_float * start_held
  let n1_start_mv = v(xfloat.xcore.xmain.n1)[0]*1e3
  let idd_start_ua = -i(vdd_float)[0]*1e6

  * largest excursion either way from the settled value, from PD release
  let window_from = 201n
  let window_to = 2.2u
  let window_sig = v(out_float)
  meas tran float_end_out find v(out_float) at=2.2u
  let window_target = float_end_out
  .include measure/window_error.ctl
  let float_peak_out_mv = window_error*1e3
  let window_sig = v(far_float)
  meas tran float_end_far find v(far_float) at=2.2u
  let window_target = float_end_far
  .include measure/window_error.ctl
  let float_peak_far_mv = window_error*1e3

  let window_sig = v(out_held)
  meas tran held_end_out find v(out_held) at=2.2u
  let window_target = held_end_out
  .include measure/window_error.ctl
  let held_peak_out_mv = window_error*1e3
  let window_sig = v(far_held)
  meas tran held_end_far find v(far_held) at=2.2u
  let window_target = held_end_far
  .include measure/window_error.ctl
  let held_peak_far_mv = window_error*1e3

  * N1 at the end of the preset, against its settled value
  meas tran preset_n1 find v(xfloat.xcore.xmain.n1) at=810n
  meas tran settled_n1 find v(xfloat.xcore.xmain.n1) at=2.2u
  let preset_error_mv = abs(preset_n1 - settled_n1)*1e3

  print n1_start_mv idd_start_ua preset_error_mv
  print float_peak_out_mv float_peak_far_mv held_peak_out_mv held_peak_far_mv
end
.endc
.end
