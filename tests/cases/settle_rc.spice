* settle_rc: single-pole step of known time constant
* tau = {tau}, step from {v0} to {v1} at 100 ns, 1% band
.param tau=50n v0=0.4 v1=0.6
vs src 0 pwl(0 {v0} 100n {v0} 100.1n {v1})
r1 src a 1k
c1 a 0 {tau/1k}
.control
tran 0.5n 1u
let settle_sig = v(a)
let settle_target = 0.6
let settle_tol = 0.002
let settle_t0 = 100n
let settle_t1 = 1u
.include ../../tb/measure/settle.ctl
let settle_ns = settle_time*1e9
print settle_ns
.endc
.end
