* ============================================================================
* window_error.ctl  worst deviation from a target in a window
* ============================================================================
* Include inside a .control block after a transient. Inputs: window_sig,
* window_target, window_from and window_to. Result: window_error (V).
meas tran window_max max window_sig from=$&window_from to=$&window_to
meas tran window_min min window_sig from=$&window_from to=$&window_to
let window_high = abs(window_max - window_target)
let window_low = abs(window_min - window_target)
let window_error = (window_high gt window_low)*window_high + (window_high le window_low)*window_low
