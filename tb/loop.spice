* loop: main-loop gain into the line, converter active and held clipped
* ============================================================================
* loop.spice  main-loop crossover and phase margin
* ============================================================================
.include ../spice/ald_core.spice
.include line.spice

* supplies and reference, 0.4 V for the low-reference rows
.param vref_dc = 0.6

* line capacitance, 12 pF to 40 pF for the datasheet's line range
.param line_c = 20p

vdd  vdd  0 {vdd}
vref vref_source 0 {vref_dc}
rref vref_source vref 1k
ven  en   0 {vdd}

* converter enables, low in the low-power mode
.param lp = 0
ven_nic en_nic_source 0 {vdd*(1-lp)}
ren_nic en_nic_source en_nic 1k

* loop broken at FB, line attached
xdut vdd 0 vref out tian_x nout nload en en en_nic en_nic ald_core
vtian out tian_x dc 0 ac 0
itian 0 tian_x dc 0 ac 0
xline out far line c_line={line_c}

* NOUT joined to NLOAD, or NLOAD held at the clip level. In the low-power
* mode NLOAD is tied to OUT, so the clip source sits at the reference.
rjoin  nout  nload 1m
rclip  nload clip  1e12
vclip  clip  0 {lp > 0.5 ? vref_dc : 0.3}

.control
.include measure/loop_gain.ctl
let ugb_hz = tian_ugb
let pm_deg = tian_pm
print ugb_hz pm_deg

* loop gain for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt tian_db tian_deg

* converter clipped: NLOAD held, so C_N loads OUT to a fixed node
alter rjoin = 1e12
alter rclip = 1m
.include measure/loop_gain.ctl
let ugb_clipped_hz = tian_ugb
let pm_clipped_deg = tian_pm
print ugb_clipped_hz pm_clipped_deg
.endc
.end
