v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* nic_core.sch  negative-impedance converter core
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1500 -1500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1500 -1460 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1500 -1420 0 0 {name=p3 lab=OUT}
C {opin.sym} -1500 -1380 0 0 {name=p4 lab=NOUT}
C {iopin.sym} -1500 -1340 0 0 {name=p5 lab=NLOAD}
C {iopin.sym} -1500 -1300 0 0 {name=p6 lab=IBIAS}
C {ipin.sym} -1500 -1260 0 0 {name=p7 lab=EN_MAIN}
C {ipin.sym} -1500 -1220 0 0 {name=p8 lab=EN_NIC}

T {Enable complements} -1500 -1130 0 0 0.4 0.4 {}
L 4 -1500 -1090 -1100 -1090 {}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -1000 0 0 {name=MINVP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1420 -1000 0 0 {name=l1 lab=EN_NIC}
C {lab_pin.sym} -1380 -1030 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -1380 -1000 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -1380 -970 0 1 {name=l4 lab=NIC_OFF}
T {minimum size, drives three small gates} -1480 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 -850 0 0 {name=MINVN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1420 -850 0 0 {name=l5 lab=EN_NIC}
C {lab_pin.sym} -1380 -880 0 1 {name=l6 lab=NIC_OFF}
C {lab_pin.sym} -1380 -850 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -1380 -820 0 1 {name=l8 lab=VSS}
T {minimum size} -1480 -790 0 0 0.2 0.2 {}

T {Bias} -700 -1130 0 0 0.4 0.4 {}
L 4 -700 -1090 100 -1090 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -1000 0 0 {name=MDIODE L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -720 -1000 0 0 {name=l19 lab=IBIAS}
C {lab_pin.sym} -680 -1030 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} -680 -1000 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -680 -970 0 1 {name=l22 lab=IBIAS}
T {20 uA at 1.25 uA/um, Vsg 1.16 V at ss_cold} -780 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -1000 0 0 {name=MPULLUP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 -1000 0 0 {name=l23 lab=EN_MAIN}
C {lab_pin.sym} -380 -1030 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} -380 -1000 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -380 -970 0 1 {name=l26 lab=IBIAS}
T {turns the mirrors off until EN_MAIN, carries the sink} -480 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -1000 0 0 {name=MTAIL L=0.35 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -1000 0 0 {name=l27 lab=IBIAS}
C {lab_pin.sym} -80 -1030 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} -80 -1000 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -80 -970 0 1 {name=l30 lab=TAIL}
T {50 uA, 2.5 times the diode} -180 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -700 -800 0 0 {name=RGATE W=0.35 L=54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -700 -830 0 1 {name=l31 lab=IBIAS}
C {lab_pin.sym} -700 -770 0 1 {name=l32 lab=OUTPUT_GATE}
C {lab_pin.sym} -720 -800 0 0 {name=l33 lab=VSS}
T {50 kohm, delays the output source at wake
until the first stage holds STAGE1} -780 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -800 0 0 {name=CGATE model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 -830 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} -400 -770 0 1 {name=l35 lab=OUTPUT_GATE}
T {1 pF, holds the source gate against NOUT} -440 -730 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -1100 -1000 0 0 {name=MINV2P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1120 -1000 0 0 {name=l140 lab=EN_MAIN}
C {lab_pin.sym} -1080 -1030 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} -1080 -1000 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} -1080 -970 0 1 {name=l143 lab=MAIN_OFF}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -850 0 0 {name=MINV2N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1120 -850 0 0 {name=l144 lab=EN_MAIN}
C {lab_pin.sym} -1080 -880 0 1 {name=l145 lab=MAIN_OFF}
C {lab_pin.sym} -1080 -850 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} -1080 -820 0 1 {name=l147 lab=VSS}
T {MAIN_OFF, minimum size} -1180 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -800 0 0 {name=MGATEOFF L=0.35 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -800 0 0 {name=l148 lab=EN_MAIN}
C {lab_pin.sym} -80 -830 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} -80 -800 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} -80 -770 0 1 {name=l151 lab=OUTPUT_GATE}
T {turns the output source off within a few ns
at power-down, where RGATE alone takes 120 ns
and dumps charge into the line} -180 -730 0 0 0.2 0.2 {}


T {Converter amplifier} -700 -630 0 0 0.4 0.4 {}
L 4 -700 -590 900 -590 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -500 0 0 {name=MPAIRN L=0.35 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 -500 0 0 {name=l36 lab=FEEDBACK}
C {lab_pin.sym} -580 -530 0 1 {name=l37 lab=TAIL}
C {lab_pin.sym} -580 -500 0 1 {name=l38 lab=TAIL}
C {lab_pin.sym} -580 -470 0 1 {name=l39 lab=MIRROR}
T {standard Vt lifts the tail to 1.1 V over inputs
at 0.15 V, which leaves the mirror room at ff_hot} -680 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -500 0 0 {name=MPAIRP L=0.35 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -500 0 0 {name=l40 lab=SENSE}
C {lab_pin.sym} -280 -530 0 1 {name=l41 lab=TAIL}
C {lab_pin.sym} -280 -500 0 1 {name=l42 lab=TAIL}
C {lab_pin.sym} -280 -470 0 1 {name=l43 lab=STAGE1}
T {gm 0.35 mS at 25 uA, own well on TAIL} -380 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -300 0 0 {name=MMIRD L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 -300 0 0 {name=l44 lab=MIRROR}
C {lab_pin.sym} -580 -330 0 1 {name=l45 lab=MIRROR}
C {lab_pin.sym} -580 -300 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} -580 -270 0 1 {name=l47 lab=VSS}
T {10 uA/um, the density of MSINK} -680 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=MMIRO L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -300 0 0 {name=l48 lab=MIRROR}
C {lab_pin.sym} -280 -330 0 1 {name=l49 lab=STAGE1}
C {lab_pin.sym} -280 -300 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} -280 -270 0 1 {name=l51 lab=VSS}
T {matches MMIRD} -380 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MHOLD L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l52 lab=MAIN_OFF}
C {lab_pin.sym} 20 -330 0 1 {name=l53 lab=STAGE1}
C {lab_pin.sym} 20 -300 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 20 -270 0 1 {name=l55 lab=VSS}
T {holds MSINK off while disabled; minimum size,
so MSINK turns off no sooner than MSOURCE} -80 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=MSOURCE L=0.35 W=480 nf=120 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -500 0 0 {name=l56 lab=OUTPUT_GATE}
C {lab_pin.sym} 320 -530 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 320 -500 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 320 -470 0 1 {name=l59 lab=NOUT}
T {600 uA, 30 times the diode. L 0.35 keeps
its leakage out of the power-down budget} 220 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MSINK L=0.15 W=60 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l60 lab=STAGE1}
C {lab_pin.sym} 320 -330 0 1 {name=l61 lab=NOUT}
C {lab_pin.sym} 320 -300 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 320 -270 0 1 {name=l63 lab=VSS}
T {24 times MMIRO, gm 8 mS puts the second
pole near 185 MHz against C_N} 220 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=CMILLER model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 1 {name=l64 lab=STAGE1}
C {lab_pin.sym} 600 -370 0 1 {name=l65 lab=NOUT}
T {81 fF, closed-loop bandwidth 54 MHz} 560 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MCLAMP L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l66 lab=STAGE1}
C {lab_pin.sym} 820 -430 0 1 {name=l67 lab=STAGE1}
C {lab_pin.sym} 820 -400 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 820 -370 0 1 {name=l69 lab=NOUT}
T {soft clamp, holds STAGE1 within a threshold
of NOUT when the output clips low. 3 um keeps
the pair 0.3 V out of triode at ss_cold} 760 -340 0 0 0.2 0.2 {}

