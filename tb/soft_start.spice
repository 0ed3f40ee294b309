* soft_start: reference ramped from 0 V after the wake, far-end error
* ============================================================================
* soft_start.spice  far end against a reference ramp from 0 V
* ============================================================================
.include ../spice/ald_core.spice
.include ../spice/line_driver.spice
.include line.spice

* supply
vdd  vdd  0 {vdd}

* Reference held at 0 V through the wake and ramped to 0.6 V in 20 us from
* 2 us, once RDY is high at every corner.
vref vref_source 0 pwl(0 0 2u 0 22u {0.6 + 0})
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
save v(vref) v(far) v(rdy)
tran 2n 16u

* far end less the reference as the ramp passes each level
meas tran rdy_at when v(rdy)=0.9 rise=1
meas tran at_100 when v(vref)=0.1 rise=1
meas tran at_150 when v(vref)=0.15 rise=1
meas tran at_200 when v(vref)=0.2 rise=1
meas tran at_400 when v(vref)=0.4 rise=1
meas tran far_100 find v(far) at=at_100
meas tran far_150 find v(far) at=at_150
meas tran far_200 find v(far) at=at_200
meas tran far_400 find v(far) at=at_400
let rdy_us = rdy_at*1e6
let error_100_mv = (far_100 - 0.1)*1e3
let error_150_mv = (far_150 - 0.15)*1e3
let error_200_mv = (far_200 - 0.2)*1e3
let error_400_mv = (far_400 - 0.4)*1e3
print rdy_us error_100_mv error_150_mv error_200_mv error_400_mv
.endc
.end
