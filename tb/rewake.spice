* rewake: power-down entry and wake transients with the line charged
* ============================================================================
* rewake.spice  fresh wake, 300 ns and 20 ns power-down pulses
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

* released at 0.2 us, pulsed for 300 ns at 2 us and for 20 ns at 4 us
vpd pd_source 0 pwl(0 {vdd} 200n {vdd} 201n 0 2u 0 2.001u {vdd} 2.3u {vdd} 2.301u 0
+                   4u 0 4.001u {vdd} 4.02u {vdd} 4.021u 0)
rpd pd_source pd 50

* macro into the line, which starts at 0 V and floats in power-down
xdut vdd 0 vref out pd clk rdy line_driver
xline out far line
rbleed far 0 1meg

.control
save v(out) v(far) v(pd) v(xdut.en_nic)
tran 1n 5.6u

* peak above the settled value, OUT and far end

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

* re-wake after the 300 ns pulse
meas tran long_max_out max v(out) from=2.301u to=3.95u
meas tran long_end_out find v(out) at=3.95u
meas tran long_max_far max v(far) from=2.301u to=3.95u
meas tran long_end_far find v(far) at=3.95u
let long_over_out_mv = (long_max_out - long_end_out)*1e3
let long_over_far_mv = (long_max_far - long_end_far)*1e3

* re-wake after the 20 ns pulse
meas tran short_max_out max v(out) from=4.021u to=5.6u
meas tran short_end_out find v(out) at=5.6u
meas tran short_max_far max v(far) from=4.021u to=5.6u
meas tran short_end_far find v(far) at=5.6u
let short_over_out_mv = (short_max_out - short_end_out)*1e3
let short_over_far_mv = (short_max_far - short_end_far)*1e3

print pd_step_out_mv pd_step_far_mv fresh_over_out_mv fresh_over_far_mv
print long_over_out_mv long_over_far_mv short_over_out_mv short_over_far_mv
.endc
.end
