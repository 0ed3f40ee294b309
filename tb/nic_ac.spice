* nic_ac: converter admittance against a driven output
* ============================================================================
* nic_ac.spice  cancelled capacitance and net load
* ============================================================================
.include line.spice

* supplies and reference, 0.4 V for the low-reference rows
.param vref_dc = 0.6
vdd  vdd  0 {vdd}
vref vref 0 {vref_dc}
ven  en   0 {vdd}

* blocks of ald_core, main amplifier off so that the test source owns OUT
xbias vdd 0 en en ib_main ib_nic bias_core
xmain vdd 0 vref drive drive ib_main 0 en main_amp
xnic  vdd 0 nic_out nload nload ib_nic en en nic_core

* test source, with the converter and the line each sensed
vtest drive 0 dc {vref_dc} ac 1
vnic  drive nic_out 0
vline drive line_in 0
xline line_in far line

.control
ac dec 40 100k 100meg
let admittance_nic = i(vnic)
let admittance_line = i(vline)
let admittance_at = 5meg
.include measure/admittance.ctl
let c_cancel_pf = admittance_cancel*1e12
let c_net_pf = admittance_net_lowest*1e12
print c_cancel_pf c_net_pf

* admittance curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata admittance.txt admittance_cancel_f admittance_net_f
.endc
.end
