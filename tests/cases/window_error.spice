* window_error: excursions of known size about 0.6 V
* {up} above and {down} below the target inside the window
.param up=5m down=3m
vs a 0 pwl(0 0 1u 0.6 2u 0.6 2.2u {0.6+up} 2.4u 0.6 2.6u {0.6-down} 2.8u 0.6 3u 0.6)
r1 a 0 1k
.control
tran 1n 3u
let window_sig = v(a)
let window_target = 0.6
let window_from = 2.0u
let window_to = 3u
.include ../../tb/measure/window_error.ctl
let error_mv = window_error*1e3
print error_mv
.endc
.end
