* ============================================================================
* loop_gain.ctl  Tian loop-gain probe, crossover and phase margin
* ============================================================================
* Include inside a .control block. The deck places vtian from the driving
* node to tian_x and itian from ground into tian_x, both at ac 0. Results:
* tian_t (return ratio), tian_ugb (Hz) and tian_pm (deg).

* voltage injection
alter vtian acmag=1
alter itian acmag=0
ac dec 40 1k 1g
set tian_first = $curplot

* current injection
alter vtian acmag=0
alter itian acmag=1
ac dec 40 1k 1g

* return ratio
let tian_ip1 = {$tian_first}.i(vtian)
let tian_vp1 = {$tian_first}.v(tian_x)
let tian_xt = 2*(tian_ip1*v(tian_x) - tian_vp1*i(vtian)) - tian_vp1 - i(vtian)
let tian_t = tian_xt/(1 - tian_xt)
let tian_db = db(tian_t)
let tian_deg = 180*cph(tian_t)/pi

* A loop that is positive at DC starts near +180 deg, so it is moved down a
* turn and shows a negative margin rather than a false large one.
let tian_deg = tian_deg - 360*(tian_deg[0] gt 90)

* crossover and margin
meas ac tian_ugb when tian_db=0 fall=1
meas ac tian_phase find tian_deg at=tian_ugb
let tian_pm = 180 + tian_phase
alter vtian acmag=0
alter itian acmag=0
