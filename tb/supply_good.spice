* supply_good: trips and current of the supply-good detector
* ============================================================================
* supply_good.spice  trips on a slow supply ramp, PD low
* ============================================================================

* supply up over 200 us, held, then down over 200 us
vdd vdd 0 pwl(0 0 200u {vdd} 260u {vdd} 460u 0)

* power-down tied low through 50 ohm
vpd pd_source 0 0
rpd pd_source pd 50

* detector into the reset gate of seq_power
xdut vdd 0 pd vdd_low supply_good
xload rail_n pd vdd_low 0 0 vdd vdd seq_rstn sky130_fd_sc_hd__nor3_1
vrail rail_n 0 0

.control
save v(vdd) v(vdd_low) i(vdd)
tran 10n 460u 0 50n

* output against half the supply, so that it is judged at every level
let low_margin = v(vdd_low) - 0.5*v(vdd)

* rising trip: last release on the way up
meas tran release_at when low_margin=0 fall=last from=0 to=230u
meas tran trip_rise_v find v(vdd) at=release_at

* falling trip: first hold on the way down
meas tran hold_at when low_margin=0 rise=1 from=260u to=460u
meas tran trip_fall_v find v(vdd) at=hold_at
let hysteresis_mv = (trip_rise_v - trip_fall_v)*1e3
print trip_rise_v trip_fall_v hysteresis_mv

* current awake, at the corner's supply
meas tran idd_avg avg i(vdd) from=230u to=260u
let idd_ua = -idd_avg*1e6
print idd_ua
.endc
.end
