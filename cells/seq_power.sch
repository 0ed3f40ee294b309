v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {seq_power.sch  Always-on cells of the sequencer} -1000 -980 0 0 0.4 0.4 {}
C {iopin.sym} -1000 -880 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1000 -840 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1000 -800 0 0 {name=p3 lab=PD}
C {ipin.sym} -1000 -760 0 0 {name=p4 lab=CLK}
C {ipin.sym} -1000 -720 0 0 {name=p5 lab=LP}
C {iopin.sym} -1000 -680 0 0 {name=p6 lab=SEQ_VDD}
C {opin.sym} -1000 -640 0 0 {name=p7 lab=SEQ_CLK}
C {opin.sym} -1000 -600 0 0 {name=p8 lab=SEQ_RSTN}
C {opin.sym} -1000 -560 0 0 {name=p9 lab=SEQ_LP}
C {ipin.sym} -1000 -520 0 0 {name=p10 lab=SEQ_BIAS}
C {ipin.sym} -1000 -480 0 0 {name=p11 lab=SEQ_MAIN}
C {ipin.sym} -1000 -440 0 0 {name=p12 lab=SEQ_WARM}
C {ipin.sym} -1000 -400 0 0 {name=p13 lab=SEQ_NIC}
C {ipin.sym} -1000 -360 0 0 {name=p14 lab=SEQ_RDY}
C {ipin.sym} -1000 -320 0 0 {name=p15 lab=SEQ_IDLE}
C {opin.sym} -1000 -280 0 0 {name=p16 lab=EN_BIAS}
C {opin.sym} -1000 -240 0 0 {name=p17 lab=EN_MAIN}
C {opin.sym} -1000 -200 0 0 {name=p18 lab=EN_WARM}
C {opin.sym} -1000 -160 0 0 {name=p19 lab=EN_NIC}
C {opin.sym} -1000 -120 0 0 {name=p20 lab=RDY}
C {ipin.sym} -1000 -80 0 0 {name=p21 lab=VDD_LOW}
T {Power-down polarity} -80 -640 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 0 -560 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 -560 0 0 {name=l1 sig_type=std_logic lab=PD}
C {lab_pin.sym} 40 -560 0 1 {name=l2 sig_type=std_logic lab=PDB}
T {minimum size, drives three gate inputs} -40 -530 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 -560 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 -560 0 0 {name=l3 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 240 -560 0 1 {name=l4 sig_type=std_logic lab=PDH}
T {minimum size, drives the header gate only} 160 -530 0 0 0.2 0.2 {}
T {Switched rail} 420 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -560 0 0 {name=M1 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 480 -560 0 0 {name=l5 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 520 -590 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -530 0 1 {name=l7 sig_type=std_logic lab=SEQ_VDD}
C {lab_pin.sym} 520 -560 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {HVT for a low off-current, and 12 um holds the clock-edge droop of the rail to about 0.17 V at tt} 560 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -560 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -590 0 1 {name=l9 sig_type=std_logic lab=SEQ_VDD}
C {lab_pin.sym} 900 -530 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {about 0.2 pF, carries the clock-edge charge of the sequencer} 940 -540 0 0 0.2 0.2 {}
T {Clock gate} -80 -420 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} 0 -340 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 -360 0 0 {name=l11 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -60 -320 0 0 {name=l12 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 60 -340 0 1 {name=l13 sig_type=std_logic lab=CLKN}
T {CLK on the lower device, so its node is never charged in power-down} -60 -300 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 -340 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 -340 0 0 {name=l14 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 240 -340 0 1 {name=l15 sig_type=std_logic lab=CLKG}
T {minimum size, drives the gate cell only} 160 -310 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 0 -200 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 -220 0 0 {name=l16 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} -60 -180 0 0 {name=l17 sig_type=std_logic lab=PD}
C {lab_pin.sym} 60 -200 0 1 {name=l18 sig_type=std_logic lab=GATE}
T {minimum size, static enable} -60 -160 0 0 0.2 0.2 {}
C {sky130_stdcells/xnor2_1.sym} -400 -340 0 0 {name=x17 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -460 -360 0 0 {name=l53 sig_type=std_logic lab=SEQ_LP}
C {lab_pin.sym} -460 -320 0 0 {name=l54 sig_type=std_logic lab=EN_WARM}
C {lab_pin.sym} -340 -340 0 1 {name=l55 sig_type=std_logic lab=DIFF}
T {minimum size; high when LP differs from the mode of the run state} -460 -300 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} -400 -200 0 0 {name=x18 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -460 -220 0 0 {name=l56 sig_type=std_logic lab=NIDLE}
C {lab_pin.sym} -460 -180 0 0 {name=l57 sig_type=std_logic lab=DIFF}
C {lab_pin.sym} -340 -200 0 1 {name=l58 sig_type=std_logic lab=HOLD}
T {minimum size; LP only opens the gate, the registered idle flag alone closes it} -460 -160 0 0 0.2 0.2 {}
C {sky130_stdcells/dlclkp_2.sym} 500 -300 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 410 -310 0 0 {name=l19 sig_type=std_logic lab=CLKG}
C {lab_pin.sym} 410 -290 0 0 {name=l20 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 590 -310 0 1 {name=l21 sig_type=std_logic lab=SEQ_CLK}
T {latch holds the enable through the high phase, so idle closes it without a runt; size 2 drives the clock tree of the sequencer} 410 -260 0 0 0.2 0.2 {}
C {capa.sym} 800 -280 0 0 {name=C2 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 800 -310 0 1 {name=l22 sig_type=std_logic lab=SEQ_CLK}
C {lab_pin.sym} 800 -250 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {wire load, clock net into the sequencer} 830 -290 0 0 0.2 0.2 {}
T {Rail-up reset} -80 -80 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} 0 0 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 -20 0 0 {name=l24 sig_type=std_logic lab=SEQ_VDD}
C {lab_pin.sym} -60 20 0 0 {name=l25 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 60 0 0 1 {name=l26 sig_type=std_logic lab=RAILN}
T {PDB on the lower device cuts the stack while the rail floats} -60 40 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 200 0 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 140 -40 0 0 {name=l27 sig_type=std_logic lab=RAILN}
C {lab_pin.sym} 140 0 0 0 {name=l28 sig_type=std_logic lab=PD}
C {lab_pin.sym} 140 40 0 0 {name=l52 sig_type=std_logic lab=VDD_LOW}
C {lab_pin.sym} 260 0 0 1 {name=l29 sig_type=std_logic lab=SEQ_RSTN}
T {minimum size, drives two reset pins and the clamps; VDD_LOW holds both until the supply is good} 140 60 0 0 0.2 0.2 {}
C {capa.sym} 800 0 0 0 {name=C3 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 800 -30 0 1 {name=l30 sig_type=std_logic lab=SEQ_RSTN}
C {lab_pin.sym} 800 30 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {wire load, reset net} 830 -10 0 0 0.2 0.2 {}
T {Output clamps} -80 110 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} 0 200 0 0 {name=x9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 180 0 0 {name=l32 sig_type=std_logic lab=SEQ_BIAS}
C {lab_pin.sym} -60 220 0 0 {name=l33 sig_type=std_logic lab=SEQ_RSTN}
C {lab_pin.sym} 60 200 0 1 {name=l34 sig_type=std_logic lab=NBIAS}
T {SEQ_RSTN on the lower device cuts the stack while the input floats} -60 240 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 200 200 0 0 {name=x10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 200 0 0 {name=l35 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 240 200 0 1 {name=l36 sig_type=std_logic lab=EN_BIAS}
T {size 2 drives the enable wiring of the blocks} 160 230 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 340 0 0 {name=x11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 320 0 0 {name=l37 sig_type=std_logic lab=SEQ_MAIN}
C {lab_pin.sym} -60 360 0 0 {name=l38 sig_type=std_logic lab=SEQ_RSTN}
C {lab_pin.sym} 60 340 0 1 {name=l39 sig_type=std_logic lab=NMAIN}
T {SEQ_RSTN on the lower device cuts the stack while the input floats} -60 380 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 200 340 0 0 {name=x12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 340 0 0 {name=l40 sig_type=std_logic lab=NMAIN}
C {lab_pin.sym} 240 340 0 1 {name=l41 sig_type=std_logic lab=EN_MAIN}
T {size 2 drives the enable wiring of the blocks} 160 370 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 480 0 0 {name=x13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 460 0 0 {name=l42 sig_type=std_logic lab=SEQ_NIC}
C {lab_pin.sym} -60 500 0 0 {name=l43 sig_type=std_logic lab=SEQ_RSTN}
C {lab_pin.sym} 60 480 0 1 {name=l44 sig_type=std_logic lab=NNIC}
T {SEQ_RSTN on the lower device cuts the stack while the input floats} -60 520 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 200 480 0 0 {name=x14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 480 0 0 {name=l45 sig_type=std_logic lab=NNIC}
C {lab_pin.sym} 240 480 0 1 {name=l46 sig_type=std_logic lab=EN_NIC}
T {size 2 drives the enable wiring of the blocks} 160 510 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 620 0 0 {name=x15 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 600 0 0 {name=l47 sig_type=std_logic lab=SEQ_RDY}
C {lab_pin.sym} -60 640 0 0 {name=l48 sig_type=std_logic lab=SEQ_RSTN}
C {lab_pin.sym} 60 620 0 1 {name=l49 sig_type=std_logic lab=NRDY}
T {SEQ_RSTN on the lower device cuts the stack while the input floats} -60 660 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 200 620 0 0 {name=x16 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 620 0 0 {name=l50 sig_type=std_logic lab=NRDY}
C {lab_pin.sym} 240 620 0 1 {name=l51 sig_type=std_logic lab=RDY}
T {size 2 drives the enable wiring of the blocks} 160 650 0 0 0.2 0.2 {}
T {Mode input} 1200 -640 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 1280 -560 0 0 {name=x19 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1240 -560 0 0 {name=l59 sig_type=std_logic lab=LP}
C {lab_pin.sym} 1320 -560 0 1 {name=l60 sig_type=std_logic lab=LPN}
T {minimum size, drives one gate input} 1240 -530 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1480 -560 0 0 {name=x20 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1420 -580 0 0 {name=l61 sig_type=std_logic lab=LPN}
C {lab_pin.sym} 1420 -540 0 0 {name=l62 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1540 -560 0 1 {name=l63 sig_type=std_logic lab=SEQ_LP}
T {minimum size; low in power-down, so that nothing drives the switched rail} 1420 -500 0 0 0.2 0.2 {}
T {Mode clamps} 1200 110 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} 1280 200 0 0 {name=x21 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1220 180 0 0 {name=l64 sig_type=std_logic lab=SEQ_WARM}
C {lab_pin.sym} 1220 220 0 0 {name=l65 sig_type=std_logic lab=SEQ_RSTN}
C {lab_pin.sym} 1340 200 0 1 {name=l66 sig_type=std_logic lab=NWARM}
T {SEQ_RSTN on the lower device cuts the stack while the input floats} 1220 240 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1480 200 0 0 {name=x22 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1440 200 0 0 {name=l67 sig_type=std_logic lab=NWARM}
C {lab_pin.sym} 1520 200 0 1 {name=l68 sig_type=std_logic lab=EN_WARM}
T {size 2 drives the enable wiring of the blocks} 1440 230 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1280 340 0 0 {name=x23 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1220 320 0 0 {name=l69 sig_type=std_logic lab=SEQ_IDLE}
C {lab_pin.sym} 1220 360 0 0 {name=l70 sig_type=std_logic lab=SEQ_RSTN}
C {lab_pin.sym} 1340 340 0 1 {name=l71 sig_type=std_logic lab=NIDLE}
T {SEQ_RSTN on the lower device cuts the stack and holds the gate open in reset} 1220 380 0 0 0.2 0.2 {}
