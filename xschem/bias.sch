v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=IREF}
C {opin.sym} -400 120 0 0 {name=p4 lab=IB_HP}
C {opin.sym} -400 160 0 0 {name=p5 lab=IB_INT}
C {opin.sym} -400 200 0 0 {name=p6 lab=IB_CMP}
C {opin.sym} -400 240 0 0 {name=p7 lab=IB_PKD}
C {opin.sym} -400 280 0 0 {name=p8 lab=VBP_TAIL}
C {opin.sym} -400 320 0 0 {name=p9 lab=VBN_FOLD}
C {opin.sym} -400 360 0 0 {name=p10 lab=VBN_CASC}
C {opin.sym} -400 400 0 0 {name=p11 lab=VREF}
C {opin.sym} -400 440 0 0 {name=p12 lab=IBK}
C {opin.sym} -400 480 0 0 {name=p13 lab=VBN_FILT_TAIL}
C {opin.sym} -400 520 0 0 {name=p14 lab=VBN_FILT_FOLD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=40 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IREF diode, wide so that the 10 Mohm shunt takes less} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M2 L=4 W=42 nf=21 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=VBP}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
T {1 uA into the PMOS diode M3} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M3 L=4 W=10 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=VBP}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VDD}
T {PMOS mirror diode, L 4 for output resistance} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=M4 L=4 W=10 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=IB_HP}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDD}
T {1.0 uA out} 1200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M5 L=4 W=10 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=IB_INT}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=VDD}
T {1.0 uA out} 1620 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M6 L=4 W=10 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=IB_CMP}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=VDD}
T {1.0 uA out} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M7 L=4 W=10 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 20 350 0 1 {name=l27 lab=IB_PKD}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=VDD}
T {1.0 uA out} -60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 320 0 0 {name=M8 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 400 320 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 440 350 0 1 {name=l31 lab=IBK}
C {lab_pin.sym} 440 320 0 1 {name=l32 lab=VDD}
T {one finger of M3: 0.1 uA to the compensator} 360 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 320 0 0 {name=M9 L=4 W=42 nf=21 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l33 lab=VBP_TAIL}
C {lab_pin.sym} 820 320 0 0 {name=l34 lab=IREF}
C {lab_pin.sym} 860 350 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 860 320 0 1 {name=l36 lab=VSS}
T {1 uA into the tail diode} 780 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 320 0 0 {name=M10 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1240 320 0 0 {name=l38 lab=VBP_TAIL}
C {lab_pin.sym} 1280 350 0 1 {name=l39 lab=VBP_TAIL}
C {lab_pin.sym} 1280 320 0 1 {name=l40 lab=VDD}
T {CSA tail diode, 1/52 of the tail} 1200 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 320 0 0 {name=M11 L=4 W=10 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1660 320 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 1700 350 0 1 {name=l43 lab=VBN_FOLD}
C {lab_pin.sym} 1700 320 0 1 {name=l44 lab=VDD}
T {1 uA into the fold diode} 1620 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 320 0 0 {name=M12 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l45 lab=VBN_FOLD}
C {lab_pin.sym} 2080 320 0 0 {name=l46 lab=VBN_FOLD}
C {lab_pin.sym} 2120 350 0 1 {name=l47 lab=SF}
C {lab_pin.sym} 2120 320 0 1 {name=l48 lab=VSS}
T {fold diode, one finger of the CSA fold source} 2040 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=R1 W=0.5 L=303 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 610 0 0 {name=l49 lab=SF}
C {lab_pin.sym} 0 670 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} -20 640 0 0 {name=l51 lab=VSS}
T {28 x the CSA fold resistor, so the fold mirror ratio holds} -60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 640 0 0 {name=M13 L=4 W=10 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 610 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 400 640 0 0 {name=l53 lab=VBP}
C {lab_pin.sym} 440 670 0 1 {name=l54 lab=VBN_CASC}
C {lab_pin.sym} 440 640 0 1 {name=l55 lab=VDD}
T {1 uA into the cascode diode} 360 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 640 0 0 {name=M14 L=20 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 610 0 1 {name=l56 lab=VBN_CASC}
C {lab_pin.sym} 820 640 0 0 {name=l57 lab=VBN_CASC}
C {lab_pin.sym} 860 670 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 860 640 0 1 {name=l59 lab=VSS}
T {cascode bias, fold nodes near 0.4 V} 780 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 640 0 0 {name=M15 L=4 W=10 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 610 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 1240 640 0 0 {name=l61 lab=VBP}
C {lab_pin.sym} 1280 670 0 1 {name=l62 lab=VREF}
C {lab_pin.sym} 1280 640 0 1 {name=l63 lab=VDD}
T {1 uA into the reference diode} 1200 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 640 0 0 {name=M16 L=2 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 610 0 1 {name=l64 lab=VREF}
C {lab_pin.sym} 1660 640 0 0 {name=l65 lab=VREF}
C {lab_pin.sym} 1700 670 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1700 640 0 1 {name=l67 lab=VSS}
T {reference diode, 0.65 V at tt} 1620 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 640 0 0 {name=M17 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 610 0 1 {name=l68 lab=VBN_FILT_TAIL}
C {lab_pin.sym} 2080 640 0 0 {name=l69 lab=VBN_FILT_TAIL}
C {lab_pin.sym} 2120 670 0 1 {name=l70 lab=VBP_TAIL}
C {lab_pin.sym} 2120 640 0 1 {name=l71 lab=VSS}
T {W/L 100 x the CSA tail filter device, so that one conducts about 2 nS} 2040 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M18 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} -20 960 0 0 {name=l73 lab=VBP}
C {lab_pin.sym} 20 990 0 1 {name=l74 lab=VBN_FILT_TAIL}
C {lab_pin.sym} 20 960 0 1 {name=l75 lab=VDD}
T {about 8 nA into M17} -60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 960 0 0 {name=M19 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 930 0 1 {name=l76 lab=VBN_FILT_FOLD}
C {lab_pin.sym} 400 960 0 0 {name=l77 lab=VBN_FILT_FOLD}
C {lab_pin.sym} 440 990 0 1 {name=l78 lab=VBN_FOLD}
C {lab_pin.sym} 440 960 0 1 {name=l79 lab=VSS}
T {W/L 100 x the CSA fold filter device} 360 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 960 0 0 {name=M20 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 930 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 820 960 0 0 {name=l81 lab=VBP}
C {lab_pin.sym} 860 990 0 1 {name=l82 lab=VBN_FILT_FOLD}
C {lab_pin.sym} 860 960 0 1 {name=l83 lab=VDD}
T {about 8 nA into M19} 780 1010 0 0 0.2 0.2 {}
T {Bias and references} -400 -320 0 0 0.25 0.25 {}
T {M1 M2 M3: IREF diode and PMOS mirror} -400 -280 0 0 0.25 0.25 {}
T {M4-M8: sourced outputs} -400 -240 0 0 0.25 0.25 {}
T {M9 M10: CSA tail bias, M11 M12 R1: fold bias, M13 M14: cascode bias, M15 M16: VREF} -400 -200 0 0 0.25 0.25 {}
T {M17-M20: gate bias for the CSA filter devices} -400 -160 0 0 0.25 0.25 {}
