* loop_nic_off: main-loop gain into the line, converter disabled
* ============================================================================
* loop_nic_off.spice  main loop between EN_MAIN and EN_NIC
* ============================================================================
.include ../spice/ald_core.spice
.include line.spice

* supplies and reference
vdd  vdd  0 {vdd}
vref vref_source 0 {0.6 + 0}
rref vref_source vref 1k

* bias and main amplifier on, converter off, as held during a wake
ven     en_source 0 {vdd}
ren     en_source en 1k
ren_nic en_nic 0 1k

* loop broken at FB, line attached, NOUT joined to NLOAD
xdut vdd 0 vref out tian_x nload nload en en en en_nic ald_core
vtian out tian_x dc 0 ac 0
itian 0 tian_x dc 0 ac 0
xline out far line

.control
.include measure/loop_gain.ctl
let ugb_hz = tian_ugb
let pm_deg = tian_pm
print ugb_hz pm_deg

* loop gain for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt tian_db tian_deg
.endc
.end
