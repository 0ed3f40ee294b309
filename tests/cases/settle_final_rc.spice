* settle_final_rc: single-pole steps of known time constant
* tau = {tau}, up from {v0} to {v1} at 100 ns, down to {v2} at 1.1 us, then a
* drift of {drift} to the end, 2 mV band about each final value
.param tau=50n v0=0.4 v1=0.6 v2=0.4 drift=0
vs src 0 pwl(0 {v0} 100n {v0} 100.1n {v1} 1.1u {v1} 1.1001u {v2} 1.8u {v2} 2u {v2+drift})
r1 src a 1k
c1 a 0 {tau/1k}
.control
tran 0.5n 2u
let settle_sig = v(a)
let settle_tol = 2m
let settle_quiet = 100n

let settle_t0 = 100n
let settle_t1 = 1.1u
.include ../../tb/measure/settle_final.ctl
let settle_ns = settle_time*1e9
print settle_ns

let settle_t0 = 1.1u
let settle_t1 = 2u
.include ../../tb/measure/settle_final.ctl
let fall_settle_ns = settle_time*1e9
print fall_settle_ns
.endc
.end