T {Feedback ratio and C_N} 1100 -1130 0 0 0.4 0.4 {}
L 4 1100 -1090 1900 -1090 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -1000 0 0 {name=RRATIO1 W=1.41 L=33.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -1030 0 1 {name=l70 lab=NLOAD}
C {lab_pin.sym} 1100 -970 0 1 {name=l71 lab=RATIO1}
C {lab_pin.sym} 1080 -1000 0 0 {name=l72 lab=VSS}
T {8 kohm unit, whole ratio 32 kohm} 1130 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -850 0 0 {name=RRATIO2 W=1.41 L=33.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -880 0 1 {name=l73 lab=RATIO1}
C {lab_pin.sym} 1100 -820 0 1 {name=l74 lab=RATIO2}
C {lab_pin.sym} 1080 -850 0 0 {name=l75 lab=VSS}
T {upper unit} 1130 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -700 0 0 {name=RRATIO3 W=1.41 L=33.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -730 0 1 {name=l76 lab=RATIO2}
C {lab_pin.sym} 1100 -670 0 1 {name=l77 lab=FEEDBACK}
C {lab_pin.sym} 1080 -700 0 0 {name=l78 lab=VSS}
T {upper unit} 1130 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -550 0 0 {name=RRATIO4 W=1.41 L=33.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -580 0 1 {name=l79 lab=FEEDBACK}
C {lab_pin.sym} 1100 -520 0 1 {name=l80 lab=RATIO_FOOT}
C {lab_pin.sym} 1080 -550 0 0 {name=l81 lab=VSS}
T {lower unit, shortened by the 76 ohm of MFOOT} 1130 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -400 0 0 {name=MFOOT L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -400 0 0 {name=l82 lab=EN_MAIN}
C {lab_pin.sym} 1100 -430 0 1 {name=l83 lab=RATIO_FOOT}
C {lab_pin.sym} 1100 -400 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 1100 -370 0 1 {name=l85 lab=VSS}
T {76 ohm at tt, opens the ratio in power-down} 1000 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 -850 0 0 {name=CZERO model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1450 -880 0 1 {name=l86 lab=NLOAD}
C {lab_pin.sym} 1450 -820 0 1 {name=l87 lab=FEEDBACK}
T {0.1 pF, zero near 66 MHz} 1410 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 -1000 0 0 {name=CN1 model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1450 -1030 0 1 {name=l88 lab=OUT}
C {lab_pin.sym} 1450 -970 0 1 {name=l89 lab=NLOAD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -1000 0 0 {name=CN2 model=cap_mim_m3_1 W=29.5 L=29.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -1030 0 1 {name=l90 lab=OUT}
C {lab_pin.sym} 1700 -970 0 1 {name=l91 lab=NLOAD}
T {C_N, two 1.76 pF units, sized up from 3.3 pF
for the gain lost to the pair input capacitance.
Bottom plates on NLOAD keep their substrate
capacitance off the line} 1410 -1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1430 -550 0 0 {name=MTIE L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1410 -550 0 0 {name=l92 lab=MAIN_OFF}
C {lab_pin.sym} 1450 -580 0 1 {name=l93 lab=NLOAD}
C {lab_pin.sym} 1450 -550 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1450 -520 0 1 {name=l95 lab=OUT}
T {ties NLOAD to OUT in power-down
so C_N wakes discharged} 1370 -490 0 0 0.2 0.2 {}

T {Attenuator and pre-charge} 2000 -1130 0 0 0.4 0.4 {}
L 4 2000 -1090 2800 -1090 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -1000 0 0 {name=RATT1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -1030 0 1 {name=l96 lab=OUT}
C {lab_pin.sym} 2000 -970 0 1 {name=l97 lab=ATT1}
C {lab_pin.sym} 1980 -1000 0 0 {name=l98 lab=VSS}
T {200 kohm unit, draws 0.75 uA from OUT} 2030 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -850 0 0 {name=RATT2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -880 0 1 {name=l99 lab=ATT1}
C {lab_pin.sym} 2000 -820 0 1 {name=l100 lab=ATT2}
C {lab_pin.sym} 1980 -850 0 0 {name=l101 lab=VSS}
T {upper unit} 2030 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -700 0 0 {name=RATT3 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -730 0 1 {name=l102 lab=ATT2}
C {lab_pin.sym} 2000 -670 0 1 {name=l103 lab=SENSE}
C {lab_pin.sym} 1980 -700 0 0 {name=l104 lab=VSS}
T {upper unit} 2030 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -550 0 0 {name=RATT4 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -580 0 1 {name=l105 lab=SENSE}
C {lab_pin.sym} 2000 -520 0 1 {name=l106 lab=ATT_FOOT}
C {lab_pin.sym} 1980 -550 0 0 {name=l107 lab=VSS}
T {lower unit} 2030 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -400 0 0 {name=MATTSW L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 -400 0 0 {name=l108 lab=EN_MAIN}
C {lab_pin.sym} 2000 -430 0 1 {name=l109 lab=ATT_FOOT}
C {lab_pin.sym} 2000 -400 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 2000 -370 0 1 {name=l111 lab=VSS}
T {under 1 kohm against 200 kohm} 1900 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2350 -1000 0 0 {name=CATT1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2350 -1030 0 1 {name=l112 lab=SENSE}
C {lab_pin.sym} 2350 -970 0 1 {name=l113 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -1000 0 0 {name=CATT2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -1030 0 1 {name=l114 lab=SENSE}
C {lab_pin.sym} 2600 -970 0 1 {name=l115 lab=OUT}
T {2 pF bypass in two 1 pF units, corner 0.5 MHz.
Bottom plates on OUT, off the 150 kohm tap} 2310 -1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2330 -700 0 0 {name=MJOIN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2310 -700 0 0 {name=l116 lab=EN_MAIN}
C {lab_pin.sym} 2350 -730 0 1 {name=l117 lab=SENSE}
C {lab_pin.sym} 2350 -700 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 2350 -670 0 1 {name=l119 lab=JOIN}
T {SENSE on the warm-up tap from EN_MAIN} 2390 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2330 -550 0 0 {name=MJOIN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2310 -550 0 0 {name=l120 lab=NIC_OFF}
C {lab_pin.sym} 2350 -580 0 1 {name=l121 lab=JOIN}
C {lab_pin.sym} 2350 -550 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 2350 -520 0 1 {name=l123 lab=WARM_TAP}
T {until EN_NIC} 2390 -560 0 0 0.2 0.2 {}

T {Warm-up divider} 2000 -250 0 0 0.4 0.4 {}
L 4 2000 -210 2800 -210 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -120 0 0 {name=RWARM1 W=1.41 L=33.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -150 0 1 {name=l160 lab=OUT}
C {lab_pin.sym} 2000 -90 0 1 {name=l161 lab=WARM1}
C {lab_pin.sym} 1980 -120 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2150 -120 0 0 {name=RWARM2 W=1.41 L=33.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2150 -150 0 1 {name=l163 lab=WARM1}
C {lab_pin.sym} 2150 -90 0 1 {name=l164 lab=WARM2}
C {lab_pin.sym} 2130 -120 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2300 -120 0 0 {name=RWARM3 W=1.41 L=33.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -150 0 1 {name=l166 lab=WARM2}
C {lab_pin.sym} 2300 -90 0 1 {name=l167 lab=WARM_TAP}
C {lab_pin.sym} 2280 -120 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2450 -120 0 0 {name=RWARM4 W=1.41 L=32.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2450 -150 0 1 {name=l169 lab=WARM_TAP}
C {lab_pin.sym} 2450 -90 0 1 {name=l170 lab=WARM_FOOT}
C {lab_pin.sym} 2430 -120 0 0 {name=l171 lab=VSS}
T {copy of the feedback ratio on OUT, no bypass, so
its tap holds SENSE at OUT / 4 while the converter warms} 2000 -50 0 0 0.2 0.2 {}
T {RWARM4, the lower unit, is shortened by the 76 ohm each of MWFOOT and MWSLOW} 2000 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 -120 0 0 {name=MWFOOT L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 -120 0 0 {name=l172 lab=EN_MAIN}
C {lab_pin.sym} 2640 -150 0 1 {name=l173 lab=WARM_LOW}
C {lab_pin.sym} 2640 -120 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 2640 -90 0 1 {name=l175 lab=VSS}
T {matches MFOOT, open in power-down} 2560 -30 0 0 0.2 0.2 {}

T {Warm-up foot release} 2000 150 0 0 0.4 0.4 {}
L 4 2000 190 2800 190 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 300 0 0 {name=MWSLOW L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 300 0 0 {name=l176 lab=WARM_GATE}
C {lab_pin.sym} 2040 270 0 1 {name=l177 lab=WARM_FOOT}
C {lab_pin.sym} 2040 300 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 2040 330 0 1 {name=l179 lab=WARM_LOW}
T {opens the divider within a few hundred ns
after EN_NIC, which no step on OUT follows} 1960 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2320 300 0 0 {name=MWUP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 300 0 0 {name=l180 lab=EN_NIC}
C {lab_pin.sym} 2340 270 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 2340 300 0 1 {name=l182 lab=VDD}
C {lab_pin.sym} 2340 330 0 1 {name=l183 lab=WARM_GATE}
T {recharges the gate at EN_NIC low. L 0.35 keeps
its leakage off the diode} 2260 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 300 0 0 {name=MWDIODE L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 300 0 0 {name=l184 lab=WARM_GATE}
C {lab_pin.sym} 2640 270 0 1 {name=l185 lab=WARM_GATE}
C {lab_pin.sym} 2640 300 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 2640 330 0 1 {name=l187 lab=WARM_SW}
T {one thirty-third of MWSLOW, whose current
then falls as the diode's discharge slows} 2560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 450 0 0 {name=MWSW L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 450 0 0 {name=l188 lab=EN_NIC}
C {lab_pin.sym} 2640 420 0 1 {name=l189 lab=WARM_SW}
C {lab_pin.sym} 2640 450 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 2640 480 0 1 {name=l191 lab=VSS}
T {cuts the diode while EN_NIC is low} 2560 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 450 0 0 {name=CWARM model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2320 420 0 1 {name=l192 lab=WARM_GATE}
C {lab_pin.sym} 2320 480 0 1 {name=l193 lab=VSS}
T {1 pF, sets the fall of WARM_GATE} 2260 510 0 0 0.2 0.2 {}
