v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================================
main_amp.sch  Miller two-stage line amplifier
==========================================================================} -200 -1000 0 0 0.3 0.3 {}
T {---- ports ----} -200 -840 0 0 0.25 0.25 {}
C {iopin.sym} -160 -780 0 0 {name=p1 lab=VDD}
C {iopin.sym} -160 -740 0 0 {name=p2 lab=VSS}
C {ipin.sym} -160 -700 0 0 {name=p3 lab=INP}
C {ipin.sym} -160 -660 0 0 {name=p4 lab=INN}
C {opin.sym} -160 -620 0 0 {name=p5 lab=OUT}
C {iopin.sym} -160 -580 0 0 {name=p6 lab=IBIAS}
C {ipin.sym} -160 -540 0 0 {name=p7 lab=EN}
C {ipin.sym} -160 -500 0 0 {name=p8 lab=EN_BIAS}

T {---- switched rail ----} 160 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MSW L=0.35 W=128 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 580 -600 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} 620 -570 0 1 {name=l3 lab=VSW}
C {lab_pin.sym} 620 -600 0 1 {name=l4 lab=VDD}
T {cuts tail and output sources when EN is low;
regular Vt, L=0.35 for pA leakage; 2.5 uA/um like MSD} 500 -720 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MSD L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -600 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 220 -570 0 1 {name=l7 lab=IBD}
C {lab_pin.sym} 220 -600 0 1 {name=l8 lab=VDD}
T {always on, MSW / 14 at 10 uA, so the
diode sees the same drop as the mirrors} 100 -720 0 0 0.2 0.2 {}

T {---- bias mirror ----} 160 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -350 0 0 {name=MB L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -380 0 1 {name=l9 lab=IBD}
C {lab_pin.sym} 180 -350 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 220 -320 0 1 {name=l11 lab=IBIAS}
C {lab_pin.sym} 220 -350 0 1 {name=l12 lab=VDD}
T {IBIAS diode, two 4/1 fingers as the unit;
stays on the pin in power-down} 100 -300 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -350 0 0 {name=MT L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -380 0 1 {name=l13 lab=VSW}
C {lab_pin.sym} 580 -350 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 620 -320 0 1 {name=l15 lab=TS}
C {lab_pin.sym} 620 -350 0 1 {name=l16 lab=VDD}
T {tail, 2 units, 20 uA; sets slew at 11 V/us} 500 -300 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -350 0 0 {name=M7 L=1 W=240 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -380 0 1 {name=l17 lab=VSW}
C {lab_pin.sym} 980 -350 0 0 {name=l18 lab=IBIAS}
C {lab_pin.sym} 1020 -320 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 1020 -350 0 1 {name=l20 lab=VDD}
T {output load, 30 units, 306 uA. Above C_line I_tail / Cc
with margin at every corner, so a wake from 0 V slews
under Miller control and does not overshoot} 900 -300 0 0 0.2 0.2 {}

T {---- input pair ----} 460 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -100 0 0 {name=M1 L=2 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l21 lab=TS}
C {lab_pin.sym} 480 -100 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 520 -70 0 1 {name=l23 lab=N1}
C {lab_pin.sym} 520 -100 0 1 {name=l24 lab=TS}
T {LVT for 0.4 V input at 1.62 V and -40 C;
192 um2 a side for 1.5 mV offset sigma} 400 -50 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -100 0 0 {name=M2 L=2 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l25 lab=TS}
C {lab_pin.sym} 780 -100 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 820 -70 0 1 {name=l27 lab=N0}
C {lab_pin.sym} 820 -100 0 1 {name=l28 lab=TS}
T {matched to M1} 760 -50 0 0 0.2 0.2 {}

T {---- mirror load ----} 460 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=M3 L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l29 lab=N0}
C {lab_pin.sym} 780 200 0 0 {name=l30 lab=N0}
C {lab_pin.sym} 820 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l32 lab=VSS}
T {LVT keeps N0 under VCM + |VT| of the pair;
L=4 for area and a low gm against offset} 700 260 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 200 0 0 {name=M4 L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l33 lab=N1}
C {lab_pin.sym} 480 200 0 0 {name=l34 lab=N0}
C {lab_pin.sym} 520 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 520 200 0 1 {name=l36 lab=VSS}
T {matched to M3} 460 260 0 0 0.2 0.2 {}

T {---- second stage ----} 960 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=M6 L=1 W=200 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} 980 200 0 0 {name=l38 lab=N1}
C {lab_pin.sym} 1020 230 0 1 {name=l39 lab=VSSW}
C {lab_pin.sym} 1020 200 0 1 {name=l40 lab=VSS}
T {sized so N1 sits at N0 with 306 uA,
no systematic offset at any corner} 960 260 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RZ W=1 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l41 lab=N1}
C {lab_pin.sym} 1200 30 0 1 {name=l42 lab=NZ}
C {lab_pin.sym} 1180 0 0 0 {name=l43 lab=VSS}
T {about 2.3 kohm, puts the zero in the
left half plane near 40 MHz} 1240 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 150 0 0 {name=CC W=30.4 L=30.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 120 0 1 {name=l44 lab=NC}
C {lab_pin.sym} 1200 180 0 1 {name=l45 lab=OUT}
T {1.87 pF for about 10.5 MHz crossover at tt, so that
under mismatch it keeps 6 MHz at ss_cold in both
modes; bottom plate on OUT} 1240 130 0 0 0.2 0.2 {}

T {---- power-down ----} 1560 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=MI1 L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1580 -600 0 0 {name=l47 lab=EN}
C {lab_pin.sym} 1620 -570 0 1 {name=l48 lab=ENB}
C {lab_pin.sym} 1620 -600 0 1 {name=l49 lab=VDD}
T {inverter; L=0.35 against short-channel leakage,
strong so that MSW opens with the footer} 1500 -720 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MI2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l50 lab=ENB}
C {lab_pin.sym} 1580 200 0 0 {name=l51 lab=EN}
C {lab_pin.sym} 1620 230 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l53 lab=VSS}
T {inverter} 1540 260 0 0 0.2 0.2 {}


