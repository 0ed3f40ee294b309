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

T {---- switched rail ----} 160 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MSW L=0.35 W=56 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 580 -600 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} 620 -570 0 1 {name=l3 lab=VSW}
C {lab_pin.sym} 620 -600 0 1 {name=l4 lab=VDD}
T {cuts tail and output sources when EN is low;
regular Vt, L=0.35 for pA leakage; 20 mV at 140 uA} 500 -720 0 0 0.2 0.2 {}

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
T {tail, 2 units, 20 uA; sets slew at 9 V/us} 500 -300 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -350 0 0 {name=M7 L=1 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -380 0 1 {name=l17 lab=VSW}
C {lab_pin.sym} 980 -350 0 0 {name=l18 lab=IBIAS}
C {lab_pin.sym} 1020 -320 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 1020 -350 0 1 {name=l20 lab=VDD}
T {output load, 12 units, 120 uA
for gm2 near 2 mS} 900 -300 0 0 0.2 0.2 {}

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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=M6 L=1 W=80 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} 980 200 0 0 {name=l38 lab=N1}
C {lab_pin.sym} 1020 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l40 lab=VSS}
T {sized so N1 sits at N0 with 120 uA,
no systematic offset at any corner} 960 260 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RZ W=1 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l41 lab=N1}
C {lab_pin.sym} 1200 30 0 1 {name=l42 lab=NZ}
C {lab_pin.sym} 1180 0 0 0 {name=l43 lab=VSS}
T {about 2.3 kohm, puts the zero in the
left half plane near 40 MHz} 1240 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 150 0 0 {name=CC W=32.2 L=32.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 120 0 1 {name=l44 lab=NZ}
C {lab_pin.sym} 1200 180 0 1 {name=l45 lab=OUT}
T {2.1 pF for 9.3 MHz crossover;
bottom plate on OUT} 1240 130 0 0 0.2 0.2 {}

T {---- power-down ----} 1560 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=MI1 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1580 -600 0 0 {name=l47 lab=EN}
C {lab_pin.sym} 1620 -570 0 1 {name=l48 lab=ENB}
C {lab_pin.sym} 1620 -600 0 1 {name=l49 lab=VDD}
T {inverter; L=0.35 against
short-channel leakage} 1500 -720 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l50 lab=ENB}
C {lab_pin.sym} 1580 200 0 0 {name=l51 lab=EN}
C {lab_pin.sym} 1620 230 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l53 lab=VSS}
T {inverter, minimum size} 1540 260 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l54 lab=N1}
C {lab_pin.sym} 280 200 0 0 {name=l55 lab=ENB}
C {lab_pin.sym} 320 230 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l57 lab=VSS}
T {holds N1 low, so M6 is off
and OUT floats} 200 260 0 0 0.2 0.2 {}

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
T {estimated routing} 1860 60 0 0 0.2 0.2 {}
