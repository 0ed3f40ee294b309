* offset: unity-gain DC point at VREF = 0.6 V
* ============================================================================
* offset.spice  output offset of the closed main loop
* ============================================================================
.include ../spice/ald_core.spice
.include line.spice

vdd  vdd  0 {vdd}
vref vref_source 0 0.6
rref vref_source vref 1k
ven  en   0 {vdd}

* converter enables, low in the low-power mode
.param lp = 0
ven_nic en_nic_source 0 {vdd*(1-lp)}
ren_nic en_nic_source en_nic 1k

xdut vdd 0 vref out out nload nload en en en_nic en_nic ald_core
xline out far line

.control
op
let offset_mv = (v(far) - v(vref_source))*1e3
print offset_mv
.endc
.end
