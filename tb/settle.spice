* settle: 0.4 V to 0.6 V reference step, far end of the line
* ============================================================================
* settle.spice  rising step, then the falling step as a listed case
* ============================================================================
.include ../spice/ald_core.spice
.include line.spice

* supplies
vdd vdd 0 {vdd}
ven en  0 {vdd}

* converter enables, low in the low-power mode
.param lp = 0
ven_nic en_nic_source 0 {vdd*(1-lp)}
ren_nic en_nic_source en_nic 1k

* reference through 1 kohm, 5 ns edges
vref vref_source 0 pwl(0 0.4 100n 0.4 105n 0.6 1.1u 0.6 1.105u 0.4)
rref vref_source vref 1k

* both loops closed
xdut vdd 0 vref out out nload nload en en en_nic en_nic ald_core
xline out far line

.control
tran 0.5n 2u

* step waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata step.txt v(vref) v(out) v(far)

* 1% of the 0.2 V step about the far end's own final value
* The band follows the settled value, not 0.6 V, because the untrimmed offset
* would otherwise decide this row. Offset and function rows judge accuracy.
let settle_sig = v(far)
let settle_tol = 2m
let settle_quiet = 100n

* rising step
let settle_t0 = 100n
let settle_t1 = 1.1u
.include measure/settle_final.ctl
let settle_ns = settle_time*1e9

* slew rate through the middle of the rising step
meas tran slew_start when v(far)=0.45 rise=1
meas tran slew_end when v(far)=0.55 rise=1
let slew_v_per_us = 0.1/(slew_end - slew_start)/1e6
print settle_ns slew_v_per_us

* falling step, which clips the converter
let settle_t0 = 1.1u
let settle_t1 = 2u
.include measure/settle_final.ctl
let fall_settle_ns = settle_time*1e9
print fall_settle_ns
.endc
.end
