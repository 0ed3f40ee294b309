* noise: output noise of the settled macro into the line
* ============================================================================
* noise.spice  output noise at the far end and at OUT
* ============================================================================
* This is the small-signal noise of the settled macro with static enables.
* The sequencer is not simulated, and ngspice has no periodic noise analysis,
* so noise folded from the 10 MHz clock is not included. VDD is noiseless.
*
* noise_far_uv, noise_out_uv, spot_far_1k_nv and spot_far_100k_nv are the
* macro's own noise. The shares of the reference's 1 kohm source resistor
* and of the line's resistors are taken out in quadrature. The first is
* printed apart (*_rref_*), and so is the second at the far end.
.include ../spice/ald_core.spice
.include line.spice

* supplies and reference
vdd  vdd  0 {vdd}
vref vref_source 0 dc {0.6 + 0} ac 1
rref vref_source vref 1k

* enables high through the driver's impedance
ven en_source 0 {vdd}
ren en_source en 1k

* converter enables, low in the low-power mode
.param lp = 0
ven_nic en_nic_source 0 {vdd*(1-lp)}
ren_nic en_nic_source en_nic 1k

* both loops closed, line attached
xdut vdd 0 vref out out nload nload en en en_nic en_nic ald_core
xline out far line

* poly resistor check, a kit resistor against an ideal one, 1 uA each
ipoly  0 poly_a  dc 1u ac 1
xpoly  poly_a 0 0 sky130_fd_pr__res_high_po_1p41 l=33.5
iideal 0 ideal_a dc 1u ac 1
rideal ideal_a 0 10k

.control
* KLU gives wrong .noise results, so the Sparse solver is forced.
option sparse

* far end, 100 Hz to 10 MHz
noise v(far) vref dec 40 100 10meg 1
let rref_sq = onoise_total_rref^2
let line_sq = 0
foreach section 1 2 3 4 5 6 7 8 9 10
  let line_sq = line_sq + onoise_total_r.xline.r$section^2
end
let noise_far_uv = sqrt(onoise_total^2 - rref_sq - line_sq)*1e6
let noise_far_rref_uv = sqrt(rref_sq)*1e6
let noise_far_line_uv = sqrt(line_sq)*1e6
print noise_far_uv noise_far_rref_uv noise_far_line_uv

* OUT, 100 Hz to 10 MHz
noise v(out) vref dec 40 100 10meg 1
let rref_sq = onoise_total_rref^2
let line_sq = 0
foreach section 1 2 3 4 5 6 7 8 9 10
  let line_sq = line_sq + onoise_total_r.xline.r$section^2
end
let noise_out_uv = sqrt(onoise_total^2 - rref_sq - line_sq)*1e6
let noise_out_rref_uv = sqrt(rref_sq)*1e6
print noise_out_uv noise_out_rref_uv

* spot noise at the far end, 1 kHz and 100 kHz
* A two-point linear sweep puts both frequencies exactly on the grid. Each
* noise run leaves its integrated plot current, so the spectra are the plot
* before it.
noise v(far) vref lin 2 1k 100k 1
setplot previous
let rref_sq = onoise_rref^2
let line_sq = 0*onoise_spectrum
foreach section 1 2 3 4 5 6 7 8 9 10
  let line_sq = line_sq + onoise_r.xline.r$section^2
end
let spot = sqrt(onoise_spectrum^2 - rref_sq - line_sq)*1e9
let spot_rref = sqrt(rref_sq)*1e9
let spot_far_1k_nv = spot[0]
let spot_far_100k_nv = spot[1]
let spot_far_rref_1k_nv = spot_rref[0]
let spot_far_rref_100k_nv = spot_rref[1]
print spot_far_1k_nv spot_far_100k_nv spot_far_rref_1k_nv spot_far_rref_100k_nv

* poly resistor noise
* The density squared over the resistance is 4kT for both, so the ratio is 1
* when the kit's poly resistor makes its thermal noise.
op
set resistance_plot = $curplot
noise v(poly_a) ipoly lin 2 10k 20k
setplot previous
set poly_plot = $curplot
noise v(ideal_a) iideal lin 2 10k 20k
setplot previous
let poly_ohm = {$resistance_plot}.v(poly_a)/1u
let ideal_ohm = {$resistance_plot}.v(ideal_a)/1u
let poly_sq = {$poly_plot}.onoise_spectrum[0]^2
let ideal_sq = onoise_spectrum[0]^2
let poly_noise_ratio = (poly_sq/poly_ohm)/(ideal_sq/ideal_ohm)
print poly_noise_ratio
.endc
.end