T {---- footer and rail discharge ----} 1560 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MFT L=0.15 W=96 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 500 0 0 {name=l70 lab=ENF}
C {lab_pin.sym} 1620 470 0 1 {name=l71 lab=VSSW}
C {lab_pin.sym} 1620 500 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1620 530 0 1 {name=l73 lab=VSS}
T {cuts M6 with MSW, so N1 can keep its\nvoltage in power-down; 12 mV at 306 uA} 1500 560 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1900 500 0 0 {name=MSWOFF L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 500 0 0 {name=l74 lab=ENB}
C {lab_pin.sym} 1920 470 0 1 {name=l75 lab=VSW}
C {lab_pin.sym} 1920 500 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1920 530 0 1 {name=l77 lab=VSS}
T {holds VSW at 0 V in power-down; weak, so VSW\ndrains partly through M7 into the line at PD entry\nand offsets the charge M6 takes while VSSW rises} 1800 560 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2200 500 0 0 {name=MI3 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 500 0 0 {name=l100 lab=ENB}
C {lab_pin.sym} 2220 470 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 2220 500 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 2220 530 0 1 {name=l103 lab=ENF}
T {ENF drives the footer one gate after MSW,\nso M6 is cut no sooner than M7} 2100 560 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2200 700 0 0 {name=MI4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 700 0 0 {name=l104 lab=ENB}
C {lab_pin.sym} 2220 670 0 1 {name=l105 lab=ENF}
C {lab_pin.sym} 2220 700 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 2220 730 0 1 {name=l107 lab=VSS}
T {inverter} 2100 760 0 0 0.2 0.2 {}

T {---- Miller node preset ----} 160 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MRS L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l78 lab=EN}
C {lab_pin.sym} 220 470 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 220 500 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 220 530 0 1 {name=l81 lab=IBR}
T {replica branch on only while EN is low} 100 560 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 700 0 0 {name=MRP L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 700 0 0 {name=l82 lab=IBIAS}
C {lab_pin.sym} 220 670 0 1 {name=l83 lab=IBR}
C {lab_pin.sym} 220 700 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 220 730 0 1 {name=l85 lab=VR}
T {copy of MB, 10 uA} 100 760 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 900 0 0 {name=MRN L=1 W=6.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 900 0 0 {name=l86 lab=VR}
C {lab_pin.sym} 220 870 0 1 {name=l87 lab=VR}
C {lab_pin.sym} 220 900 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 220 930 0 1 {name=l89 lab=VSS}
T {M6 at the density of M7 / M6,\n1.53 uA/um, so VR is N1 in operation} 100 960 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MPRE1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l90 lab=EN_BIAS}
C {lab_pin.sym} 620 570 0 1 {name=l91 lab=N1}
C {lab_pin.sym} 620 600 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 620 630 0 1 {name=l93 lab=PRE}
T {N1 preset to VR while the bias runs\nand EN is low, so M6 wakes at the\ncurrent of M7} 500 660 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MPRE2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 800 0 0 {name=l94 lab=ENB}
C {lab_pin.sym} 620 770 0 1 {name=l95 lab=PRE}
C {lab_pin.sym} 620 800 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 620 830 0 1 {name=l97 lab=VR}
T {opens at EN} 500 860 0 0 0.2 0.2 {}

T {---- Miller path switch ----} 960 1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1100 0 0 {name=MCS L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1100 0 0 {name=l108 lab=EN}
C {lab_pin.sym} 1020 1070 0 1 {name=l109 lab=NZ}
C {lab_pin.sym} 1020 1100 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1020 1130 0 1 {name=l111 lab=NC}
T {closes the Miller path at EN only, so the preset of N1\nmoves no charge through CC into a floating line;\nLVT and 8 um, so its on-resistance stays small beside RZ} 900 1160 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 1300 0 0 {name=MCT L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1300 0 0 {name=l112 lab=ENB}
C {lab_pin.sym} 1020 1270 0 1 {name=l113 lab=NC}
C {lab_pin.sym} 1020 1300 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 1020 1330 0 1 {name=l115 lab=OUT}
T {shorts CC while EN is low, so however long the\npower-down, CC holds no charge that N1 could leak;\nshorting both plates moves no charge into OUT} 900 1360 0 0 0.2 0.2 {}

T {---- wire loads ----} 1860 -160 0 0 0.25 0.25 {}
C {capa.sym} 1900 0 0 0 {name=Cw1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1900 -30 0 1 {name=l58 lab=N1}
C {lab_pin.sym} 1900 30 0 1 {name=l59 lab=VSS}
C {capa.sym} 2100 0 0 0 {name=Cw2 value=5f lvs_ignore=open}
C {lab_pin.sym} 2100 -30 0 1 {name=l60 lab=N0}
C {lab_pin.sym} 2100 30 0 1 {name=l61 lab=VSS}
C {capa.sym} 2300 0 0 0 {name=Cw3 value=5f lvs_ignore=open}
C {lab_pin.sym} 2300 -30 0 1 {name=l62 lab=TS}
C {lab_pin.sym} 2300 30 0 1 {name=l63 lab=VSS}
C {capa.sym} 2500 0 0 0 {name=Cw4 value=10f lvs_ignore=open}
C {lab_pin.sym} 2500 -30 0 1 {name=l64 lab=VSW}
C {lab_pin.sym} 2500 30 0 1 {name=l65 lab=VSS}
C {capa.sym} 2700 0 0 0 {name=Cw5 value=10f lvs_ignore=open}
C {lab_pin.sym} 2700 -30 0 1 {name=l66 lab=VSSW}
C {lab_pin.sym} 2700 30 0 1 {name=l67 lab=VSS}
C {capa.sym} 2900 0 0 0 {name=Cw6 value=5f lvs_ignore=open}
C {lab_pin.sym} 2900 -30 0 1 {name=l116 lab=NC}
C {lab_pin.sym} 2900 30 0 1 {name=l117 lab=VSS}
T {estimated routing} 1860 60 0 0 0.2 0.2 {}
