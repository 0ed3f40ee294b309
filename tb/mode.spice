* mode: low-power wake, then mode changes while awake
* ============================================================================
* mode.spice  low-power wake and mode changes each way
* ============================================================================
.include ../spice/ald_core.spice
.include ../spice/line_driver.spice
.include line.spice

* supply and reference
vdd  vdd  0 {vdd}
vref vref_source 0 0.6
rref vref_source vref 1k

* clock at 10 MHz and power-down released at 0.2 us, through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 25n 1n 1n 49n 100n)
rclk clk_source clk 50
vpd  pd_source 0 pwl(0 {vdd} 200n {vdd} 201n 0)
rpd  pd_source pd 50

* LP high through the wake, low at 2.5 us, high again at 5 us
vlp lp_source 0 pwl(0 {vdd} 2.5u {vdd} 2.501u 0 5u 0 5.001u {vdd})
rlp lp_source lp 1k

* macro into the line, which starts at 0 V
xdut vdd 0 vref out pd clk rdy lp line_driver
xline out far line
rbleed far 0 1meg

.control
tran 1n 6.5u

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata mode.txt v(lp) v(xdut.en_warm) v(xdut.en_nic) v(rdy) v(out) v(far)

* low-power wake: PD release until the far end stays within 1% of 0.6 V
let settle_sig = v(far)
let settle_target = 0.6
let settle_tol = 6m
let settle_t0 = 200n
let settle_t1 = 2.5u
.include measure/settle.ctl
let wake_us = settle_time*1e6
print wake_us

* error and supply current in the low-power mode, clock stopped
let window_sig = v(far)
let window_target = 0.6
let window_from = 2u
let window_to = 2.5u
.include measure/window_error.ctl
let error_mv = window_error*1e3
meas tran idd_avg avg i(vdd) from=2u to=2.5u
let idd_ma = -idd_avg*1e3
print error_mv idd_ma

* into cancellation: OUT and the far end against their values at the LP edge
meas tran out_at_run find v(out) at=2.5u
meas tran far_at_run find v(far) at=2.5u
let window_sig = v(out)
let window_target = out_at_run
let window_from = 2.5u
let window_to = 5u
.include measure/window_error.ctl
let to_run_out_mv = window_error*1e3
let window_sig = v(far)
let window_target = far_at_run
.include measure/window_error.ctl
let to_run_far_mv = window_error*1e3
print to_run_out_mv to_run_far_mv

* back into the low-power mode
meas tran out_at_lp find v(out) at=5u
meas tran far_at_lp find v(far) at=5u
let window_sig = v(out)
let window_target = out_at_lp
let window_from = 5u
let window_to = 6.5u
.include measure/window_error.ctl
let to_lp_out_mv = window_error*1e3
let window_sig = v(far)
let window_target = far_at_lp
.include measure/window_error.ctl
let to_lp_far_mv = window_error*1e3
print to_lp_out_mv to_lp_far_mv

* RDY through both changes, as a fraction of the supply
meas tran rdy_low min v(rdy) from=2.5u to=6.5u
meas tran supply find v(vdd) at=2.5u
let rdy_low_frac = rdy_low/supply
print rdy_low_frac

* each change reached its end: EN_NIC up after 2.5 us, EN_WARM down after 5 us
meas tran nic_up when v(xdut.en_nic)=0.9 rise=1 from=2.5u
meas tran warm_down when v(xdut.en_warm)=0.9 fall=1 from=5u
let to_run_us = (nic_up - 2.5u)*1e6
let to_lp_us = (warm_down - 5u)*1e6
print to_run_us to_lp_us
.endc
.end
