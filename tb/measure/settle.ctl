* ============================================================================
* settle.ctl  time to enter and stay in a band
* ============================================================================
* Include inside a .control block after a transient. Inputs: settle_sig,
* settle_target, settle_tol, settle_t0 and settle_t1. A signal still outside
* the band at settle_t1 gives the whole window, which is only a lower bound,
* and a signal that never enters it leaves the measure failed.
let settle_err = abs(settle_sig - settle_target) - settle_tol
meas tran settle_last when settle_err=0 cross=last from=$&settle_t0 to=$&settle_t1
meas tran settle_end find settle_err at=$&settle_t1
let settle_ok = settle_end lt 0
let settle_time = settle_ok*(settle_last - settle_t0) + (1 - settle_ok)*(settle_t1 - settle_t0)
