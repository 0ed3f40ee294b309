* rewake: power-down entry and wake transients, line floating or held
* ============================================================================
* rewake.spice  fresh wake, short pulses and a held line
* ============================================================================
.include ../spice/ald_core.spice
.include ../spice/line_driver.spice
.include line.spice

* supply and reference
vdd  vdd  0 {vdd}
vref vref_source 0 {0.6 + 0}
rref vref_source vref 1k

* clock at 10 MHz through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 25n 1n 1n 49n 100n)
rclk clk_source clk 50

* released at 0.2 us, pulsed for 300 ns at 2 us and for 20 ns at 4 us,
* then held from 5.6 us to 6.7 us
vpd pd_source 0 pwl(0 {vdd} 200n {vdd} 201n 0 2u 0 2.001u {vdd} 2.3u {vdd} 2.301u 0
+                   4u 0 4.001u {vdd} 4.02u {vdd} 4.021u 0 5.6u 0 5.601u {vdd} 6.7u {vdd} 6.701u 0)
rpd pd_source pd 50

* macro into the line, which starts at 0 V and floats in power-down
* mode pin, 1 for the low-power mode
.param lp = 0
vlp lp_source 0 {lp*vdd}
rlp lp_source lp 1k

xdut vdd 0 vref out pd clk rdy lp line_driver
xline out far line
rbleed far 0 100meg

* Line holder, off-macro: holds the far end at 0.6 V through the last power-down
* and lets go 20 ns before EN_MAIN, so that only the amplifier's own start moves it.
vhold hold 0 {0.6 + 0}
vhold_on hold_on 0 pwl(0 0 5.7u 0 5.701u 1 7.3u 1 7.301u 0)
shold far hold hold_on 0 line_holder
.model line_holder sw vt=0.5 vh=0.1 ron=10 roff=1e13

.control
save v(out) v(far)
tran 1n 8.9u

* fresh wake, overshoot above the settled value
meas tran fresh_max_out max v(out) from=200n to=1.95u
meas tran fresh_end_out find v(out) at=1.95u
meas tran fresh_max_far max v(far) from=200n to=1.95u
meas tran fresh_end_far find v(far) at=1.95u
let fresh_over_out_mv = (fresh_max_out - fresh_end_out)*1e3
let fresh_over_far_mv = (fresh_max_far - fresh_end_far)*1e3

* step at power-down entry, against the value just before it
let window_sig = v(out)
meas tran entry_out find v(out) at=1.99u
let window_target = entry_out
let window_from = 2u
let window_to = 2.3u
.include measure/window_error.ctl
let pd_step_out_mv = window_error*1e3
let window_sig = v(far)
meas tran entry_far find v(far) at=1.99u
let window_target = entry_far
.include measure/window_error.ctl
let pd_step_far_mv = window_error*1e3

* re-wakes, largest excursion either way from the settled value
let window_sig = v(out)
meas tran long_end_out find v(out) at=3.95u
let window_target = long_end_out
let window_from = 2.301u
let window_to = 3.95u
.include measure/window_error.ctl
let long_peak_out_mv = window_error*1e3
let window_sig = v(far)
meas tran long_end_far find v(far) at=3.95u
let window_target = long_end_far
.include measure/window_error.ctl
let long_peak_far_mv = window_error*1e3

let window_sig = v(out)
meas tran short_end_out find v(out) at=5.55u
let window_target = short_end_out
let window_from = 4.021u
let window_to = 5.55u
.include measure/window_error.ctl
let short_peak_out_mv = window_error*1e3
let window_sig = v(far)
meas tran short_end_far find v(far) at=5.55u
let window_target = short_end_far
.include measure/window_error.ctl
let short_peak_far_mv = window_error*1e3

let window_sig = v(out)
meas tran held_end_out find v(out) at=8.9u
let window_target = held_end_out
let window_from = 7.301u
let window_to = 8.9u
.include measure/window_error.ctl
let held_peak_out_mv = window_error*1e3
let window_sig = v(far)
meas tran held_end_far find v(far) at=8.9u
let window_target = held_end_far
.include measure/window_error.ctl
let held_peak_far_mv = window_error*1e3

print pd_step_out_mv pd_step_far_mv fresh_over_out_mv fresh_over_far_mv
print long_peak_out_mv long_peak_far_mv short_peak_out_mv short_peak_far_mv
print held_peak_out_mv held_peak_far_mv
.endc
.end
