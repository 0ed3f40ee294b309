* whole: macro with its sequencer, wake from power-down into the line
* ============================================================================
* whole.spice  wake time, error, supply current, converter start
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

* macro into the line, which starts at 0 V
* mode pin, 1 for the low-power mode
.param lp = 0
vlp lp_source 0 {lp*vdd}
rlp lp_source lp 1k

xdut vdd 0 vref out pd clk rdy lp line_driver
xline out far line
rbleed far 0 1meg

.control
tran 1n 3u

* wake waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(pd) v(xdut.en_bias) v(xdut.en_main) v(xdut.en_nic) v(rdy) v(out) v(far)

* wake: PD release until the far end stays within 1% of 0.6 V
let settle_sig = v(far)
let settle_target = 0.6
let settle_tol = 6m
let settle_t0 = 200n
let settle_t1 = 3u
.include measure/settle.ctl
let wake_us = settle_time*1e6
print wake_us

* error after wake
let window_sig = v(far)
let window_target = 0.6
let window_from = 2.5u
let window_to = 3u
.include measure/window_error.ctl
let error_mv = window_error*1e3
print error_mv

* supply current, awake and settled
meas tran idd_avg avg i(vdd) from=2.5u to=3u
let idd_ma = -idd_avg*1e3
print idd_ma

* step on OUT as the converter starts
meas tran nic_on when v(xdut.en_nic)=0.9 rise=1
meas tran out_at_nic find v(out) at=nic_on
let window_sig = v(out)
let window_target = out_at_nic
let window_from = nic_on
let window_to = nic_on + 300n
.include measure/window_error.ctl
let nic_step_mv = window_error*1e3
meas tran rdy_at when v(rdy)=0.9 rise=1
let rdy_us = rdy_at*1e6
print nic_step_mv rdy_us
.endc
.end
