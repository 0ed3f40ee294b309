* ============================================================================
* ald_core.spice  analog core with loop-break pins
* ============================================================================
* FB, NOUT and NLOAD are brought out so that a testbench can break either
* loop. line_driver joins FB to OUT and NOUT to NLOAD.
.subckt ald_core VDD VSS VREF OUT FB NOUT NLOAD EN_BIAS EN_MAIN EN_WARM EN_NIC

* blocks
xbias VDD VSS EN_BIAS EN_WARM IB_MAIN IB_NIC          bias_core
xmain VDD VSS VREF FB OUT IB_MAIN EN_MAIN EN_BIAS     main_amp
xnic  VDD VSS OUT NOUT NLOAD IB_NIC EN_WARM EN_NIC    nic_core

* estimated wire loads
cw_out    OUT     VSS  60f
cw_fb     FB      VSS  15f
cw_nload  NLOAD   VSS  20f
cw_ibm    IB_MAIN VSS  10f
cw_ibn    IB_NIC  VSS  10f
cw_warm   EN_WARM VSS  20f
.ends ald_core
