* good_start: supply-good detector's start after PD release
* ============================================================================
* good_start.spice  release of VDD_LOW after PD falls, supply steady
* ============================================================================

* supply steady at the corner's level
vdd vdd 0 {vdd}

* power-down released at 100 ns through 50 ohm
vpd pd_source 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rpd pd_source pd 50

* detector into the reset gate of seq_power
xdut vdd 0 pd vdd_low supply_good
xload rail_n pd vdd_low 0 0 vdd vdd seq_rstn sky130_fd_sc_hd__nor3_1
vrail rail_n 0 0

.control
save v(vdd) v(vdd_low)
tran 1n 2u

* start: PD release to VDD_LOW through half the supply
let good_margin = v(vdd_low) - 0.5*v(vdd)
meas tran good_at when good_margin=0 fall=1 from=101n
let good_ns = (good_at - 100n)*1e9
print good_ns
.endc
.end
