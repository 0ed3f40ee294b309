* ramp: supply ramp from 0 V with power-down tied low
* ============================================================================
* ramp.spice  wake on a 10 us supply ramp, PD low
* ============================================================================
.include ../spice/ald_core.spice
.include ../spice/line_driver.spice
.include line.spice

* supply ramp from 0 V, then held
vdd  vdd  0 pwl(0 0 10u {vdd})
vref vref_source 0 {0.6 + 0}
rref vref_source vref 1k

* clock at 10 MHz, power-down tied low, both through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 25n 1n 1n 49n 100n)
rclk clk_source clk 50
vpd  pd_source 0 0
rpd  pd_source pd 50

* macro into the line, which starts at 0 V
* mode pin, 1 for the low-power mode, following the ramping supply
.param lp = 0
blp lp_source 0 v = {lp}*v(vdd)
rlp lp_source lp 1k

xdut vdd 0 vref out pd clk rdy lp line_driver
xline out far line
rbleed far 0 1meg

.control
save v(vdd) v(out) v(far) v(rdy) v(xdut.vdd_low)
tran 2n 16.1u

* peaks above the settled values
meas tran peak_out max v(out) from=0 to=15.5u
meas tran end_out avg v(out) from=15.5u to=16u
meas tran peak_far max v(far) from=0 to=15.5u
meas tran end_far avg v(far) from=15.5u to=16u
let peak_out_mv = (peak_out - end_out)*1e3
let peak_far_mv = (peak_far - end_far)*1e3
print peak_out_mv peak_far_mv

* far end's entry into the 1% band about its own settled value
let settle_sig = v(far)
let settle_target = end_far
let settle_tol = 6m
let settle_t0 = 0
let settle_t1 = 16u
.include measure/settle.ctl
* RDY against 80% of the supply, because until VDD passes the supply-good
* detector's rising trip RDY is not held at 0 V and can follow about half of it
let rdy_margin = v(rdy) - 0.8*v(vdd) - 50m
meas tran rdy_at when rdy_margin=0 rise=1
meas tran vdd_at_rdy find v(vdd) at=rdy_at
let rdy_after_band_us = (rdy_at - settle_last)*1e6
let rdy_us = rdy_at*1e6
print rdy_after_band_us rdy_us vdd_at_rdy

* wake from the detector's release
let low_margin = v(xdut.vdd_low) - 0.5*v(vdd)
meas tran release_at when low_margin=0 fall=last from=0 to=16u
meas tran vdd_at_release find v(vdd) at=release_at
let wake_from_release_us = (settle_last - release_at)*1e6
let rdy_from_release_us = (rdy_at - release_at)*1e6
print vdd_at_release wake_from_release_us rdy_from_release_us
.endc
.end
