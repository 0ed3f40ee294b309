v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================================
bias_core.sch  beta-multiplier reference with start-up and power-down
==========================================================================} -200 -900 0 0 0.3 0.3 {}
T {---- ports ----} -200 -740 0 0 0.25 0.25 {}
C {iopin.sym} -160 -680 0 0 {name=p1 lab=VDD}
C {iopin.sym} -160 -640 0 0 {name=p2 lab=VSS}
C {ipin.sym} -160 -600 0 0 {name=p3 lab=EN}
C {ipin.sym} -160 -580 0 0 {name=p6 lab=EN_WARM}
C {iopin.sym} -160 -560 0 0 {name=p4 lab=IB_MAIN}
C {iopin.sym} -160 -520 0 0 {name=p5 lab=IB_NIC}

T {---- core ----} 160 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=MP1 L=6 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 220 -370 0 1 {name=l3 lab=PB}
C {lab_pin.sym} 220 -400 0 1 {name=l4 lab=VDD}
T {LVT keeps 0.8 V of VSG at 1.62 V; 12/6, nine times
the area of 4/2, as this mirror set most of the
spread of IB_MAIN, and with it of the crossover} 100 -520 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -400 0 0 {name=MP2 L=6 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 480 -400 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 520 -370 0 1 {name=l7 lab=NB}
C {lab_pin.sym} 520 -400 0 1 {name=l8 lab=VDD}
T {1:1 with MP1} 420 -480 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN2 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=PB}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=NS}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VSS}
T {K = 4, four fingers of the MN1 unit} 100 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 400 150 0 0 {name=R1 W=1 L=56 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 120 0 1 {name=l13 lab=NS}
C {lab_pin.sym} 400 180 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 380 150 0 0 {name=l15 lab=VSS}
T {about 18.5 kohm sets 5 uA a branch at tt;
gm of MN1 follows 1/R1} 300 210 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MN1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l16 lab=NB}
C {lab_pin.sym} 480 0 0 0 {name=l17 lab=NB}
C {lab_pin.sym} 520 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l19 lab=VSS}
T {unit 2/2, long L against
output-voltage error} 440 60 0 0 0.2 0.2 {}

T {---- outputs ----} 660 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN3 L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l20 lab=IB_MAIN}
C {lab_pin.sym} 680 0 0 0 {name=l21 lab=NB}
C {lab_pin.sym} 720 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l23 lab=VSS}
T {2 units, 10 uA sink} 660 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN4 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l24 lab=NIC_SINK}
C {lab_pin.sym} 880 0 0 0 {name=l25 lab=NB_NIC}
C {lab_pin.sym} 920 30 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l27 lab=VSS}
T {4 units, 20 uA sink} 860 60 0 0 0.2 0.2 {}

T {---- start-up ----} 1060 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=MP8 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 1080 -400 0 0 {name=l29 lab=ENB}
C {lab_pin.sym} 1120 -370 0 1 {name=l30 lab=SU}
C {lab_pin.sym} 1120 -400 0 1 {name=l31 lab=VDD}
T {weak pull-up, under 1 uA once
running; off while EN is low} 1000 -520 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN8 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l32 lab=SU}
C {lab_pin.sym} 1480 0 0 0 {name=l33 lab=NB}
C {lab_pin.sym} 1520 30 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l35 lab=VSS}
T {copy of MN1, sinks 5 uA against
the pull-up, so SU sits near 10 mV} 1420 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=MN9 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l36 lab=PB}
C {lab_pin.sym} 1680 -200 0 0 {name=l37 lab=SU}
C {lab_pin.sym} 1720 -170 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1720 -200 0 1 {name=l39 lab=VSS}
T {pulls PB down while NB is low;
L=0.5 keeps its off leakage small} 1640 -140 0 0 0.2 0.2 {}

T {---- power-down ----} 1360 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MP6 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1380 -400 0 0 {name=l41 lab=EN}
C {lab_pin.sym} 1420 -370 0 1 {name=l42 lab=ENB}
C {lab_pin.sym} 1420 -400 0 1 {name=l43 lab=VDD}
T {inverter; L=0.35 because an
L=0.15 pfet leaks 0.2 uA/um hot} 1300 -520 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l44 lab=ENB}
C {lab_pin.sym} 1880 0 0 0 {name=l45 lab=EN}
C {lab_pin.sym} 1920 30 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1920 0 0 1 {name=l47 lab=VSS}
T {inverter, minimum size} 1840 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MP5 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l49 lab=EN}
C {lab_pin.sym} 820 -370 0 1 {name=l50 lab=PB}
C {lab_pin.sym} 820 -400 0 1 {name=l51 lab=VDD}
T {clamps PB to VDD when EN is low;
L=0.35 to keep its leakage off PB} 700 -520 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l52 lab=NB}
C {lab_pin.sym} 1080 0 0 0 {name=l53 lab=ENB}
C {lab_pin.sym} 1120 30 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l55 lab=VSS}
T {clamps NB, so both sinks are off} 1040 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l56 lab=SU}
C {lab_pin.sym} 1280 0 0 0 {name=l57 lab=ENB}
C {lab_pin.sym} 1320 30 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l59 lab=VSS}
T {holds SU low, so the start-up
never fights the NB clamp} 1240 100 0 0 0.2 0.2 {}

T {---- wire loads ----} 2060 -160 0 0 0.25 0.25 {}
C {capa.sym} 2100 0 0 0 {name=Cw1 value=5f lvs_ignore=open}
C {lab_pin.sym} 2100 -30 0 1 {name=l60 lab=NB}
C {lab_pin.sym} 2100 30 0 1 {name=l61 lab=VSS}
C {capa.sym} 2300 0 0 0 {name=Cw2 value=5f lvs_ignore=open}
C {lab_pin.sym} 2300 -30 0 1 {name=l62 lab=PB}
C {lab_pin.sym} 2300 30 0 1 {name=l63 lab=VSS}
T {estimated routing} 2060 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MN10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l201 lab=EN_WARM}
C {lab_pin.sym} 920 170 0 1 {name=l202 lab=IB_NIC}
C {lab_pin.sym} 920 200 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 920 230 0 1 {name=l204 lab=NIC_SINK}
T {cuts IB_NIC while the converter is dark,
40 mV at 20 uA} 820 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 200 0 0 {name=RNB W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 170 0 1 {name=l205 lab=NB}
C {lab_pin.sym} 1100 230 0 1 {name=l206 lab=NB_NIC}
C {lab_pin.sym} 1080 200 0 0 {name=l207 lab=VSS}
T {1 Mohm. MN4 returns its gate charge to its own gate when
MN10 switches, and RNB passes it to NB over about 150 ns,
so IB_MAIN barely moves} 1020 260 0 0 0.2 0.2 {}
