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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=4.0 W=8.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=NT}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {equal to M2, so that the pair splits the tail evenly at rest} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M2 L=4.0 W=8.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=H}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=FB}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=NT}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
T {32 um2 for a null within about 1 mV} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M3A L=15.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=NT}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=IBK}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=NT1}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {tail, 0.42/15 in two: 0.90 nA from the IBK diode at tt. A longer stack charges its inner nodes at sub-nA and reaches its current only about 100 us after power-up} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M3B L=15.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=NT1}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=IBK}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {tail stack} 1200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M9A L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=N91}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=H}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=IN}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=VDD}
T {compensating source, 0.42/40 in two. At L 80 its current followed a step of H only after tens of us at sub-nA, which held up the acquisition} 1620 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M9B L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=H}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=N91}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=VDD}
T {compensating source stack} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M91 L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=TMB}
C {lab_pin.sym} 20 350 0 1 {name=l27 lab=N91}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=VDD}
T {holds the inner node of M9 at VDD in the preset, because the fall of H would pull it down and sub-nA would take tens of us to recharge it} -60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 320 0 0 {name=M7 L=2.0 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 400 320 0 0 {name=l30 lab=VH7}
C {lab_pin.sym} 440 350 0 1 {name=l31 lab=H}
C {lab_pin.sym} 440 320 0 1 {name=l32 lab=VDD}
T {hold load, half the tail: the pair balances with FB at VREF, where the servo leaves it} 360 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 320 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 290 0 0 {name=l33 lab=HC}
C {lab_pin.sym} 840 350 0 0 {name=l34 lab=VDD}
T {hold, 8 x 1 pF to VDD} 780 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 320 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 290 0 0 {name=l35 lab=HC}
C {lab_pin.sym} 1260 350 0 0 {name=l36 lab=VDD}
T {hold unit} 1200 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 320 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 290 0 0 {name=l37 lab=HC}
C {lab_pin.sym} 1680 350 0 0 {name=l38 lab=VDD}
T {hold unit} 1620 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 320 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 290 0 0 {name=l39 lab=HC}
C {lab_pin.sym} 2100 350 0 0 {name=l40 lab=VDD}
T {hold unit} 2040 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 640 0 0 {name=C5 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l41 lab=HC}
C {lab_pin.sym} 0 670 0 0 {name=l42 lab=VDD}
T {hold unit} -60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 640 0 0 {name=C6 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 610 0 0 {name=l43 lab=HC}
C {lab_pin.sym} 420 670 0 0 {name=l44 lab=VDD}
T {hold unit} 360 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 640 0 0 {name=C7 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 610 0 0 {name=l45 lab=HC}
C {lab_pin.sym} 840 670 0 0 {name=l46 lab=VDD}
T {hold unit} 780 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 640 0 0 {name=C8 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 610 0 0 {name=l47 lab=HC}
C {lab_pin.sym} 1260 670 0 0 {name=l48 lab=VDD}
T {hold unit} 1200 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 640 0 0 {name=R1 W=0.35 L=400.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 610 0 0 {name=l49 lab=H}
C {lab_pin.sym} 1680 670 0 0 {name=l50 lab=HC}
C {lab_pin.sym} 1660 640 0 0 {name=l51 lab=VSS}
T {0.37 Mohm in series with the hold capacitor: the zero that damps the acquisition and the slow loop. At 0.45 Mohm the hold capacitor still trailed H at the release at ss_cold with 10 nA, and H stepped to it} 1620 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 640 0 0 {name=M76 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 610 0 1 {name=l52 lab=H}
C {lab_pin.sym} 2080 640 0 0 {name=l53 lab=TMP}
C {lab_pin.sym} 2120 670 0 1 {name=l54 lab=HC}
C {lab_pin.sym} 2120 640 0 1 {name=l55 lab=VSS}
T {shorts R1 in the preset, so that the follower presets the hold capacitor and not only H} 2040 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M77 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l56 lab=HC}
C {lab_pin.sym} -20 960 0 0 {name=l57 lab=TMB}
C {lab_pin.sym} 20 990 0 1 {name=l58 lab=H}
C {lab_pin.sym} 20 960 0 1 {name=l59 lab=VDD}
T {completes the R1 short} -60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 960 0 0 {name=M4 L=5 W=15 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 930 0 1 {name=l60 lab=IBK}
C {lab_pin.sym} 400 960 0 0 {name=l61 lab=IBK}
C {lab_pin.sym} 440 990 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 440 960 0 1 {name=l63 lab=VSS}
T {diode for the 100 nA IBK} 360 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 960 0 0 {name=M8A L=15.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 930 0 1 {name=l64 lab=VH7}
C {lab_pin.sym} 820 960 0 0 {name=l65 lab=IBK}
C {lab_pin.sym} 860 990 0 1 {name=l66 lab=N8S1}
C {lab_pin.sym} 860 960 0 1 {name=l67 lab=VSS}
T {tail copy into M10, a short stack like M3 so that VH7 is up before the acquisition} 780 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 960 0 0 {name=M8B L=15.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 930 0 1 {name=l68 lab=N8S1}
C {lab_pin.sym} 1240 960 0 0 {name=l69 lab=IBK}
C {lab_pin.sym} 1280 990 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1280 960 0 1 {name=l71 lab=VSS}
T {tail copy stack} 1200 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 960 0 0 {name=M10 L=2.0 W=1.68 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 930 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 1660 960 0 0 {name=l73 lab=VH7}
C {lab_pin.sym} 1700 990 0 1 {name=l74 lab=VH7}
C {lab_pin.sym} 1700 960 0 1 {name=l75 lab=VDD}
T {diode, two units of M7: M7 carries half of the tail copy} 1620 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 960 0 0 {name=M11 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 930 0 1 {name=l76 lab=VH7}
C {lab_pin.sym} 2080 960 0 0 {name=l77 lab=TMP}
C {lab_pin.sym} 2120 990 0 1 {name=l78 lab=N11}
C {lab_pin.sym} 2120 960 0 1 {name=l79 lab=VSS}
T {pulls VH7 down in the preset, because the tail copy alone would take tens of us from VDD} 2040 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=M11B L=2.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l80 lab=N11}
C {lab_pin.sym} -20 1280 0 0 {name=l81 lab=IBK}
C {lab_pin.sym} 20 1310 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 20 1280 0 1 {name=l83 lab=VSS}
T {limits that pull-down to a few nA, so M7 stays below the follower current} -60 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1280 0 0 {name=M5A L=15.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1250 0 1 {name=l84 lab=N5}
C {lab_pin.sym} 400 1280 0 0 {name=l85 lab=IBK}
C {lab_pin.sym} 440 1310 0 1 {name=l86 lab=N5S1}
C {lab_pin.sym} 440 1280 0 1 {name=l87 lab=VSS}
T {tail copy: 0.90 nA into M16} 360 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1280 0 0 {name=M5B L=15.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1250 0 1 {name=l88 lab=N5S1}
C {lab_pin.sym} 820 1280 0 0 {name=l89 lab=IBK}
C {lab_pin.sym} 860 1310 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 860 1280 0 1 {name=l91 lab=VSS}
T {tail copy stack} 780 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1280 0 0 {name=M15 L=4.0 W=16.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1250 0 1 {name=l92 lab=VH0}
C {lab_pin.sym} 1240 1280 0 0 {name=l93 lab=VREF}
C {lab_pin.sym} 1280 1310 0 1 {name=l94 lab=N5}
C {lab_pin.sym} 1280 1280 0 1 {name=l95 lab=VSS}
T {as M1 and M2 together: holds the tail copy at the tail voltage} 1200 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1280 0 0 {name=M16 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 1660 1280 0 0 {name=l97 lab=VH0}
C {lab_pin.sym} 1700 1310 0 1 {name=l98 lab=VH0}
C {lab_pin.sym} 1700 1280 0 1 {name=l99 lab=VDD}
T {0.42/20 at 0.90 nA has the VSG of M9 at 0.45 nA, the zero-leakage level of H} 1620 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1280 0 0 {name=M12 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1250 0 1 {name=l100 lab=OD}
C {lab_pin.sym} 2080 1280 0 0 {name=l101 lab=VH0}
C {lab_pin.sym} 2120 1310 0 1 {name=l102 lab=NO}
C {lab_pin.sym} 2120 1280 0 1 {name=l103 lab=VSS}
T {follower pair, about 1.5 uA a side, small so that VH0 carries little gate} 2040 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M13 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l104 lab=H}
C {lab_pin.sym} -20 1600 0 0 {name=l105 lab=H}
C {lab_pin.sym} 20 1630 0 1 {name=l106 lab=NO}
C {lab_pin.sym} 20 1600 0 1 {name=l107 lab=VSS}
T {matches M12, output on H} -60 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1600 0 0 {name=M14 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1570 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 400 1600 0 0 {name=l109 lab=OD}
C {lab_pin.sym} 440 1630 0 1 {name=l110 lab=OD}
C {lab_pin.sym} 440 1600 0 1 {name=l111 lab=VDD}
T {follower mirror} 360 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1600 0 0 {name=M17 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1570 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 820 1600 0 0 {name=l113 lab=OD}
C {lab_pin.sym} 860 1630 0 1 {name=l114 lab=H}
C {lab_pin.sym} 860 1600 0 1 {name=l115 lab=VDD}
T {matches M14} 780 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1600 0 0 {name=M18 L=1 W=90 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 1 {name=l116 lab=NS}
C {lab_pin.sym} 1240 1600 0 0 {name=l117 lab=IBK}
C {lab_pin.sym} 1280 1630 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1280 1600 0 1 {name=l119 lab=VSS}
T {about 3 uA: H starts near VDD and slews down in the preset} 1200 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1600 0 0 {name=M19 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 1 {name=l120 lab=NO}
C {lab_pin.sym} 1660 1600 0 0 {name=l121 lab=TMP}
C {lab_pin.sym} 1700 1630 0 1 {name=l122 lab=NS}
C {lab_pin.sym} 1700 1600 0 1 {name=l123 lab=VSS}
T {follower on only during the preset} 1620 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1600 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 2080 1600 0 0 {name=l125 lab=TMP}
C {lab_pin.sym} 2120 1630 0 1 {name=l126 lab=OD}
C {lab_pin.sym} 2120 1600 0 1 {name=l127 lab=VDD}
T {pulls OD up after the preset, so M17 leaks nothing onto H} 2040 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1920 0 0 {name=C9 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1890 0 0 {name=l128 lab=TM}
C {lab_pin.sym} 0 1950 0 0 {name=l129 lab=VDD}
T {0.4 pF to VDD: TM follows the supply ramp, so only power-up presets H} -60 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1920 0 0 {name=M21 L=1 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1890 0 1 {name=l130 lab=TM}
C {lab_pin.sym} 400 1920 0 0 {name=l131 lab=IBK}
C {lab_pin.sym} 440 1950 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 440 1920 0 1 {name=l133 lab=VSS}
T {discharges TM once IBK is up: the preset ends near 16 us at tt, after the CSA and the tail stacks have settled} 360 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1920 0 0 {name=M22 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1890 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 820 1920 0 0 {name=l135 lab=TM}
C {lab_pin.sym} 860 1950 0 1 {name=l136 lab=TMB}
C {lab_pin.sym} 860 1920 0 1 {name=l137 lab=VDD}
T {TM inverter, L 4 limits the crossover current while TM falls} 780 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1920 0 0 {name=M23 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1890 0 1 {name=l138 lab=TMB}
C {lab_pin.sym} 1240 1920 0 0 {name=l139 lab=TM}
C {lab_pin.sym} 1280 1950 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 1280 1920 0 1 {name=l141 lab=VSS}
T {TM inverter} 1200 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1920 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1890 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 1660 1920 0 0 {name=l143 lab=TMB}
C {lab_pin.sym} 1700 1950 0 1 {name=l144 lab=TMP}
C {lab_pin.sym} 1700 1920 0 1 {name=l145 lab=VDD}
T {second inverter: TMP is the preset pulse with a sharp end} 1620 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1920 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1890 0 1 {name=l146 lab=TMP}
C {lab_pin.sym} 2080 1920 0 0 {name=l147 lab=TMB}
C {lab_pin.sym} 2120 1950 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 2120 1920 0 1 {name=l149 lab=VSS}
T {second inverter} 2040 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2240 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2210 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} -20 2240 0 0 {name=l151 lab=RST}
C {lab_pin.sym} 20 2270 0 1 {name=l152 lab=RSTB}
C {lab_pin.sym} 20 2240 0 1 {name=l153 lab=VDD}
T {RST inverter, no static current} -60 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2240 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2210 0 1 {name=l154 lab=RSTB}
C {lab_pin.sym} 400 2240 0 0 {name=l155 lab=RST}
C {lab_pin.sym} 440 2270 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 440 2240 0 1 {name=l157 lab=VSS}
T {RST inverter} 360 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2240 0 0 {name=M80 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2210 0 1 {name=l158 lab=VDD}
C {lab_pin.sym} 820 2240 0 0 {name=l159 lab=Q}
C {lab_pin.sym} 860 2270 0 1 {name=l160 lab=QB}
C {lab_pin.sym} 860 2240 0 1 {name=l161 lab=VDD}
T {latch keeper, weak so that M84 and M85 overturn it} 780 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2240 0 0 {name=M81 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2210 0 1 {name=l162 lab=QB}
C {lab_pin.sym} 1240 2240 0 0 {name=l163 lab=Q}
C {lab_pin.sym} 1280 2270 0 1 {name=l164 lab=VSS}
C {lab_pin.sym} 1280 2240 0 1 {name=l165 lab=VSS}
T {latch keeper} 1200 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2240 0 0 {name=M82 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2210 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} 1660 2240 0 0 {name=l167 lab=QB}
C {lab_pin.sym} 1700 2270 0 1 {name=l168 lab=Q}
C {lab_pin.sym} 1700 2240 0 1 {name=l169 lab=VDD}
T {latch keeper} 1620 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2240 0 0 {name=M83 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2210 0 1 {name=l170 lab=Q}
C {lab_pin.sym} 2080 2240 0 0 {name=l171 lab=QB}
C {lab_pin.sym} 2120 2270 0 1 {name=l172 lab=VSS}
C {lab_pin.sym} 2120 2240 0 1 {name=l173 lab=VSS}
T {latch keeper} 2040 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2560 0 0 {name=M84 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2530 0 1 {name=l174 lab=Q}
C {lab_pin.sym} -20 2560 0 0 {name=l175 lab=TMP}
C {lab_pin.sym} 20 2590 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 20 2560 0 1 {name=l177 lab=VSS}
T {clears Q in the preset} -60 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2560 0 0 {name=M85 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2530 0 1 {name=l178 lab=QB}
C {lab_pin.sym} 400 2560 0 0 {name=l179 lab=RSTB}
C {lab_pin.sym} 440 2590 0 1 {name=l180 lab=VSS}
C {lab_pin.sym} 440 2560 0 1 {name=l181 lab=VSS}
T {sets Q at the first release: the acquisition ends there and later resets hold H} 360 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2560 0 0 {name=M86 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2530 0 1 {name=l182 lab=VDD}
C {lab_pin.sym} 820 2560 0 0 {name=l183 lab=Q}
C {lab_pin.sym} 860 2590 0 1 {name=l184 lab=QD}
C {lab_pin.sym} 860 2560 0 1 {name=l185 lab=VDD}
T {QD, the latch output delayed, turns the servo off} 780 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2560 0 0 {name=M87 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2530 0 1 {name=l186 lab=QD}
C {lab_pin.sym} 1240 2560 0 0 {name=l187 lab=Q}
C {lab_pin.sym} 1280 2590 0 1 {name=l188 lab=N87}
C {lab_pin.sym} 1280 2560 0 1 {name=l189 lab=VSS}
T {QD inverter} 1200 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2560 0 0 {name=M88 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2530 0 1 {name=l190 lab=N87}
C {lab_pin.sym} 1660 2560 0 0 {name=l191 lab=IBK}
C {lab_pin.sym} 1700 2590 0 1 {name=l192 lab=VSS}
C {lab_pin.sym} 1700 2560 0 1 {name=l193 lab=VSS}
T {limits the fall of QD to about 100 nA, so the servo stays on for about 1 us after M48 and M58 open. Turning it off first dumped 12 fC from the M43 mirror into H} 1620 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2560 0 0 {name=C10 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 2530 0 0 {name=l194 lab=QD}
C {lab_pin.sym} 2100 2590 0 0 {name=l195 lab=VSS}
T {0.1 pF on QD for the delay} 2040 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=M30 L=1 W=48.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l196 lab=N31}
C {lab_pin.sym} -20 2880 0 0 {name=l197 lab=IBK}
C {lab_pin.sym} 20 2910 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 20 2880 0 1 {name=l199 lab=VSS}
T {servo tail near 1 uA, on through the preset so that its mirror is up when the follower lets go of H} -60 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2880 0 0 {name=M31 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2850 0 1 {name=l200 lab=NBS}
C {lab_pin.sym} 400 2880 0 0 {name=l201 lab=QD}
C {lab_pin.sym} 440 2910 0 1 {name=l202 lab=N31}
C {lab_pin.sym} 440 2880 0 1 {name=l203 lab=VSS}
T {servo off from the first release on} 360 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 2880 0 0 {name=R2 W=0.35 L=180.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 2850 0 0 {name=l204 lab=SA}
C {lab_pin.sym} 840 2910 0 0 {name=l205 lab=NBS}
C {lab_pin.sym} 820 2880 0 0 {name=l206 lab=VSS}
T {0.17 Mohm degeneration a side, so that the servo stays linear over more of the FB swing while it acquires} 780 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 2880 0 0 {name=R3 W=0.35 L=180.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 2850 0 0 {name=l207 lab=SC}
C {lab_pin.sym} 1260 2910 0 0 {name=l208 lab=NBS}
C {lab_pin.sym} 1240 2880 0 0 {name=l209 lab=VSS}
T {matches R2} 1200 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2880 0 0 {name=M32 L=2.0 W=32.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2850 0 1 {name=l210 lab=DB}
C {lab_pin.sym} 1660 2880 0 0 {name=l211 lab=VREF}
C {lab_pin.sym} 1700 2910 0 1 {name=l212 lab=SA}
C {lab_pin.sym} 1700 2880 0 1 {name=l213 lab=VSS}
T {servo input on VREF, 64 um2 for an offset near 1 mV} 1620 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2880 0 0 {name=M33 L=2.0 W=32.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2850 0 1 {name=l214 lab=OT}
C {lab_pin.sym} 2080 2880 0 0 {name=l215 lab=FS}
C {lab_pin.sym} 2120 2910 0 1 {name=l216 lab=SC}
C {lab_pin.sym} 2120 2880 0 1 {name=l217 lab=VSS}
T {servo input on FB, matches M32} 2040 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3200 0 0 {name=M42 L=8.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l218 lab=VDD}
C {lab_pin.sym} -20 3200 0 0 {name=l219 lab=DB}
C {lab_pin.sym} 20 3230 0 1 {name=l220 lab=DB}
C {lab_pin.sym} 20 3200 0 1 {name=l221 lab=VDD}
T {mirror load in moderate inversion: small gate, so its pole stays well above the loop} -60 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3200 0 0 {name=M43 L=8.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3170 0 1 {name=l222 lab=VDD}
C {lab_pin.sym} 400 3200 0 0 {name=l223 lab=DB}
C {lab_pin.sym} 440 3230 0 1 {name=l224 lab=OT}
C {lab_pin.sym} 440 3200 0 1 {name=l225 lab=VDD}
T {matches M42, no cascode so that OT reaches the 0.5 V of H at 10 nA} 360 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3200 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3170 0 1 {name=l226 lab=VDD}
C {lab_pin.sym} 820 3200 0 0 {name=l227 lab=QD}
C {lab_pin.sym} 860 3230 0 1 {name=l228 lab=DB}
C {lab_pin.sym} 860 3200 0 1 {name=l229 lab=VDD}
T {pulls DB up after the release, so M43 is off} 780 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3200 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3170 0 1 {name=l230 lab=FB}
C {lab_pin.sym} 1240 3200 0 0 {name=l231 lab=QB}
C {lab_pin.sym} 1280 3230 0 1 {name=l232 lab=FS}
C {lab_pin.sym} 1280 3200 0 1 {name=l233 lab=VSS}
T {servo input on FB until the release, then the CSA output sees only this switch} 1200 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 3200 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3170 0 1 {name=l234 lab=FS}
C {lab_pin.sym} 1660 3200 0 0 {name=l235 lab=Q}
C {lab_pin.sym} 1700 3230 0 1 {name=l236 lab=FB}
C {lab_pin.sym} 1700 3200 0 1 {name=l237 lab=VDD}
T {completes the FB switch} 1620 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3200 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3170 0 1 {name=l238 lab=OT}
C {lab_pin.sym} 2080 3200 0 0 {name=l239 lab=QB}
C {lab_pin.sym} 2120 3230 0 1 {name=l240 lab=H}
C {lab_pin.sym} 2120 3200 0 1 {name=l241 lab=VSS}
T {servo onto H until the release: the loop is at rest there, so the servo carries no current and opening leaves no step} 2040 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3520 0 0 {name=M58 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3490 0 1 {name=l242 lab=H}
C {lab_pin.sym} -20 3520 0 0 {name=l243 lab=Q}
C {lab_pin.sym} 20 3550 0 1 {name=l244 lab=OT}
C {lab_pin.sym} 20 3520 0 1 {name=l245 lab=VDD}
T {completes the output switch, for H near VDD at zero leakage} -60 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3520 0 0 {name=M53 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3490 0 1 {name=l246 lab=FB}
C {lab_pin.sym} 400 3520 0 0 {name=l247 lab=RST}
C {lab_pin.sym} 440 3550 0 1 {name=l248 lab=RM}
C {lab_pin.sym} 440 3520 0 1 {name=l249 lab=VSS}
T {reset switch, 2 um wide: at the minimum width the CSA rang in the preset reset} 360 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3520 0 0 {name=M54 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3490 0 1 {name=l250 lab=RM}
C {lab_pin.sym} 820 3520 0 0 {name=l251 lab=RSTB}
C {lab_pin.sym} 860 3550 0 1 {name=l252 lab=FB}
C {lab_pin.sym} 860 3520 0 1 {name=l253 lab=VDD}
T {completes the transmission gate, so the reset path passes any CSA output level} 780 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3520 0 0 {name=M55 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3490 0 1 {name=l254 lab=RM}
C {lab_pin.sym} 1240 3520 0 0 {name=l255 lab=TMP}
C {lab_pin.sym} 1280 3550 0 1 {name=l256 lab=IN}
C {lab_pin.sym} 1280 3520 0 1 {name=l257 lab=VSS}
T {hard reset across Cf in the preset, 2 um wide as M53} 1200 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3520 0 0 {name=M75 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3490 0 1 {name=l258 lab=RM}
C {lab_pin.sym} 1660 3520 0 0 {name=l259 lab=Q}
C {lab_pin.sym} 1700 3550 0 1 {name=l260 lab=RX}
C {lab_pin.sym} 1700 3520 0 1 {name=l261 lab=VSS}
T {open until the first release, so the acquisition runs with Cf open. Placed away from IN, because closing it next to IN drew its channel charge from IN and stepped the CSA output by -5 mV at the release} 1620 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3520 0 0 {name=M74 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3490 0 1 {name=l262 lab=RX}
C {lab_pin.sym} 2080 3520 0 0 {name=l263 lab=RST}
C {lab_pin.sym} 2120 3550 0 1 {name=l264 lab=IN}
C {lab_pin.sym} 2120 3520 0 1 {name=l265 lab=VSS}
T {hard reset in a later reset, while H holds the leakage. Minimum size, because it switches next to IN} 2040 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3840 0 0 {name=M60 L=4.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3810 0 1 {name=l266 lab=KD}
C {lab_pin.sym} -20 3840 0 0 {name=l267 lab=FB}
C {lab_pin.sym} 20 3870 0 1 {name=l268 lab=IN}
C {lab_pin.sym} 20 3840 0 1 {name=l269 lab=VSS}
T {clamp onto IN from the CSA output, which it holds 0.55 to 0.70 V above IN through a leakage step, so the CSA never rails and IN stays at virtual ground. L 4 keeps it near 50 pA at ff_hot at the 0.35 V of a 30 fC pulse} -60 3890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3840 0 0 {name=M61 L=1.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3810 0 1 {name=l270 lab=VDD}
C {lab_pin.sym} 400 3840 0 0 {name=l271 lab=KD}
C {lab_pin.sym} 440 3870 0 1 {name=l272 lab=KD}
C {lab_pin.sym} 440 3840 0 1 {name=l273 lab=VDD}
T {wide diode, so M60 keeps its drain headroom at 1.7 V} 360 3890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3840 0 0 {name=M62 L=1.0 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3810 0 1 {name=l274 lab=VDD}
C {lab_pin.sym} 820 3840 0 0 {name=l275 lab=KD}
C {lab_pin.sym} 860 3870 0 1 {name=l276 lab=KN}
C {lab_pin.sym} 860 3840 0 1 {name=l277 lab=VDD}
T {twice the clamp current} 780 3890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3840 0 0 {name=M63 L=2.0 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3810 0 1 {name=l278 lab=KN}
C {lab_pin.sym} 1240 3840 0 0 {name=l279 lab=KN}
C {lab_pin.sym} 1280 3870 0 1 {name=l280 lab=VSS}
C {lab_pin.sym} 1280 3840 0 1 {name=l281 lab=VSS}
T {diode, equal to M64 so that the hold is pulled with exactly twice the clamp current} 1200 3890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3840 0 0 {name=M64 L=2.0 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3810 0 1 {name=l282 lab=H}
C {lab_pin.sym} 1660 3840 0 0 {name=l283 lab=KN}
C {lab_pin.sym} 1700 3870 0 1 {name=l284 lab=VSS}
C {lab_pin.sym} 1700 3840 0 1 {name=l285 lab=VSS}
T {pulls H down with twice the clamp current: the hold follows a step within a few hundred us instead of slewing on the tail's 0.4 nA} 1620 3890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3840 0 0 {name=M65 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3810 0 1 {name=l286 lab=IN}
C {lab_pin.sym} 2080 3840 0 0 {name=l287 lab=IN}
C {lab_pin.sym} 2120 3870 0 1 {name=l288 lab=FB}
C {lab_pin.sym} 2120 3840 0 1 {name=l289 lab=VSS}
T {diode from IN to the CSA output for a fall of the leakage. Gate on IN, not VREF: with its gate on VREF it also conducted from the output into IN, and held IN below ground at ss_cold. Minimum width, because its capacitance lies across Cf and slowed the acquisition with Cf open} 2040 3890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4160 0 0 {name=M66 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4130 0 1 {name=l290 lab=KP}
C {lab_pin.sym} -20 4160 0 0 {name=l291 lab=IN}
C {lab_pin.sym} 20 4190 0 1 {name=l292 lab=FB}
C {lab_pin.sym} 20 4160 0 1 {name=l293 lab=VSS}
T {replica of M65, equal size so that it carries the clamp current} -60 4210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 4160 0 0 {name=M67 L=1.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 4130 0 1 {name=l294 lab=VDD}
C {lab_pin.sym} 400 4160 0 0 {name=l295 lab=KP}
C {lab_pin.sym} 440 4190 0 1 {name=l296 lab=KP}
C {lab_pin.sym} 440 4160 0 1 {name=l297 lab=VDD}
T {diode, as M61} 360 4210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 4160 0 0 {name=M68 L=1.0 W=16.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 4130 0 1 {name=l298 lab=VDD}
C {lab_pin.sym} 820 4160 0 0 {name=l299 lab=KP}
C {lab_pin.sym} 860 4190 0 1 {name=l300 lab=H}
C {lab_pin.sym} 860 4160 0 1 {name=l301 lab=VDD}
T {pulls H up with four times the replica current} 780 4210 0 0 0.2 0.2 {}
T {Krummenacher leakage compensator} -400 -560 0 0 0.25 0.25 {}
T {M1 M2 M3: feedback pair} -400 -520 0 0 0.25 0.25 {}
T {M9 M91 M7 C1-C8 R1 M76 M77: compensating source and hold} -400 -480 0 0 0.25 0.25 {}
T {M4 M8 M10 M11: hold load bias} -400 -440 0 0 0.25 0.25 {}
T {M5 M15 M16: zero-leakage level of H} -400 -400 0 0 0.25 0.25 {}
T {M12-M14 M17-M20: preset follower} -400 -360 0 0 0.25 0.25 {}
T {C9 M21-M25: preset timer} -400 -320 0 0 0.25 0.25 {}
T {M26 M27 M80-M88 C10: first release latch and servo-off delay} -400 -280 0 0 0.25 0.25 {}
T {M30-M33 M38 M39 M42-M44 M48 M58 R2 R3: acquisition servo} -400 -240 0 0 0.25 0.25 {}
T {M53-M55 M74 M75: reset across Cf} -400 -200 0 0 0.25 0.25 {}
T {M60-M68: clamps and hold drive for a leakage step} -400 -160 0 0 0.25 0.25 {}
