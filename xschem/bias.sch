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
C {ipin.sym} -400 560 0 0 {name=p15 lab=RST}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=40 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IREF diode, W/L 10 in weak inversion: the pin sits at 0.46 to 0.55 V with 1 uA} -60 50 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M23 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=VBP}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=VGP}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=VBPF}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {VBP filter at the VGS of M24: about 14 nS, 400 Hz with C1, C2 and the mirror gates} 1200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M24 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=VGP}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=VGP}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=VBP}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=VSS}
T {replica diode on VBP for the M23 gate} 1620 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M25 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=VBPF}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=VGP}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=VDD}
T {about 20 nA into M24} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M33 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=VBP}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=RST}
C {lab_pin.sym} 20 350 0 1 {name=l27 lab=VBPF}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=VSS}
T {bypasses the VBP filter while RST is high. W 2 so that IBK and the compensator preset follow the supply ramp as fast as without the filter} -60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 320 0 0 {name=C1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l29 lab=VBPF}
C {lab_pin.sym} 420 350 0 0 {name=l30 lab=VDD}
T {VBP filter, 2 x 1.5 pF plus the mirror gates} 360 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 320 0 0 {name=C2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 290 0 0 {name=l31 lab=VBPF}
C {lab_pin.sym} 840 350 0 0 {name=l32 lab=VDD}
T {VBP filter unit} 780 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 320 0 0 {name=M22 L=4 W=42 nf=21 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l33 lab=NH}
C {lab_pin.sym} 1240 320 0 0 {name=l34 lab=IREF}
C {lab_pin.sym} 1280 350 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1280 320 0 1 {name=l36 lab=VSS}
T {1 uA into the degenerated diode M21} 1200 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 320 0 0 {name=M21 L=4 W=10 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l37 lab=PH}
C {lab_pin.sym} 1660 320 0 0 {name=l38 lab=VBH}
C {lab_pin.sym} 1700 350 0 1 {name=l39 lab=VBH}
C {lab_pin.sym} 1700 320 0 1 {name=l40 lab=VDD}
T {diode of the shaper currents. Low threshold, so that VBH leaves room for the cascode M22C at 1.7 V} 1620 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 320 0 0 {name=R2 W=0.5 L=522.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 290 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 2100 350 0 0 {name=l42 lab=PH}
C {lab_pin.sym} 2080 320 0 0 {name=l43 lab=VDD}
T {350 kohm, 0.35 V, as R4 and R5 at their currents} 2040 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 320 0 0 {name=M22C L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 290 0 1 {name=l300 lab=VBH}
C {lab_pin.sym} 2500 320 0 0 {name=l301 lab=VREF}
C {lab_pin.sym} 2540 350 0 1 {name=l302 lab=NH}
C {lab_pin.sym} 2540 320 0 1 {name=l303 lab=VSS}
T {cascode of M22 from VREF. Wide and low threshold, so that the drain of M22 sits 0.22 to 0.25 V up and the shaper currents don't follow the supply} 2460 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M27 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l44 lab=VBH}
C {lab_pin.sym} -20 640 0 0 {name=l45 lab=VGH}
C {lab_pin.sym} 20 670 0 1 {name=l46 lab=VBHF}
C {lab_pin.sym} 20 640 0 1 {name=l47 lab=VSS}
T {VBH filter, as M23} -60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 640 0 0 {name=M28 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 610 0 1 {name=l48 lab=VGH}
C {lab_pin.sym} 400 640 0 0 {name=l49 lab=VGH}
C {lab_pin.sym} 440 670 0 1 {name=l50 lab=VBH}
C {lab_pin.sym} 440 640 0 1 {name=l51 lab=VSS}
T {replica diode on VBH for the M27 gate} 360 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 640 0 0 {name=M29 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 610 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 820 640 0 0 {name=l53 lab=VBPF}
C {lab_pin.sym} 860 670 0 1 {name=l54 lab=VGH}
C {lab_pin.sym} 860 640 0 1 {name=l55 lab=VDD}
T {about 20 nA into M28} 780 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 640 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 610 0 1 {name=l56 lab=VBH}
C {lab_pin.sym} 1240 640 0 0 {name=l57 lab=RST}
C {lab_pin.sym} 1280 670 0 1 {name=l58 lab=VBHF}
C {lab_pin.sym} 1280 640 0 1 {name=l59 lab=VSS}
T {bypasses the VBH filter while RST is high} 1200 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 640 0 0 {name=C3 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 610 0 0 {name=l60 lab=VBHF}
C {lab_pin.sym} 1680 670 0 0 {name=l61 lab=VDD}
T {VBH filter, 2 x 1.5 pF} 1620 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 640 0 0 {name=C4 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 610 0 0 {name=l62 lab=VBHF}
C {lab_pin.sym} 2100 670 0 0 {name=l63 lab=VDD}
T {VBH filter unit} 2040 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=M4 L=4 W=11.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l64 lab=P4}
C {lab_pin.sym} -20 960 0 0 {name=l65 lab=VBHF}
C {lab_pin.sym} 20 990 0 1 {name=l66 lab=IB_HP}
C {lab_pin.sym} 20 960 0 1 {name=l67 lab=VDD}
T {1.10 uA out: the shaper currents are 1.10 times IREF, which centres its peaking time at 0.48 us, so that 1 fC fast and cold and 30 fC slow and hot both stay inside 0.375 to 0.625 us} -60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 960 0 0 {name=R4 W=0.5 L=470.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 930 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 420 990 0 0 {name=l69 lab=P4}
C {lab_pin.sym} 400 960 0 0 {name=l70 lab=VDD}
T {315 kohm, 0.35 V: the output noise near 4kT/R4} 360 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 960 0 0 {name=M5 L=4 W=11.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 930 0 1 {name=l71 lab=P5}
C {lab_pin.sym} 820 960 0 0 {name=l72 lab=VBHF}
C {lab_pin.sym} 860 990 0 1 {name=l73 lab=IB_INT}
C {lab_pin.sym} 860 960 0 1 {name=l74 lab=VDD}
T {1.10 uA out} 780 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 960 0 0 {name=R5 W=0.5 L=470.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 930 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1260 990 0 0 {name=l76 lab=P5}
C {lab_pin.sym} 1240 960 0 0 {name=l77 lab=VDD}
T {as R4} 1200 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 960 0 0 {name=M6 L=4 W=10 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 930 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 1660 960 0 0 {name=l79 lab=VBPF}
C {lab_pin.sym} 1700 990 0 1 {name=l80 lab=IB_CMP}
C {lab_pin.sym} 1700 960 0 1 {name=l81 lab=VDD}
T {1.0 uA out} 1620 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 960 0 0 {name=M7 L=4 W=10 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 930 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 2080 960 0 0 {name=l83 lab=VBPF}
C {lab_pin.sym} 2120 990 0 1 {name=l84 lab=IB_PKD}
C {lab_pin.sym} 2120 960 0 1 {name=l85 lab=VDD}
T {1.0 uA out} 2040 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=M8 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} -20 1280 0 0 {name=l87 lab=VBPF}
C {lab_pin.sym} 20 1310 0 1 {name=l88 lab=IBK}
C {lab_pin.sym} 20 1280 0 1 {name=l89 lab=VDD}
T {one finger of M3: 0.1 uA to the compensator} -60 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1280 0 0 {name=M9 L=4 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1250 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 400 1280 0 0 {name=l91 lab=VBPF}
C {lab_pin.sym} 440 1310 0 1 {name=l92 lab=VBP_TAIL}
C {lab_pin.sym} 440 1280 0 1 {name=l93 lab=VDD}
T {returns 0.2 uA of the M40 sink, so the tail diode carries the PTAT current less a fixed share and rises faster than T} 360 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1280 0 0 {name=M10 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1250 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 820 1280 0 0 {name=l95 lab=VBP_TAIL}
C {lab_pin.sym} 860 1310 0 1 {name=l96 lab=VBP_TAIL}
C {lab_pin.sym} 860 1280 0 1 {name=l97 lab=VDD}
T {CSA tail diode, 1/88 of the tail} 780 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1280 0 0 {name=M11 L=4 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1250 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 1240 1280 0 0 {name=l99 lab=VBPF}
C {lab_pin.sym} 1280 1310 0 1 {name=l100 lab=VBN_FOLD}
C {lab_pin.sym} 1280 1280 0 1 {name=l101 lab=VDD}
T {fixed 0.2 uA share of the fold diode current} 1200 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1280 0 0 {name=M12 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 1 {name=l102 lab=VBN_FOLD}
C {lab_pin.sym} 1660 1280 0 0 {name=l103 lab=VBN_FOLD}
C {lab_pin.sym} 1700 1310 0 1 {name=l104 lab=SF}
C {lab_pin.sym} 1700 1280 0 1 {name=l105 lab=VSS}
T {fold diode, 1/28 of a CSA fold sink} 1620 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1280 0 0 {name=R1 W=0.5 L=544.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1250 0 0 {name=l106 lab=SF}
C {lab_pin.sym} 2100 1310 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 2080 1280 0 0 {name=l108 lab=VSS}
T {28 x the CSA fold resistor, so the fold mirror ratio holds} 2040 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M36 L=4 W=92 nf=46 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l109 lab=PTD}
C {lab_pin.sym} -20 1600 0 0 {name=l110 lab=IREF}
C {lab_pin.sym} 20 1630 0 1 {name=l111 lab=SPT}
C {lab_pin.sym} 20 1600 0 1 {name=l112 lab=VSS}
T {PTAT cell, fold share: fingers of M1 at a sixth of its current density} -60 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1600 0 0 {name=M40 L=4 W=310 nf=155 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1570 0 1 {name=l113 lab=VBP_TAIL}
C {lab_pin.sym} 400 1600 0 0 {name=l114 lab=IREF}
C {lab_pin.sym} 440 1630 0 1 {name=l115 lab=SPT}
C {lab_pin.sym} 440 1600 0 1 {name=l116 lab=VSS}
T {PTAT cell, tail share: 1.30 uA out of the tail diode at tt, 1.15 at ss_cold, 1.52 at ff_hot} 360 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1600 0 0 {name=R3 W=0.5 L=51.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1570 0 0 {name=l117 lab=SPT}
C {lab_pin.sym} 840 1630 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 820 1600 0 0 {name=l119 lab=VSS}
T {34 kohm: n UT ln(6) / R3 sets the PTAT current. Its low corner at ff adds to the slope} 780 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1600 0 0 {name=M37 L=4 W=7 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} 1240 1600 0 0 {name=l121 lab=PTD}
C {lab_pin.sym} 1280 1630 0 1 {name=l122 lab=PTD}
C {lab_pin.sym} 1280 1600 0 1 {name=l123 lab=VDD}
T {PTAT mirror diode} 1200 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1600 0 0 {name=M39 L=4 W=16 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 1660 1600 0 0 {name=l125 lab=PTD}
C {lab_pin.sym} 1700 1630 0 1 {name=l126 lab=VBN_FOLD}
C {lab_pin.sym} 1700 1600 0 1 {name=l127 lab=VDD}
T {0.88 uA PTAT share of the fold diode, so the folds follow the tail} 1620 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1600 0 0 {name=M13 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 2080 1600 0 0 {name=l129 lab=VBP_TAIL}
C {lab_pin.sym} 2120 1630 0 1 {name=l130 lab=VBN_CASC}
C {lab_pin.sym} 2120 1600 0 1 {name=l131 lab=VDD}
T {1 uA into the cascode diode from the tail gate: the fold nodes rise with the tail current at ff_hot, where the fold resistors need the room, and fall at ss_cold, where D2 needs it} 2040 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=M14 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l132 lab=VBN_CASC}
C {lab_pin.sym} -20 1920 0 0 {name=l133 lab=VBN_CASC}
C {lab_pin.sym} 20 1950 0 1 {name=l134 lab=SC}
C {lab_pin.sym} 20 1920 0 1 {name=l135 lab=VSS}
T {cascode diode, 1/6 of a CSA cascode} -60 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1920 0 0 {name=M35 L=2 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1890 0 1 {name=l136 lab=SC}
C {lab_pin.sym} 400 1920 0 0 {name=l137 lab=SC}
C {lab_pin.sym} 440 1950 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 440 1920 0 1 {name=l139 lab=VSS}
T {copy of M16 at 7.8 times its width: the fold nodes sit about 0.12 V below VREF, where the CSA output rests} 360 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1920 0 0 {name=M15 L=4 W=10 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1890 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 820 1920 0 0 {name=l141 lab=VBPF}
C {lab_pin.sym} 860 1950 0 1 {name=l142 lab=VREF}
C {lab_pin.sym} 860 1920 0 1 {name=l143 lab=VDD}
T {1 uA into the reference diode} 780 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1920 0 0 {name=M16 L=2 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1890 0 1 {name=l144 lab=VREF}
C {lab_pin.sym} 1240 1920 0 0 {name=l145 lab=VREF}
C {lab_pin.sym} 1280 1950 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 1280 1920 0 1 {name=l147 lab=VSS}
T {reference diode, 0.65 V at tt} 1200 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1920 0 0 {name=M17 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1890 0 1 {name=l148 lab=VBN_FILT_TAIL}
C {lab_pin.sym} 1660 1920 0 0 {name=l149 lab=VBN_FILT_TAIL}
C {lab_pin.sym} 1700 1950 0 1 {name=l150 lab=VBP_TAIL}
C {lab_pin.sym} 1700 1920 0 1 {name=l151 lab=VSS}
T {W/L 100 x the CSA tail filter device, so that one conducts about 2 nS} 1620 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1920 0 0 {name=M18 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1890 0 1 {name=l152 lab=VDD}
C {lab_pin.sym} 2080 1920 0 0 {name=l153 lab=VBPF}
C {lab_pin.sym} 2120 1950 0 1 {name=l154 lab=VBN_FILT_TAIL}
C {lab_pin.sym} 2120 1920 0 1 {name=l155 lab=VDD}
T {about 8 nA into M17} 2040 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2240 0 0 {name=M19 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2210 0 1 {name=l156 lab=VBN_FILT_FOLD}
C {lab_pin.sym} -20 2240 0 0 {name=l157 lab=VBN_FILT_FOLD}
C {lab_pin.sym} 20 2270 0 1 {name=l158 lab=VBN_FOLD}
C {lab_pin.sym} 20 2240 0 1 {name=l159 lab=VSS}
T {W/L 100 x the CSA fold filter device} -60 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2240 0 0 {name=M20 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2210 0 1 {name=l160 lab=VDD}
C {lab_pin.sym} 400 2240 0 0 {name=l161 lab=VBPF}
C {lab_pin.sym} 440 2270 0 1 {name=l162 lab=VBN_FILT_FOLD}
C {lab_pin.sym} 440 2240 0 1 {name=l163 lab=VDD}
T {about 8 nA into M19} 360 2290 0 0 0.2 0.2 {}
T {Bias and references} -400 -600 0 0 0.25 0.25 {}
T {M1 M2 M3: IREF diode and PMOS mirror, filtered to VBPF by M23 M24 M25 M33} -400 -560 0 0 0.25 0.25 {}
T {M21 M22 M22C R2: degenerated mirror for IB_HP and IB_INT (M4 M5), filtered by M27 M28 M29 M34} -400 -520 0 0 0.25 0.25 {}
T {M9 M10 M40: CSA tail bias, M11 M12 R1 M39: fold bias, M13 M14 M35: cascode bias, M15 M16: VREF} -400 -480 0 0 0.25 0.25 {}
T {M36 M40 R3: PTAT cell on the IREF diode, mirrored to the fold diode by M37 M39} -400 -440 0 0 0.25 0.25 {}
T {M17-M20: gate bias for the CSA filter devices} -400 -400 0 0 0.25 0.25 {}
