* pd: power-down current, clock running, reference and line held
* ============================================================================
* pd.spice  current delivered into the macro in power-down
* ============================================================================
.include ../spice/ald_core.spice
.include ../spice/line_driver.spice
.include line.spice

* supply, reference and line holder
vdd   vdd  0 {vdd}
vref  vref_source 0 0.6
rref  vref_source vref 1k
vline far  0 0.6

* clock running, power-down held
vclk clk_source 0 pulse(0 {vdd} 25n 1n 1n 49n 100n)
rclk clk_source clk 50
vpd  pd_source 0 {vdd}
rpd  pd_source pd 50

* mode pin, 1 for the low-power mode
.param lp = 0
vlp lp_source 0 {lp*vdd}
rlp lp_source lp 1k

xdut vdd 0 vref out pd clk rdy lp line_driver
xline out far line

.control
tran 1n 2u

* ten whole clock periods
set delivered_sources = ( vdd vref vline vclk vpd vlp )
let delivered_from = 1u
let delivered_to = 2u
.include measure/delivered.ctl
let ipd_ua = delivered_sum*1e6
print ipd_ua

* supply off with PD tied to it and the clock stopped, while the reference
* and the line are still held by another domain
alter vdd dc = 0
alter vpd dc = 0
alter @vclk[pulse] = [ 0 0 25n 1n 1n 49n 100n ]
tran 1n 1u
set delivered_sources = ( vref vline )
let delivered_from = 0.5u
let delivered_to = 1u
.include measure/delivered.ctl
let backdrive_ua = delivered_sum*1e6
meas tran backdrive_vdd avg i(vdd) from=0.5u to=1u
let backdrive_vdd_ua = backdrive_vdd*1e6
print backdrive_ua backdrive_vdd_ua
.endc
.end
