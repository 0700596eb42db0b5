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
T {0.6 nA from IN: sets g_f, tau_f near 14 us} -60 50 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 1260 320 0 0 {name=M4 L=5 W=15 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l29 lab=IBK}
C {lab_pin.sym} 1240 320 0 0 {name=l30 lab=IBK}
C {lab_pin.sym} 1280 350 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1280 320 0 1 {name=l32 lab=VSS}
T {diode for the 100 nA IBK, L 5 to keep the gate load and the start-up delay small} 1200 370 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 420 610 0 0 {name=l45 lab=VC5}
C {lab_pin.sym} 420 670 0 0 {name=l46 lab=VSS}
T {0.5 pF to VSS: VH0 starts low at power-up and M6 pulls it up fast} 360 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 640 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 610 0 1 {name=l47 lab=VH0}
C {lab_pin.sym} 820 640 0 0 {name=l48 lab=TMP}
C {lab_pin.sym} 860 670 0 1 {name=l49 lab=VC5}
C {lab_pin.sym} 860 640 0 1 {name=l50 lab=VSS}
T {connects C5 during the preset pulse only, so VH0 settles 2 x faster after it} 780 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 640 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 610 0 1 {name=l51 lab=VC5}
C {lab_pin.sym} 1240 640 0 0 {name=l52 lab=TMB}
C {lab_pin.sym} 1280 670 0 1 {name=l53 lab=VH0}
C {lab_pin.sym} 1280 640 0 1 {name=l54 lab=VDD}
T {completes the C5 switch, cancels the M45 charge} 1200 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 640 0 0 {name=M10 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 610 0 1 {name=l55 lab=OD}
C {lab_pin.sym} 1660 640 0 0 {name=l56 lab=VH0}
C {lab_pin.sym} 1700 670 0 1 {name=l57 lab=NO}
C {lab_pin.sym} 1700 640 0 1 {name=l58 lab=VSS}
T {follower pair, about 0.5 uA a side, wide so its tail keeps headroom at VH0 = 0.77 V (ss_cold)} 1620 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 640 0 0 {name=M11 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 610 0 1 {name=l59 lab=H}
C {lab_pin.sym} 2080 640 0 0 {name=l60 lab=H}
C {lab_pin.sym} 2120 670 0 1 {name=l61 lab=NO}
C {lab_pin.sym} 2120 640 0 1 {name=l62 lab=VSS}
T {matches M10, output on H} 2040 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M12 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} -20 960 0 0 {name=l64 lab=OD}
C {lab_pin.sym} 20 990 0 1 {name=l65 lab=OD}
C {lab_pin.sym} 20 960 0 1 {name=l66 lab=VDD}
T {follower mirror} -60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 960 0 0 {name=M13 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 930 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 400 960 0 0 {name=l68 lab=OD}
C {lab_pin.sym} 440 990 0 1 {name=l69 lab=H}
C {lab_pin.sym} 440 960 0 1 {name=l70 lab=VDD}
T {matches M12} 360 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 960 0 0 {name=M14 L=1 W=90 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 930 0 1 {name=l71 lab=NS}
C {lab_pin.sym} 820 960 0 0 {name=l72 lab=IBK}
C {lab_pin.sym} 860 990 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 860 960 0 1 {name=l74 lab=VSS}
T {about 3 uA: H starts near VDD and must slew 0.9 V down early in the preset pulse} 780 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 960 0 0 {name=M16 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 930 0 1 {name=l75 lab=NO}
C {lab_pin.sym} 1240 960 0 0 {name=l76 lab=TMP}
C {lab_pin.sym} 1280 990 0 1 {name=l77 lab=NS}
C {lab_pin.sym} 1280 960 0 1 {name=l78 lab=VSS}
T {follower on only during the preset pulse, L 1 for a low off current onto H} 1200 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 960 0 0 {name=C6 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 930 0 0 {name=l79 lab=TM}
C {lab_pin.sym} 1680 990 0 0 {name=l80 lab=RST}
T {0.4 pF: RST rising kicks TM to near VDD} 1620 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 960 0 0 {name=M17 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 930 0 1 {name=l81 lab=TM}
C {lab_pin.sym} 2080 960 0 0 {name=l82 lab=IBK}
C {lab_pin.sym} 2120 990 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2120 960 0 1 {name=l84 lab=VSS}
T {about 80 nA discharges TM: the preset ends near 16 us in the supply ramp, after the CSA is up at ss_cold} 2040 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=M18 L=1 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l85 lab=NB}
C {lab_pin.sym} -20 1280 0 0 {name=l86 lab=IBK}
C {lab_pin.sym} 20 1310 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 20 1280 0 1 {name=l88 lab=VSS}
T {boosted servo tail, about 1.6 uA: Gm near 20 uS} -60 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1280 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1250 0 1 {name=l89 lab=NBS}
C {lab_pin.sym} 400 1280 0 0 {name=l90 lab=RST}
C {lab_pin.sym} 440 1310 0 1 {name=l91 lab=NB}
C {lab_pin.sym} 440 1280 0 1 {name=l92 lab=VSS}
T {boosted servo on only while RST is high} 360 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1280 0 0 {name=M36 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1250 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 820 1280 0 0 {name=l94 lab=TM}
C {lab_pin.sym} 860 1310 0 1 {name=l95 lab=TMB}
C {lab_pin.sym} 860 1280 0 1 {name=l96 lab=VDD}
T {TM inverter, L 4 limits the crossover current while TM falls} 780 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1280 0 0 {name=M37 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1250 0 1 {name=l97 lab=TMB}
C {lab_pin.sym} 1240 1280 0 0 {name=l98 lab=TM}
C {lab_pin.sym} 1280 1310 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1280 1280 0 1 {name=l100 lab=VSS}
T {TM inverter} 1200 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1280 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1660 1280 0 0 {name=l102 lab=TMB}
C {lab_pin.sym} 1700 1310 0 1 {name=l103 lab=TMP}
C {lab_pin.sym} 1700 1280 0 1 {name=l104 lab=VDD}
T {second inverter: TMP is the preset pulse with a sharp end} 1620 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1280 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1250 0 1 {name=l105 lab=TMP}
C {lab_pin.sym} 2080 1280 0 0 {name=l106 lab=TMB}
C {lab_pin.sym} 2120 1310 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2120 1280 0 1 {name=l108 lab=VSS}
T {second inverter} 2040 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M20 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l109 lab=DA}
C {lab_pin.sym} -20 1600 0 0 {name=l110 lab=VREF}
C {lab_pin.sym} 20 1630 0 1 {name=l111 lab=NBS}
C {lab_pin.sym} 20 1600 0 1 {name=l112 lab=VSS}
T {on VREF, which IN follows within 0.1 mV, so no load is added on IN} -60 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1600 0 0 {name=M21 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1570 0 1 {name=l113 lab=DC}
C {lab_pin.sym} 400 1600 0 0 {name=l114 lab=FS}
C {lab_pin.sym} 440 1630 0 1 {name=l115 lab=NBS}
C {lab_pin.sym} 440 1600 0 1 {name=l116 lab=VSS}
T {matches M20, so the servo nulls the current in M25} 360 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1600 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1570 0 1 {name=l117 lab=FB}
C {lab_pin.sym} 820 1600 0 0 {name=l118 lab=TMB}
C {lab_pin.sym} 860 1630 0 1 {name=l119 lab=FS}
C {lab_pin.sym} 860 1600 0 1 {name=l120 lab=VSS}
T {servo input on FB after the preset pulse} 780 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1600 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 1 {name=l121 lab=FS}
C {lab_pin.sym} 1240 1600 0 0 {name=l122 lab=TMP}
C {lab_pin.sym} 1280 1630 0 1 {name=l123 lab=FB}
C {lab_pin.sym} 1280 1600 0 1 {name=l124 lab=VDD}
T {completes the FB switch} 1200 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1600 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 1 {name=l125 lab=VREF}
C {lab_pin.sym} 1660 1600 0 0 {name=l126 lab=TMP}
C {lab_pin.sym} 1700 1630 0 1 {name=l127 lab=FS}
C {lab_pin.sym} 1700 1600 0 1 {name=l128 lab=VSS}
T {servo input on VREF during the preset pulse: no windup while the CSA comes up at ss_cold} 1620 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1600 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 1 {name=l129 lab=FS}
C {lab_pin.sym} 2080 1600 0 0 {name=l130 lab=TMB}
C {lab_pin.sym} 2120 1630 0 1 {name=l131 lab=VREF}
C {lab_pin.sym} 2120 1600 0 1 {name=l132 lab=VDD}
T {completes the VREF switch} 2040 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=M22 L=2 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} -20 1920 0 0 {name=l134 lab=DB}
C {lab_pin.sym} 20 1950 0 1 {name=l135 lab=DB}
C {lab_pin.sym} 20 1920 0 1 {name=l136 lab=VDD}
T {mirror load, W/L 48/2 keeps DB high enough at ss_cold for the pair and cascodes} -60 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1920 0 0 {name=M23 L=2 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1890 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 400 1920 0 0 {name=l138 lab=DB}
C {lab_pin.sym} 440 1950 0 1 {name=l139 lab=OT}
C {lab_pin.sym} 440 1920 0 1 {name=l140 lab=VDD}
T {matches M22} 360 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1920 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1890 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 820 1920 0 0 {name=l142 lab=RST}
C {lab_pin.sym} 860 1950 0 1 {name=l143 lab=DB}
C {lab_pin.sym} 860 1920 0 1 {name=l144 lab=VDD}
T {pulls DB up at release, so M23 stops within ns and H holds} 780 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1920 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1890 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 1240 1920 0 0 {name=l146 lab=TMP}
C {lab_pin.sym} 1280 1950 0 1 {name=l147 lab=OD}
C {lab_pin.sym} 1280 1920 0 1 {name=l148 lab=VDD}
T {pulls OD up after the preset pulse, so M13 leaks nothing onto H} 1200 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1920 0 0 {name=M29 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1890 0 1 {name=l149 lab=DB}
C {lab_pin.sym} 1660 1920 0 0 {name=l150 lab=DB}
C {lab_pin.sym} 1700 1950 0 1 {name=l151 lab=DA}
C {lab_pin.sym} 1700 1920 0 1 {name=l152 lab=VSS}
T {cascode, gate on DB so the pair drains sit a Vgs below DB and match, W 32 for a low Vgs at ss_cold} 1620 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1920 0 0 {name=M30 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1890 0 1 {name=l153 lab=OT}
C {lab_pin.sym} 2080 1920 0 0 {name=l154 lab=DB}
C {lab_pin.sym} 2120 1950 0 1 {name=l155 lab=DC}
C {lab_pin.sym} 2120 1920 0 1 {name=l156 lab=VSS}
T {matches M29: the null no longer moves with H} 2040 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2240 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2210 0 1 {name=l157 lab=OT}
C {lab_pin.sym} -20 2240 0 0 {name=l158 lab=RST}
C {lab_pin.sym} 20 2270 0 1 {name=l159 lab=H}
C {lab_pin.sym} 20 2240 0 1 {name=l160 lab=VSS}
T {disconnects the boosted servo from H at release, before its tail node can discharge into H} -60 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2240 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2210 0 1 {name=l161 lab=FB}
C {lab_pin.sym} 400 2240 0 0 {name=l162 lab=RST}
C {lab_pin.sym} 440 2270 0 1 {name=l163 lab=RM}
C {lab_pin.sym} 440 2240 0 1 {name=l164 lab=VSS}
T {minimum switch, opens the reset path at release} 360 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2240 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2210 0 1 {name=l165 lab=RM}
C {lab_pin.sym} 820 2240 0 0 {name=l166 lab=RSTB}
C {lab_pin.sym} 860 2270 0 1 {name=l167 lab=FB}
C {lab_pin.sym} 860 2240 0 1 {name=l168 lab=VDD}
T {completes the transmission gate, so the reset path passes any CSA output level} 780 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2240 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2210 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 1240 2240 0 0 {name=l170 lab=RST}
C {lab_pin.sym} 1280 2270 0 1 {name=l171 lab=RSTB}
C {lab_pin.sym} 1280 2240 0 1 {name=l172 lab=VDD}
T {RST inverter, no static current} 1200 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2240 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2210 0 1 {name=l173 lab=RSTB}
C {lab_pin.sym} 1660 2240 0 0 {name=l174 lab=RST}
C {lab_pin.sym} 1700 2270 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 1700 2240 0 1 {name=l176 lab=VSS}
T {RST inverter} 1620 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2240 0 0 {name=M25 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2210 0 1 {name=l177 lab=RM}
C {lab_pin.sym} 2080 2240 0 0 {name=l178 lab=VRR}
C {lab_pin.sym} 2120 2270 0 1 {name=l179 lab=IN}
C {lab_pin.sym} 2120 2240 0 1 {name=l180 lab=VSS}
T {reset element, 2 x the replica M28: 1/g near 14 Mohm at zero leakage and 0.9 Mohm at 10 nA} 2040 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2560 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2530 0 1 {name=l181 lab=RM}
C {lab_pin.sym} -20 2560 0 0 {name=l182 lab=TMP}
C {lab_pin.sym} 20 2590 0 1 {name=l183 lab=IN}
C {lab_pin.sym} 20 2560 0 1 {name=l184 lab=VSS}
T {hard reset across Cf during the preset pulse: the CSA output charges IN at power-up} -60 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2560 0 0 {name=M26 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2530 0 1 {name=l185 lab=RM}
C {lab_pin.sym} 400 2560 0 0 {name=l186 lab=RM}
C {lab_pin.sym} 440 2590 0 1 {name=l187 lab=IN}
C {lab_pin.sym} 440 2560 0 1 {name=l188 lab=VSS}
T {clamp: keeps the CSA output within a diode drop of IN while the servo acquires} 360 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2560 0 0 {name=M27 L=20 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2530 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 820 2560 0 0 {name=l190 lab=H}
C {lab_pin.sym} 860 2590 0 1 {name=l191 lab=VRR}
C {lab_pin.sym} 860 2560 0 1 {name=l192 lab=VDD}
T {2 units of M9: M25 conducts 4 x the M9 current, so the loop gain holds from 0 to 10 nA. Always on: a source switch coupled -1.4 mV onto H at release} 780 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2560 0 0 {name=M28 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2530 0 1 {name=l193 lab=VRR}
C {lab_pin.sym} 1240 2560 0 0 {name=l194 lab=VRR}
C {lab_pin.sym} 1280 2590 0 1 {name=l195 lab=VREF}
C {lab_pin.sym} 1280 2560 0 1 {name=l196 lab=VSS}
T {replica of M25, source on VREF like IN} 1200 2610 0 0 0.2 0.2 {}
T {Krummenacher leakage compensator} -400 -520 0 0 0.25 0.25 {}
T {M1 M2 M3: fast feedback pair, g_f sets tau_f = Cf/g_f} -400 -480 0 0 0.25 0.25 {}
T {M7 C1-C4: hold node H integrates the M2 share against a fixed load} -400 -440 0 0 0.25 0.25 {}
T {M9: compensating source into IN, driven from H} -400 -400 0 0 0.25 0.25 {}
T {M4 M5 M6 M15 C5 M45 M46: zero-leakage replica of the hold voltage} -400 -360 0 0 0.25 0.25 {}
T {M10-M14 M16 M42: follower that presets H to VH0 during the preset pulse} -400 -320 0 0 0.25 0.25 {}
T {C6 M17 M36 M37 M39 M40: preset pulse TMP, started by RST rising} -400 -280 0 0 0.25 0.25 {}
T {M18-M23 M29 M30 M41 M43: boosted servo, integrates the current of M25 onto H while RST is high} -400 -240 0 0 0.25 0.25 {}
T {M47-M50: servo input, held on VREF during the preset pulse} -400 -200 0 0 0.25 0.25 {}
T {M24-M28 M32-M34 M38: reset path across Cf, hard during the preset pulse, then the replica-biased element} -400 -160 0 0 0.25 0.25 {}
