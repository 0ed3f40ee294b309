* bias_start: reference start-up from en_bias, loaded by the bias diodes
* ============================================================================
* bias_start.spice  start-up time of the beta multiplier
* ============================================================================
* supply and reference
vdd  vdd  0 {vdd}
vref vref 0 0.6

* en_bias raised at 100 ns through 50 ohm, 1 ns edge
ven en_source 0 pwl(0 0 100n 0 101n {vdd})
ren en_source en 50

* bias core into both amplifiers, which stay disabled
xbias vdd 0 en 0 ib_main_sense ib_nic bias_core
vsense ib_main_sense ib_main 0
xmain vdd 0 vref out out ib_main 0 en main_amp
xnic  vdd 0 out nout nout ib_nic 0 0 nic_core
cout  out 0 20p

.control
tran 0.5n 2u

* within 5% of the final current, taken over the last 200 ns
let ib = i(vsense)
meas tran ib_final avg ib from=1.8u to=2u
let settle_sig = ib
let settle_target = ib_final
let settle_tol = 0.05*abs(ib_final)
let settle_t0 = 100n
let settle_t1 = 2u
.include measure/settle.ctl
let start_ns = settle_time*1e9
let ib_main_ua = -ib_final*1e6
print start_ns ib_main_ua
.endc
.end
