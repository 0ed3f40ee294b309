* psrr: supply rejection from VDD to the far end of the line
* ============================================================================
* psrr.spice  supply rejection at 10 kHz and 1 MHz
* ============================================================================
.include ../spice/ald_core.spice
.include line.spice

* supply with the ac stimulus, reference held
vdd  vdd  0 dc {vdd} ac 1
vref vref_source 0 {0.6 + 0}
rref vref_source vref 1k

* The enables come from the sequencer's switched rail, so they follow VDD.
ren vdd en 1k

* converter enables, held low in the low-power mode
.param lp = 0
bnic en_nic_source 0 v = {1-lp}*v(vdd)
ren_nic en_nic_source en_nic 1k

* both loops closed, line attached
xdut vdd 0 vref out out nload nload en en en_nic en_nic ald_core
xline out far line

.control
ac dec 40 1k 100meg

* attenuation from VDD, positive in dB
let psrr_curve = -db(v(far))
meas ac psrr_10k_db find psrr_curve at=10k
meas ac psrr_1m_db find psrr_curve at=1meg
print psrr_10k_db psrr_1m_db
.endc
.end
