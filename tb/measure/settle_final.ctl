* ============================================================================
* settle_final.ctl  settling into a band about the final value
* ============================================================================
* Include inside a .control block after a transient. Inputs: settle_sig,
* settle_tol, settle_t0, settle_t1 and settle_quiet. Output: settle_time and
* settle_final.

* clear results of an earlier use
* A failed meas keeps its old value, so a second use in one deck must start
* without the first one's results.
unlet settle_final settle_high settle_low settle_last settle_time

* final value
* The final value is the average over the last settle_quiet of the window, so
* residual ringing or solver noise at one time point does not move the band.
let settle_from = settle_t1 - settle_quiet
meas tran settle_final avg settle_sig from=$&settle_from to=$&settle_t1
meas tran settle_high max settle_sig from=$&settle_from to=$&settle_t1
meas tran settle_low min settle_sig from=$&settle_from to=$&settle_t1

* quiet check
* A signal that still moves by a quarter of the band over the stretch has no
* final value yet. Its error is then held above the band, so the crossing
* below fails and the run is void.
let settle_quiet_ok = (settle_high - settle_low) lt settle_tol/4
let settle_err = abs(settle_sig - settle_final) - settle_tol
let settle_err = settle_quiet_ok*settle_err + (1 - settle_quiet_ok)*settle_tol

* last exit from the band
meas tran settle_last when settle_err=0 cross=last from=$&settle_t0 to=$&settle_t1
let settle_time = settle_last - settle_t0
