* settle_final_ring: excursions of known size about an offset final value
* A ramp from 0.4 V to {final} ends at 110 ns, then a triangle of {first}
* peaks at 300 ns and one of {second} at 500 ns, each 20 ns wide.
.param final=0.605 first=5m second=-5m
vs a 0 pwl(0 0.4 100n 0.4 110n {final} 290n {final} 300n {final+first} 310n {final}
+          490n {final} 500n {final+second} 510n {final} 1.1u {final})
r1 a 0 1k
.control
tran 0.5n 1.1u
let settle_sig = v(a)
let settle_tol = 2m
let settle_quiet = 100n
let settle_t0 = 100n
let settle_t1 = 1.1u
.include ../../tb/measure/settle_final.ctl
let settle_ns = settle_time*1e9
print settle_ns
.endc
.end
