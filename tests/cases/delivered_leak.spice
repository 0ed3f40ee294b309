* delivered_leak: a supply leak into a held line
* 1 uA flows from the supply into the line holder, and 1 uA more from the
* reference to ground, so 2 uA is delivered in all while the signed sum is 1 uA.
vdd vdd 0 1.98
vline out 0 0.6
vref ref 0 0.6
rleak vdd out 1.38meg
rref ref 0 600k
vclk clk 0 pulse(0 1.98 25n 1n 1n 49n 100n)
cclk clk 0 10f
.control
tran 1n 2u
set delivered_sources = ( vdd vline vref vclk )
let delivered_from = 1u
let delivered_to = 2u
.include ../../tb/measure/delivered.ctl
let ipd_ua = delivered_sum*1e6
print ipd_ua
.endc
.end
