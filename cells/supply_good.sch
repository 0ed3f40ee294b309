v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================================
supply_good.sch  supply-good detector for the sequencer's reset
==========================================================================} -1000 -1100 0 0 0.3 0.3 {}
T {---- ports ----} -1000 -960 0 0 0.25 0.25 {}
C {iopin.sym} -1000 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1000 -860 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1000 -820 0 0 {name=p3 lab=PD}
C {opin.sym} -1000 -780 0 0 {name=p4 lab=VDD_LOW}
T {---- enable ----} -400 -960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -300 -860 0 0 {name=MEN L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -320 -860 0 0 {name=l1 sig_type=std_logic lab=PD}
C {lab_pin.sym} -280 -890 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 -830 0 1 {name=l3 sig_type=std_logic lab=SUP}
C {lab_pin.sym} -280 -860 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {HVT, cuts the divider and the sense branch in power-down so that IPD is unchanged} -260 -900 0 0 0.2 0.2 {}
T {---- divider ----} -400 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -300 -660 0 0 {name=RT1 W=0.35 L=173 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -690 0 1 {name=l5 sig_type=std_logic lab=SUP}
C {lab_pin.sym} -300 -630 0 1 {name=l6 sig_type=std_logic lab=DT1}
C {lab_pin.sym} -320 -660 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -180 -660 0 0 {name=RT2 W=0.35 L=173 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -180 -690 0 1 {name=l8 sig_type=std_logic lab=DT1}
C {lab_pin.sym} -180 -630 0 1 {name=l9 sig_type=std_logic lab=DT2}
C {lab_pin.sym} -200 -660 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -60 -660 0 0 {name=RT3 W=0.35 L=173 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -60 -690 0 1 {name=l11 sig_type=std_logic lab=DT2}
C {lab_pin.sym} -60 -630 0 1 {name=l12 sig_type=std_logic lab=DT3}
C {lab_pin.sym} -80 -660 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 60 -660 0 0 {name=RT4 W=0.35 L=173 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 -690 0 1 {name=l14 sig_type=std_logic lab=DT3}
C {lab_pin.sym} 60 -630 0 1 {name=l15 sig_type=std_logic lab=DT4}
C {lab_pin.sym} 40 -660 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 180 -660 0 0 {name=RT5 W=0.35 L=173 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 180 -690 0 1 {name=l17 sig_type=std_logic lab=DT4}
C {lab_pin.sym} 180 -630 0 1 {name=l18 sig_type=std_logic lab=DT5}
C {lab_pin.sym} 160 -660 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -660 0 0 {name=RT6 W=0.35 L=173 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -690 0 1 {name=l20 sig_type=std_logic lab=DT5}
C {lab_pin.sym} 300 -630 0 1 {name=l21 sig_type=std_logic lab=DT6}
C {lab_pin.sym} 280 -660 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -660 0 0 {name=RT7 W=0.35 L=173 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 -690 0 1 {name=l23 sig_type=std_logic lab=DT6}
C {lab_pin.sym} 420 -630 0 1 {name=l24 sig_type=std_logic lab=DT7}
C {lab_pin.sym} 400 -660 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 540 -660 0 0 {name=RT8 W=0.35 L=173 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 540 -690 0 1 {name=l26 sig_type=std_logic lab=DT7}
C {lab_pin.sym} 540 -630 0 1 {name=l27 sig_type=std_logic lab=DT8}
C {lab_pin.sym} 520 -660 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 660 -660 0 0 {name=RT9 W=0.35 L=173 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 -690 0 1 {name=l29 sig_type=std_logic lab=DT8}
C {lab_pin.sym} 660 -630 0 1 {name=l30 sig_type=std_logic lab=DT9}
C {lab_pin.sym} 640 -660 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 -660 0 0 {name=RT10 W=0.35 L=173 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 -690 0 1 {name=l32 sig_type=std_logic lab=DT9}
C {lab_pin.sym} 780 -630 0 1 {name=l33 sig_type=std_logic lab=DT10}
C {lab_pin.sym} 760 -660 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -660 0 0 {name=RT11 W=0.35 L=173 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -690 0 1 {name=l35 sig_type=std_logic lab=DT10}
C {lab_pin.sym} 900 -630 0 1 {name=l36 sig_type=std_logic lab=DT11}
C {lab_pin.sym} 880 -660 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1020 -660 0 0 {name=RT12 W=0.35 L=173 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 -690 0 1 {name=l38 sig_type=std_logic lab=DT11}
C {lab_pin.sym} 1020 -630 0 1 {name=l39 sig_type=std_logic lab=DT12}
C {lab_pin.sym} 1000 -660 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1140 -660 0 0 {name=RT13 W=0.35 L=173 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 -690 0 1 {name=l41 sig_type=std_logic lab=DT12}
C {lab_pin.sym} 1140 -630 0 1 {name=l42 sig_type=std_logic lab=DT13}
C {lab_pin.sym} 1120 -660 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 -660 0 0 {name=RT14 W=0.35 L=173 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 -690 0 1 {name=l44 sig_type=std_logic lab=DT13}
C {lab_pin.sym} 1260 -630 0 1 {name=l45 sig_type=std_logic lab=DT14}
C {lab_pin.sym} 1240 -660 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1380 -660 0 0 {name=RT15 W=0.35 L=173 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1380 -690 0 1 {name=l47 sig_type=std_logic lab=DT14}
C {lab_pin.sym} 1380 -630 0 1 {name=l48 sig_type=std_logic lab=DT15}
C {lab_pin.sym} 1360 -660 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -660 0 0 {name=RT16 W=0.35 L=173 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -690 0 1 {name=l50 sig_type=std_logic lab=DT15}
C {lab_pin.sym} 1500 -630 0 1 {name=l51 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 1480 -660 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {16 equal units above TAP put the trip at the sense device's VSG over 0.92; 173 um units make about 3 Mohm in all, about 0.7 uA at 1.98 V} -300 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 -500 0 0 {name=RB1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -530 0 1 {name=l53 sig_type=std_logic lab=TAP}
C {lab_pin.sym} -300 -470 0 1 {name=l54 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} -320 -500 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {0.23 unit, puts the rising trip at ss with low resistors and -40 C near 1.56 V, the highest of the corners} -300 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -500 0 0 {name=RH W=0.35 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -530 0 1 {name=l56 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 100 -470 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 -500 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -500 0 0 {name=MH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -500 0 0 {name=l59 sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 320 -530 0 1 {name=l60 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 320 -470 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -500 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {half unit, shorted once the supply is good, lowers the falling trip by about 3%} 100 -440 0 0 0.2 0.2 {}
T {---- sense ----} -400 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -260 0 0 {name=MS L=12 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -260 0 0 {name=l63 sig_type=std_logic lab=TAP}
C {lab_pin.sym} -280 -290 0 1 {name=l64 sig_type=std_logic lab=SUP}
C {lab_pin.sym} -280 -230 0 1 {name=l65 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} -280 -260 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {L = 12 runs 0.25 uA in strong inversion, near the density where VSG changes least with temperature, so that the hot corners trip nearly as high as ss_cold; the large area holds mismatch down} -260 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -100 -260 0 0 {name=RC1 W=0.35 L=900 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 -290 0 1 {name=l67 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} -100 -230 0 1 {name=l68 sig_type=std_logic lab=DC1}
C {lab_pin.sym} -120 -260 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 -260 0 0 {name=RC2 W=0.35 L=900 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 -290 0 1 {name=l70 sig_type=std_logic lab=DC1}
C {lab_pin.sym} 20 -230 0 1 {name=l71 sig_type=std_logic lab=DC2}
C {lab_pin.sym} 0 -260 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 140 -260 0 0 {name=RC3 W=0.35 L=900 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 140 -290 0 1 {name=l73 sig_type=std_logic lab=DC2}
C {lab_pin.sym} 140 -230 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -260 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {about 2.8 Mohm, so that the sense device trips x1 near 0.25 uA and draws under 0.8 uA at 1.98 V} -100 -200 0 0 0.2 0.2 {}
T {---- output ----} -400 -120 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} -300 -40 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -340 -40 0 0 {name=l76 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} -260 -40 0 1 {name=l77 sig_type=std_logic lab=VDD_LOW}
T {minimum size, its threshold sets the trip current} -340 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 -40 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 -40 0 0 {name=l78 sig_type=std_logic lab=VDD_LOW}
C {lab_pin.sym} 40 -40 0 1 {name=l79 sig_type=std_logic lab=GOOD}
T {minimum size, drives the hysteresis switch only} -40 -10 0 0 0.2 0.2 {}
C {capa.sym} 300 -40 0 0 {name=C1 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 300 -70 0 1 {name=l80 sig_type=std_logic lab=VDD_LOW}
C {lab_pin.sym} 300 -10 0 1 {name=l81 sig_type=std_logic lab=VSS}
T {wire load, to seq_power} 330 -50 0 0 0.2 0.2 {}
