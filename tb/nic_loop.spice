* nic_loop: converter loop gain, main loop closed, line attached
* ============================================================================
* nic_loop.spice  converter loop crossover and phase margin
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

* converter loop broken between NOUT and NLOAD
xdut vdd 0 vref out out nout tian_x en en en en ald_core
vtian nout tian_x dc 0 ac 0
itian 0 tian_x dc 0 ac 0
xline out far line c_line={line_c}

.control
.include measure/loop_gain.ctl
let ugb_hz = tian_ugb
let pm_deg = tian_pm
print ugb_hz pm_deg
.endc
.end
