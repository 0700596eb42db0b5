v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=IN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=FB}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VREF}
C {iopin.sym} -400 200 0 0 {name=p6 lab=IBK}
C {ipin.sym} -400 240 0 0 {name=p7 lab=RST}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=NT}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {0.5 nA from IN: sets g_f, tau_f near 9 us} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M2 L=2 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=H}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=FB}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=NT}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
T {3 x M1: takes 3/4 of the tail, so g_f rests on M1 and its noise stays off IN} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M3 L=10 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=NT}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=IBK}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {0.6/30 of the IBK diode: 2 nA tail} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=M9 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=H}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=IN}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDD}
T {compensating source, minimum W/L for the least noise per nA} 1200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M7 L=20 W=1.26 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=VH0}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=H}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=VDD}
T {3 units of M9: matches the M2 share, so the servo settles with the pair balanced} 1620 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l21 lab=H}
C {lab_pin.sym} 2100 30 0 0 {name=l22 lab=VDD}
T {hold, 4 x 1 pF to VDD: slow pole gm9/CH} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 320 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l23 lab=H}
C {lab_pin.sym} 0 350 0 0 {name=l24 lab=VDD}
T {hold unit} -60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 320 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l25 lab=H}
C {lab_pin.sym} 420 350 0 0 {name=l26 lab=VDD}
T {hold unit} 360 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 320 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 290 0 0 {name=l27 lab=H}
C {lab_pin.sym} 840 350 0 0 {name=l28 lab=VDD}
T {hold unit} 780 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 320 0 0 {name=M4 L=10 W=30 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l29 lab=IBK}
C {lab_pin.sym} 1240 320 0 0 {name=l30 lab=IBK}
C {lab_pin.sym} 1280 350 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1280 320 0 1 {name=l32 lab=VSS}
T {diode for the 100 nA IBK} 1200 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 320 0 0 {name=M5 L=10 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l33 lab=N5}
C {lab_pin.sym} 1660 320 0 0 {name=l34 lab=IBK}
C {lab_pin.sym} 1700 350 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1700 320 0 1 {name=l36 lab=VSS}
T {matches M3: the tail current into the replica} 1620 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 320 0 0 {name=M15 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l37 lab=VH0}
C {lab_pin.sym} 2080 320 0 0 {name=l38 lab=VREF}
C {lab_pin.sym} 2120 350 0 1 {name=l39 lab=N5}
C {lab_pin.sym} 2120 320 0 1 {name=l40 lab=VSS}
T {M1 and M2 together: holds M5 at the tail voltage, so M5 matches M3} 2040 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=M6 L=20 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -20 640 0 0 {name=l42 lab=VH0}
C {lab_pin.sym} 20 670 0 1 {name=l43 lab=VH0}
C {lab_pin.sym} 20 640 0 1 {name=l44 lab=VDD}
T {4 units of M9 at the tail current: the hold voltage at zero leakage} -60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 640 0 0 {name=C5 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 610 0 0 {name=l45 lab=VH0}
C {lab_pin.sym} 420 670 0 0 {name=l46 lab=VSS}
T {0.5 pF to VSS: VH0 starts low at power-up and M6 pulls it up fast} 360 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 640 0 0 {name=M10 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 610 0 1 {name=l47 lab=OD}
C {lab_pin.sym} 820 640 0 0 {name=l48 lab=VH0}
C {lab_pin.sym} 860 670 0 1 {name=l49 lab=NO}
C {lab_pin.sym} 860 640 0 1 {name=l50 lab=VSS}
T {follower pair, 100 nA a side} 780 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 640 0 0 {name=M11 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 610 0 1 {name=l51 lab=OB}
C {lab_pin.sym} 1240 640 0 0 {name=l52 lab=OB}
C {lab_pin.sym} 1280 670 0 1 {name=l53 lab=NO}
C {lab_pin.sym} 1280 640 0 1 {name=l54 lab=VSS}
T {matches M10} 1200 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 640 0 0 {name=M12 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 610 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1660 640 0 0 {name=l56 lab=OD}
C {lab_pin.sym} 1700 670 0 1 {name=l57 lab=OD}
C {lab_pin.sym} 1700 640 0 1 {name=l58 lab=VDD}
T {follower mirror} 1620 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 640 0 0 {name=M13 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 610 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 2080 640 0 0 {name=l60 lab=OD}
C {lab_pin.sym} 2120 670 0 1 {name=l61 lab=OB}
C {lab_pin.sym} 2120 640 0 1 {name=l62 lab=VDD}
T {matches M12} 2040 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M14 L=10 W=60 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l63 lab=NO}
C {lab_pin.sym} -20 960 0 0 {name=l64 lab=IBK}
C {lab_pin.sym} 20 990 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l66 lab=VSS}
T {2 x the IBK diode: 200 nA, slews the hold node in under 20 us} -60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 960 0 0 {name=M8 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 930 0 1 {name=l67 lab=H}
C {lab_pin.sym} 400 960 0 0 {name=l68 lab=RST}
C {lab_pin.sym} 440 990 0 1 {name=l69 lab=OB}
C {lab_pin.sym} 440 960 0 1 {name=l70 lab=VSS}
T {presets the hold node from the follower while RST is high} 360 1010 0 0 0.2 0.2 {}
T {Krummenacher leakage compensator} -400 -360 0 0 0.25 0.25 {}
T {M1 M2 M3: fast feedback pair, g_f sets tau_f = Cf/g_f} -400 -320 0 0 0.25 0.25 {}
T {M7 C1-C4: hold node H integrates the M2 share against a fixed load} -400 -280 0 0 0.25 0.25 {}
T {M9: compensating source into IN, driven from H} -400 -240 0 0 0.25 0.25 {}
T {M4 M5 M6 M15 C5: zero-leakage replica of the hold voltage} -400 -200 0 0 0.25 0.25 {}
T {M10-M14 M8: follower that presets H while RST is high} -400 -160 0 0 0.25 0.25 {}
