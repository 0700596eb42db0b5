v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Shaper high-pass stage} -200 -300 0 0 0.5 0.5 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} -600 0 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p3 lab=VSS}
C {lab_pin.sym} -600 40 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p5 lab=IN}
C {lab_pin.sym} -600 80 0 1 {name=l6 sig_type=std_logic lab=IN}
C {opin.sym} -600 120 0 0 {name=p7 lab=OUT}
C {lab_pin.sym} -600 120 0 1 {name=l8 sig_type=std_logic lab=OUT}
C {iopin.sym} -600 160 0 0 {name=p9 lab=FB}
C {lab_pin.sym} -600 160 0 1 {name=l10 sig_type=std_logic lab=FB}
C {ipin.sym} -600 200 0 0 {name=p11 lab=VBL}
C {lab_pin.sym} -600 200 0 1 {name=l12 sig_type=std_logic lab=VBL}
C {iopin.sym} -600 240 0 0 {name=p13 lab=IB}
C {lab_pin.sym} -600 240 0 1 {name=l14 sig_type=std_logic lab=IB}
C {ipin.sym} -600 280 0 0 {name=p15 lab=RST}
C {lab_pin.sym} -600 280 0 1 {name=l16 sig_type=std_logic lab=RST}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CHP1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l17 sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 30 0 1 {name=l18 sig_type=std_logic lab=X}
T {unit 5 x 5: Chp is 3 units, gain 1.5 against Cfb} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CHP2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l19 sig_type=std_logic lab=IN}
C {lab_pin.sym} 400 30 0 1 {name=l20 sig_type=std_logic lab=X}
T {unit 5 x 5: Chp is 3 units, gain 1.5 against Cfb} 460 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CHP3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l21 sig_type=std_logic lab=IN}
C {lab_pin.sym} 800 30 0 1 {name=l22 sig_type=std_logic lab=X}
T {unit 5 x 5: Chp is 3 units, gain 1.5 against Cfb} 860 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CFB1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l23 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1200 30 0 1 {name=l24 sig_type=std_logic lab=X}
T {unit 5 x 5: Cfb is 2 units} 1260 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CFB2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l25 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1600 30 0 1 {name=l26 sig_type=std_logic lab=X}
T {unit 5 x 5: Cfb is 2 units} 1660 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MA1 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=NC}
C {lab_pin.sym} 20 290 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 260 0 0 {name=l29 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 260 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {W/L 10/1: input device in weak inversion, sets the loop bandwidth near 8 MHz} 90 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MA2 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l31 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 420 290 0 1 {name=l32 sig_type=std_logic lab=NC}
C {lab_pin.sym} 380 260 0 0 {name=l33 sig_type=std_logic lab=VC}
C {lab_pin.sym} 420 260 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {W/L 10/1: cascode, raises the output resistance by gm*ro} 490 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 260 0 0 {name=MA3 L=4 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 290 0 1 {name=l36 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 260 0 0 {name=l37 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 260 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {W/L 6/4: current source load, 3 times the bias diode} 890 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MB0 L=4 W=7 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l39 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1220 290 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 260 0 0 {name=l41 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1220 260 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {W/L 7 x 1/4: IB diode, strong inversion for mirror matching} 1290 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=MB1 L=4 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l43 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1620 290 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 260 0 0 {name=l45 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1620 260 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {W/L 4 x 1/4: feeds the PMOS bias diode} 1690 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 260 0 0 {name=MB2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 290 0 1 {name=l48 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1980 260 0 0 {name=l49 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2020 260 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {W/L 2/4: PMOS bias diode, long L for matching} 2090 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MB3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 550 0 1 {name=l52 sig_type=std_logic lab=VC}
C {lab_pin.sym} -20 520 0 0 {name=l53 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 520 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {W/L 1/4: half the diode current into the cascode bias} 90 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MB4 L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l55 sig_type=std_logic lab=VC}
C {lab_pin.sym} 420 550 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 520 0 0 {name=l57 sig_type=std_logic lab=VC}
C {lab_pin.sym} 420 520 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {W/L 0.42/6: cascode gate near 0.7 V, keeps the output swing down to 0.3 V} 490 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MF1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l59 sig_type=std_logic lab=DF}
C {lab_pin.sym} 20 810 0 1 {name=l60 sig_type=std_logic lab=SF}
C {lab_pin.sym} -20 780 0 0 {name=l61 sig_type=std_logic lab=TF}
C {lab_pin.sym} 20 780 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {W/L 2/0.5: weak-inversion pair of the DC feedback transconductor} 90 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 780 0 0 {name=MF2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l63 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 810 0 1 {name=l64 sig_type=std_logic lab=SF}
C {lab_pin.sym} 380 780 0 0 {name=l65 sig_type=std_logic lab=TR}
C {lab_pin.sym} 420 780 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {W/L 2/0.5: weak-inversion pair of the DC feedback transconductor} 490 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 780 0 0 {name=MF3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 810 0 1 {name=l68 sig_type=std_logic lab=DF}
C {lab_pin.sym} 780 780 0 0 {name=l69 sig_type=std_logic lab=DF}
C {lab_pin.sym} 820 780 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {W/L 1/4: mirror diode, long L for matching} 890 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 780 0 0 {name=MF4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 810 0 1 {name=l72 sig_type=std_logic lab=X}
C {lab_pin.sym} 1180 780 0 0 {name=l73 sig_type=std_logic lab=DF}
C {lab_pin.sym} 1220 780 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {W/L 1/4: mirror output} 1290 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 780 0 0 {name=MF5 L=4 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l75 sig_type=std_logic lab=SF}
C {lab_pin.sym} 1620 810 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 780 0 0 {name=l77 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1620 780 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {W/L 2 x 1/4: tail, 2 units of the IB diode} 1690 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 780 0 0 {name=MQ1 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 750 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 810 0 1 {name=l80 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1980 780 0 0 {name=l81 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2020 780 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {W/L 0.42/15: upper half of a 30 nA source for the hold replica} 2090 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MQ2 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l83 sig_type=std_logic lab=QN}
C {lab_pin.sym} 20 1070 0 1 {name=l84 sig_type=std_logic lab=VHN}
C {lab_pin.sym} -20 1040 0 0 {name=l85 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 1040 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {W/L 0.42/15: lower half of the replica source} 90 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1040 0 0 {name=MQ3 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l87 sig_type=std_logic lab=VHN}
C {lab_pin.sym} 420 1070 0 1 {name=l88 sig_type=std_logic lab=FB}
C {lab_pin.sym} 380 1040 0 0 {name=l89 sig_type=std_logic lab=VHN}
C {lab_pin.sym} 420 1040 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {W/L 40/0.5: hold replica on FB, puts the hold gates one Vgs above FB} 490 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=CFI model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=l91 sig_type=std_logic lab=FB}
C {lab_pin.sym} 0 1330 0 1 {name=l92 sig_type=std_logic lab=TF}
T {W/L 5/5: attenuator input, 1/12 of the tap} 60 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1300 0 0 {name=CFG model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1270 0 1 {name=l93 sig_type=std_logic lab=TF}
C {lab_pin.sym} 400 1330 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {W/L 17/17: attenuator to VSS, 11 times the input cap} 460 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=MSF L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l95 sig_type=std_logic lab=FB}
C {lab_pin.sym} 820 1330 0 1 {name=l96 sig_type=std_logic lab=TF}
C {lab_pin.sym} 780 1300 0 0 {name=l97 sig_type=std_logic lab=RST}
C {lab_pin.sym} 820 1300 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {W/L 0.42/0.5: reset switch, equalises the tap at power-up, small charge injection} 890 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MKF L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l99 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1220 1330 0 1 {name=l100 sig_type=std_logic lab=TF}
C {lab_pin.sym} 1180 1300 0 0 {name=l101 sig_type=std_logic lab=VHN}
C {lab_pin.sym} 1220 1300 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {W/L 0.42/15: hold element, about 3 nS, gate follows FB so it stays off while the tap is above FB} 1290 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=MCR L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l103 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 1620 1330 0 1 {name=l104 sig_type=std_logic lab=TR}
C {lab_pin.sym} 1580 1300 0 0 {name=l105 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1620 1300 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {W/L 0.42/4: pulls the reference tap up if FB starts near VSS, off while TR is near VBL} 1690 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1560 0 0 {name=CRI model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1530 0 1 {name=l107 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 0 1590 0 1 {name=l108 sig_type=std_logic lab=TR}
T {W/L 5/5: reference tap, same as the signal tap} 60 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1560 0 0 {name=CRG model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1530 0 1 {name=l109 sig_type=std_logic lab=TR}
C {lab_pin.sym} 400 1590 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {W/L 17/17: reference tap to VSS} 460 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1560 0 0 {name=MSR L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l111 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 820 1590 0 1 {name=l112 sig_type=std_logic lab=TR}
C {lab_pin.sym} 780 1560 0 0 {name=l113 sig_type=std_logic lab=RST}
C {lab_pin.sym} 820 1560 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {W/L 0.42/0.5: reset switch, equalises the tap at power-up, small charge injection} 890 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1560 0 0 {name=MKR L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l115 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 1220 1590 0 1 {name=l116 sig_type=std_logic lab=TR}
C {lab_pin.sym} 1180 1560 0 0 {name=l117 sig_type=std_logic lab=VHN}
C {lab_pin.sym} 1220 1560 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {W/L 0.42/15: hold element, about 3 nS, gate follows FB so it stays off while the tap is above FB} 1290 1540 0 0 0.25 0.25 {}
