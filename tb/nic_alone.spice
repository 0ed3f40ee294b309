* nic_alone: cancelled capacitance of the converter core on its own
* ============================================================================
* nic_alone.spice  converter core alone, driven output
* ============================================================================
.include line.spice

* supply and enables
vdd    vdd       0 {vdd}
ven    en_source 0 {vdd}
rmain  en_source en_main 10k
rnic   en_source en_nic  10k

* bias sink, a 1:4 NMOS mirror as in bias_core
iref   vdd   nb    {5u + 0}
xmref  nb    nb    0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xmsink ibias nb    0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1

* converter, NOUT joined to NLOAD
xdut   vdd 0 nic_out nload nload ibias en_main en_nic nic_core

* test source, with the converter and the line each sensed
vtest  drive 0 dc {0.6 + 0} ac 1
vnic   drive nic_out 0
vline  drive line_in 0
xline  line_in far line

.control
ac dec 40 1meg 20meg
let admittance_nic = i(vnic)
let admittance_line = i(vline)
let admittance_at = 5meg
.include measure/admittance.ctl
let c_cancel_pf = admittance_cancel*1e12
print c_cancel_pf
.endc
.end
