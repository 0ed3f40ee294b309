* start_point: an RC node of known DC value beside a circuit with or without a DC solution
* With broken=1 the current into b is 1 mA (1 + v(b)^2) into 1 kohm, which has
* no DC solution, so the operating point falls back to the 1 ps transient.
.param broken=0 offset=0
b1 0 b i = {broken}*1e-3*(1 + v(b)*v(b))
r1 b 0 1k
c1 b 0 1n
vs s 0 {0.6 + offset}
rs s f 300
cf f 0 20p
.control
optran 1 1 1 1e-12 1e-12 0
tran 1n 10n
let start_sig = v(f)
let start_target = 0.6
let start_tol = 1m
.include ../../tb/measure/start_point.ctl
if start_ok
  let node_mv = v(f)[0]*1e3
  print node_mv
end
.endc
.end
