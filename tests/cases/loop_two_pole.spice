* loop_two_pole: Tian probe on a loop of known gain
* T(s) = A0 / ((1 + s/w1)(1 + s/w2)), A0 = {a0}, 10 kHz and 20 MHz poles
.param a0=1000
vin inp 0 dc 0.6
e1 n1 0 inp fb {a0}
r1 n1 n2 1k
c1 n2 0 {1/(2*3.14159265*1k*10k)}
e2 n3 0 n2 0 1
r2 n3 out 1k
c2 out 0 {1/(2*3.14159265*1k*20meg)}
vtian out tian_x dc 0 ac 0
itian 0 tian_x dc 0 ac 0
rx tian_x fb 1m
rfb fb 0 1meg
.control
.include ../../tb/measure/loop_gain.ctl
let ugb_hz = tian_ugb
let pm_deg = tian_pm
print ugb_hz pm_deg
.endc
.end
