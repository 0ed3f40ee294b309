* ============================================================================
* admittance.ctl  cancelled capacitance and lowest net load
* ============================================================================
* Include inside a .control block after an ac run with a 1 V test source.
* Inputs: admittance_nic and admittance_line, the currents into the converter
* and into the line, and admittance_at, the frequency of the cancellation.
* Results: admittance_cancel and admittance_net_lowest (F).
let admittance_cancel_f = -imag(admittance_nic)/(2*pi*frequency)
let admittance_net_f = imag(admittance_nic + admittance_line)/(2*pi*frequency)
meas ac admittance_cancel find admittance_cancel_f at=$&admittance_at
meas ac admittance_net_lowest min admittance_net_f
