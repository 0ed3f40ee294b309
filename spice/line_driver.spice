* ============================================================================
* line_driver.spice  bias-line driver macro
* ============================================================================
.subckt line_driver VDD VSS VREF OUT PD CLK RDY LP

* analog core, both loops closed
xcore  VDD VSS VREF OUT OUT NLOAD NLOAD EN_BIAS EN_MAIN EN_WARM EN_NIC  ald_core

* always-on cells and sequencer
xgood  VDD VSS PD VDD_LOW  supply_good
xpower VDD VSS PD CLK LP SEQ_VDD SEQ_CLK SEQ_RSTN SEQ_LP SEQ_BIAS SEQ_MAIN SEQ_WARM
+      SEQ_NIC SEQ_RDY SEQ_IDLE EN_BIAS EN_MAIN EN_WARM EN_NIC RDY VDD_LOW  seq_power
xseq   SEQ_VDD VSS SEQ_CLK SEQ_RSTN SEQ_LP SEQ_BIAS SEQ_MAIN SEQ_WARM SEQ_NIC SEQ_RDY
+      SEQ_IDLE  seq

* estimated wire loads of the enables
cw_en_bias EN_BIAS VSS 20f
cw_en_main EN_MAIN VSS 30f
cw_en_warm EN_WARM VSS 30f
cw_en_nic  EN_NIC  VSS 30f
cw_lp      LP      VSS 10f
.ends line_driver
