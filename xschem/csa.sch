v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=IN}
C {opin.sym} -400 120 0 0 {name=p4 lab=OUT}
C {iopin.sym} -400 160 0 0 {name=p5 lab=FB}
C {ipin.sym} -400 200 0 0 {name=p6 lab=TEST}
C {ipin.sym} -400 240 0 0 {name=p7 lab=RST}
C {ipin.sym} -400 280 0 0 {name=p8 lab=VBP_TAIL}
C {ipin.sym} -400 320 0 0 {name=p9 lab=VBN_FOLD}
C {ipin.sym} -400 360 0 0 {name=p10 lab=VBN_CASC}
C {ipin.sym} -400 400 0 0 {name=p11 lab=VREF}
C {ipin.sym} -400 440 0 0 {name=p12 lab=VBN_FILT_TAIL}
C {ipin.sym} -400 480 0 0 {name=p13 lab=VBN_FILT_FOLD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.18 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=X1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=TAIL}
T {400/0.18: gm/ID 15 at 22 uA, longer devices lose more to Cgg than they gain in gm} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M2 L=0.18 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=VREFQ}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=X2}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=TAIL}
T {matches M1, gate on the filtered reference} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M3 L=1 W=220 nf=44 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=VBPT}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VDD}
T {44 units of the 5/1 bias diode: 47 uA at tt, 40 at ss_cold, 56 at ff_hot. The diode current has a PTAT share, so the pair holds its gm at 70 C} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M4 L=2 W=224 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=X1}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=VBNF}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=S1}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {28 units of the 8/2 bias diode: 30 uA at tt in weak inversion, gm R1 near 8 so its own noise is divided out. The bias diode has a PTAT share too, so each output branch keeps 6.4 uA or more} 1200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M5 L=2 W=224 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=X2}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=VBNF}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=S2}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=VSS}
T {matches M4} 1620 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=R1 W=2 L=79 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l21 lab=S1}
C {lab_pin.sym} 2100 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 2080 0 0 0 {name=l23 lab=VSS}
T {12.8 kohm, 0.40 V: the sink noise is close to 4kT/R1. 0.40 V is what X1 leaves at ff_hot, where it sits lowest} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=R2 W=2 L=79 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 290 0 0 {name=l24 lab=S2}
C {lab_pin.sym} 0 350 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=VSS}
T {matches R1} -60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 320 0 0 {name=M6 L=2 W=96 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 400 320 0 0 {name=l28 lab=VBNC}
C {lab_pin.sym} 440 350 0 1 {name=l29 lab=X1}
C {lab_pin.sym} 440 320 0 1 {name=l30 lab=VSS}
T {6 units of the 16/2 cascode diode: X1 sits 0.13 V below the output at tt. Drawn large because X1 is only about 50 kohm (the pair output resistance)} 360 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 320 0 0 {name=M7 L=2 W=96 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l31 lab=D2}
C {lab_pin.sym} 820 320 0 0 {name=l32 lab=VBNC}
C {lab_pin.sym} 860 350 0 1 {name=l33 lab=X2}
C {lab_pin.sym} 860 320 0 1 {name=l34 lab=VSS}
T {matches M6, keeps M2 saturated at ff_hot} 780 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 320 0 0 {name=M8 L=0.18 W=320 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l35 lab=P8}
C {lab_pin.sym} 1240 320 0 0 {name=l36 lab=D2}
C {lab_pin.sym} 1280 350 0 1 {name=l37 lab=D2}
C {lab_pin.sym} 1280 320 0 1 {name=l38 lab=P8}
T {320/0.18 in its own well for a low VSG, so D2 stays 80 mV above X2 at ss_cold and 1.7 V. A longer load costs that headroom. Its 1/f is divided by (1 + gm R8) squared} 1200 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 320 0 0 {name=R8 W=0.5 L=67.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 290 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1680 350 0 0 {name=l40 lab=P8}
C {lab_pin.sym} 1660 320 0 0 {name=l41 lab=VDD}
T {46 kohm, 0.33 V at tt: the load noise near 4kT/R8, with as much drop as D2 leaves at ss_cold} 1620 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 320 0 0 {name=M9 L=0.18 W=320 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l42 lab=P9}
C {lab_pin.sym} 2080 320 0 0 {name=l43 lab=D2}
C {lab_pin.sym} 2120 350 0 1 {name=l44 lab=OUT}
C {lab_pin.sym} 2120 320 0 1 {name=l45 lab=P9}
T {matches M8, output pull-up} 2040 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=R9 W=0.5 L=71.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 610 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 0 670 0 0 {name=l47 lab=P9}
C {lab_pin.sym} -20 640 0 0 {name=l48 lab=VDD}
T {5% above R8, because M9 sees 0.2 V more VSD than M8 at rest. Nulls the systematic offset at tt, which leaves -0.9 mV at ss_cold and +2 mV at ff_hot} -60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 640 0 0 {name=C1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 610 0 0 {name=l49 lab=IN}
C {lab_pin.sym} 420 670 0 0 {name=l50 lab=FB}
T {Cf 100 fF} 360 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 640 0 0 {name=C2 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 610 0 0 {name=l51 lab=IN}
C {lab_pin.sym} 840 670 0 0 {name=l52 lab=TEST}
T {Cinj 20 fF} 780 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 640 0 0 {name=M11 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 610 0 1 {name=l53 lab=VREF}
C {lab_pin.sym} 1240 640 0 0 {name=l54 lab=VGQ}
C {lab_pin.sym} 1280 670 0 1 {name=l55 lab=VREFQ}
C {lab_pin.sym} 1280 640 0 1 {name=l56 lab=VSS}
T {reference filter at the VGS of M25: about 2.4 nS, 80 Hz with C3 and C4} 1200 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 640 0 0 {name=M25 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 610 0 1 {name=l57 lab=VGQ}
C {lab_pin.sym} 1660 640 0 0 {name=l58 lab=VGQ}
C {lab_pin.sym} 1700 670 0 1 {name=l59 lab=VREF}
C {lab_pin.sym} 1700 640 0 1 {name=l60 lab=VSS}
T {replica diode on VREF for the M11 gate, W 40 so that M11 sits deep in weak inversion} 1620 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 640 0 0 {name=M24 L=20 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 610 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 2080 640 0 0 {name=l62 lab=VBPT}
C {lab_pin.sym} 2120 670 0 1 {name=l63 lab=VGQ}
C {lab_pin.sym} 2120 640 0 1 {name=l64 lab=VDD}
T {about 26 nA into M25} 2040 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l65 lab=VREF}
C {lab_pin.sym} -20 960 0 0 {name=l66 lab=RST}
C {lab_pin.sym} 20 990 0 1 {name=l67 lab=VREFQ}
C {lab_pin.sym} 20 960 0 1 {name=l68 lab=VSS}
T {bypasses the filter while RST is high} -60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 960 0 0 {name=C3 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l69 lab=VREFQ}
C {lab_pin.sym} 420 990 0 0 {name=l70 lab=VSS}
T {reference filter, 2 x 2.5 pF} 360 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 960 0 0 {name=C4 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 930 0 0 {name=l71 lab=VREFQ}
C {lab_pin.sym} 840 990 0 0 {name=l72 lab=VSS}
T {reference filter unit} 780 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 960 0 0 {name=M13 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 930 0 1 {name=l73 lab=VBP_TAIL}
C {lab_pin.sym} 1240 960 0 0 {name=l74 lab=VBN_FILT_TAIL}
C {lab_pin.sym} 1280 990 0 1 {name=l75 lab=VBPT}
C {lab_pin.sym} 1280 960 0 1 {name=l76 lab=VSS}
T {gate from a 100x replica in bias: about 14 nS, 400 Hz with C5, C6 and the M3 gate} 1200 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 960 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 930 0 1 {name=l77 lab=VBP_TAIL}
C {lab_pin.sym} 1660 960 0 0 {name=l78 lab=RST}
C {lab_pin.sym} 1700 990 0 1 {name=l79 lab=VBPT}
C {lab_pin.sym} 1700 960 0 1 {name=l80 lab=VSS}
T {bypasses the tail filter while RST is high} 1620 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 960 0 0 {name=C5 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 930 0 0 {name=l81 lab=VBPT}
C {lab_pin.sym} 2100 990 0 0 {name=l82 lab=VDD}
T {tail filter, 2 x 1.5 pF} 2040 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1280 0 0 {name=C6 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1250 0 0 {name=l83 lab=VBPT}
C {lab_pin.sym} 0 1310 0 0 {name=l84 lab=VDD}
T {tail filter unit} -60 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1280 0 0 {name=M15 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1250 0 1 {name=l85 lab=VBN_FOLD}
C {lab_pin.sym} 400 1280 0 0 {name=l86 lab=VBN_FILT_FOLD}
C {lab_pin.sym} 440 1310 0 1 {name=l87 lab=VBNF}
C {lab_pin.sym} 440 1280 0 1 {name=l88 lab=VSS}
T {same filter on the fold gate} 360 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1280 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1250 0 1 {name=l89 lab=VBN_FOLD}
C {lab_pin.sym} 820 1280 0 0 {name=l90 lab=RST}
C {lab_pin.sym} 860 1310 0 1 {name=l91 lab=VBNF}
C {lab_pin.sym} 860 1280 0 1 {name=l92 lab=VSS}
T {bypasses the fold filter while RST is high} 780 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1280 0 0 {name=M19 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1250 0 1 {name=l93 lab=VBN_FOLD}
C {lab_pin.sym} 1240 1280 0 0 {name=l94 lab=RSTB}
C {lab_pin.sym} 1280 1310 0 1 {name=l95 lab=VBNF}
C {lab_pin.sym} 1280 1280 0 1 {name=l96 lab=VDD}
T {completes the fold bypass, M16 alone cannot pass 1 V at ss_cold} 1200 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1280 0 0 {name=C7 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 1250 0 0 {name=l97 lab=VBNF}
C {lab_pin.sym} 1680 1310 0 0 {name=l98 lab=VSS}
T {fold filter, 2 x 1.5 pF} 1620 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1280 0 0 {name=C8 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1250 0 0 {name=l99 lab=VBNF}
C {lab_pin.sym} 2100 1310 0 0 {name=l100 lab=VSS}
T {fold filter unit} 2040 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M21 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l101 lab=VBN_CASC}
C {lab_pin.sym} -20 1600 0 0 {name=l102 lab=VGC}
C {lab_pin.sym} 20 1630 0 1 {name=l103 lab=VBNC}
C {lab_pin.sym} 20 1600 0 1 {name=l104 lab=VDD}
T {cascode gate filter, a pfet because VBN_CASC sits too high for an nfet replica at ss_cold and 1.7 V (VBNC then floated 54 mV low)} -60 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1600 0 0 {name=M26 L=2 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1570 0 1 {name=l105 lab=VBN_CASC}
C {lab_pin.sym} 400 1600 0 0 {name=l106 lab=VGC}
C {lab_pin.sym} 440 1630 0 1 {name=l107 lab=VGC}
C {lab_pin.sym} 440 1600 0 1 {name=l108 lab=VDD}
T {replica diode below VBN_CASC for the M21 gate} 360 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1600 0 0 {name=M27 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1570 0 1 {name=l109 lab=VGC}
C {lab_pin.sym} 820 1600 0 0 {name=l110 lab=NCL}
C {lab_pin.sym} 860 1630 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 860 1600 0 1 {name=l112 lab=VSS}
T {about 3 nA out of M26, an eighth of the M35 diode} 780 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1600 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 1 {name=l113 lab=VBN_CASC}
C {lab_pin.sym} 1240 1600 0 0 {name=l114 lab=RSTB}
C {lab_pin.sym} 1280 1630 0 1 {name=l115 lab=VBNC}
C {lab_pin.sym} 1280 1600 0 1 {name=l116 lab=VDD}
T {bypasses the cascode filter while RST is high} 1200 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1600 0 0 {name=C9 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 1570 0 0 {name=l117 lab=VBNC}
C {lab_pin.sym} 1680 1630 0 0 {name=l118 lab=VSS}
T {cascode filter, 2 x 1.5 pF} 1620 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1600 0 0 {name=C10 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 0 {name=l119 lab=VBNC}
C {lab_pin.sym} 2100 1630 0 0 {name=l120 lab=VSS}
T {cascode filter unit} 2040 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=M30 L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l121 lab=X1}
C {lab_pin.sym} -20 1920 0 0 {name=l122 lab=VCL}
C {lab_pin.sym} 20 1950 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 20 1920 0 1 {name=l124 lab=X1}
T {clamp, 2 nA in normal operation: sinks the excess of the tail once X1 nears the cascode cut-off, so the output never floats} -60 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1920 0 0 {name=M31 L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1890 0 1 {name=l125 lab=X2}
C {lab_pin.sym} 400 1920 0 0 {name=l126 lab=VCL}
C {lab_pin.sym} 440 1950 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 440 1920 0 1 {name=l128 lab=X2}
T {clamp on X2, matches M30} 360 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1920 0 0 {name=M32 L=2 W=30 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1890 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 820 1920 0 0 {name=l130 lab=VBNC}
C {lab_pin.sym} 860 1950 0 1 {name=l131 lab=XC}
C {lab_pin.sym} 860 1920 0 1 {name=l132 lab=VSS}
T {cascode replica at a few % of the M6 current density: XC sits 0.15 V above X1} 780 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1920 0 0 {name=M33 L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1890 0 1 {name=l133 lab=XC}
C {lab_pin.sym} 1240 1920 0 0 {name=l134 lab=VCL}
C {lab_pin.sym} 1280 1950 0 1 {name=l135 lab=VCL}
C {lab_pin.sym} 1280 1920 0 1 {name=l136 lab=XC}
T {clamp replica diode, so M30 and M31 conduct 24 nA at X = XC} 1200 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1920 0 0 {name=M34 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1890 0 1 {name=l137 lab=VCL}
C {lab_pin.sym} 1660 1920 0 0 {name=l138 lab=NCL}
C {lab_pin.sym} 1700 1950 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1700 1920 0 1 {name=l140 lab=VSS}
T {24 nA sink of the clamp replica} 1620 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1920 0 0 {name=M35 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1890 0 1 {name=l141 lab=NCL}
C {lab_pin.sym} 2080 1920 0 0 {name=l142 lab=NCL}
C {lab_pin.sym} 2120 1950 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 2120 1920 0 1 {name=l144 lab=VSS}
T {mirror diode for M34} 2040 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2240 0 0 {name=M36 L=20 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2210 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} -20 2240 0 0 {name=l146 lab=VBPT}
C {lab_pin.sym} 20 2270 0 1 {name=l147 lab=NCL}
C {lab_pin.sym} 20 2240 0 1 {name=l148 lab=VDD}
T {about 26 nA from the tail gate} -60 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2240 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2210 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 400 2240 0 0 {name=l150 lab=RST}
C {lab_pin.sym} 440 2270 0 1 {name=l151 lab=RSTB}
C {lab_pin.sym} 440 2240 0 1 {name=l152 lab=VDD}
T {RST inverter} 360 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2240 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2210 0 1 {name=l153 lab=RSTB}
C {lab_pin.sym} 820 2240 0 0 {name=l154 lab=RST}
C {lab_pin.sym} 860 2270 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 860 2240 0 1 {name=l156 lab=VSS}
T {RST inverter} 780 2290 0 0 0.2 0.2 {}
T {Folded-cascode charge amplifier} -400 -640 0 0 0.25 0.25 {}
T {M1 M2 M3: PMOS input pair and tail} -400 -600 0 0 0.25 0.25 {}
T {M4 M5 R1 R2: degenerated fold sinks} -400 -560 0 0 0.25 0.25 {}
T {M6 M7: cascodes, M8 M9 R8 R9: degenerated output mirror} -400 -520 0 0 0.25 0.25 {}
T {C1 Cf, C2 Cinj (the reset path across Cf is in krummenacher)} -400 -480 0 0 0.25 0.25 {}
T {Filters on VREFQ, VBPT, VBNF and VBNC, each bypassed while RST is high} -400 -440 0 0 0.25 0.25 {}
T {M30-M36: clamp of the fold nodes below the cascode cut-off, so that no second state exists} -400 -400 0 0 0.25 0.25 {}
