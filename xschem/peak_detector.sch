v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Peak detector} -200 -300 0 0 0.5 0.5 {}
T {W/L 4 x 1/4: IB diode, 250 nA a finger} 90 -20 0 0 0.25 0.25 {}
T {W/L 1/2: tracking pair, IN side, low gm for the loop margin and a narrow drain on G} 90 240 0 0 0.25 0.25 {}
T {W/L 1/2: tracking pair, FB side, equal to MT1} 490 240 0 0 0.25 0.25 {}
T {W/L 1/1: mirror diode} 890 240 0 0 0.25 0.25 {}
T {W/L 1/1: mirror output, the OTA sinks the difference from the diode} 1290 240 0 0 0.25 0.25 {}
T {W/L 4 x 1/4: tracking OTA tail, 1 uA, also the largest charging current} 1690 240 0 0 0.25 0.25 {}
T {W/L 0.42/0.5: diode on the OTA output, passes only the current that IN above FB asks for, short for a light G} 90 500 0 0 0.25 0.25 {}
T {W/L 0.42/0.5: charging device, mirrors the diode 1:1, at most the 1 uA OTA tail, reaches VDD - 0.2 V} 490 500 0 0 0.25 0.25 {}
T {W/L 13/13: hold cap, 0.34 pF, keeps the crossover below the G pole at 5 nA, 2.9 V/us with 1 uA} 860 500 0 0 0.25 0.25 {}
T {W/L 2.03/4 (2 fingers): copy of MS on G, 1.5% wider so the reset pair keeps the small imbalance that MT4 leaves in tracking} 1290 500 0 0 0.25 0.25 {}
T {W/L 2 x 1/4: reset sink on HOLD, 0.5 uA, charge goes to VSS and never to VBL} 1690 500 0 0 0.25 0.25 {}
T {W/L 2/2: buffer pair, moderate inversion so its source sits low and the diode side keeps 0.1 V at 1.27 V in} 90 760 0 0 0.25 0.25 {}
T {W/L 2/2: buffer pair, feedback side} 490 760 0 0 0.25 0.25 {}
T {W/L 16/2: buffer mirror diode, wide for a low Vsg at 1.7 V} 890 760 0 0 0.25 0.25 {}
T {W/L 16/2: buffer mirror output, sources the 2 pF column line} 1290 760 0 0 0.25 0.25 {}
T {W/L 12 x 1/4: buffer tail, 3 uA, slews 2 pF at 1.5 V/us} 1690 760 0 0 0.25 0.25 {}
T {W/L 2/0.5: tail switch of MT1, open during reset, 0.6 mV across it at 1 uA} 490 1020 0 0 0.25 0.25 {}
T {W/L 2/0.5: tail switch of MT1R, closed during reset} 890 1020 0 0 0.25 0.25 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} -600 0 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p3 lab=VSS}
C {lab_pin.sym} -600 40 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p5 lab=IN}
C {lab_pin.sym} -600 80 0 1 {name=l6 sig_type=std_logic lab=IN}
C {opin.sym} -600 120 0 0 {name=p7 lab=OUT}
C {lab_pin.sym} -600 120 0 1 {name=l8 sig_type=std_logic lab=OUT}
C {ipin.sym} -600 160 0 0 {name=p9 lab=RST}
C {lab_pin.sym} -600 160 0 1 {name=l10 sig_type=std_logic lab=RST}
C {ipin.sym} -600 200 0 0 {name=p11 lab=VBL}
C {lab_pin.sym} -600 200 0 1 {name=l12 sig_type=std_logic lab=VBL}
C {iopin.sym} -600 240 0 0 {name=p13 lab=IB}
C {lab_pin.sym} -600 240 0 1 {name=l14 sig_type=std_logic lab=IB}
C {iopin.sym} -600 280 0 0 {name=p15 lab=HOLD}
C {lab_pin.sym} -600 280 0 1 {name=l16 sig_type=std_logic lab=HOLD}
C {iopin.sym} -600 320 0 0 {name=p17 lab=FB}
C {lab_pin.sym} -600 320 0 1 {name=l18 sig_type=std_logic lab=FB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=4 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l19 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l21 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MT1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l23 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 290 0 1 {name=l24 sig_type=std_logic lab=ST}
C {lab_pin.sym} -20 260 0 0 {name=l25 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 260 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MT2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l27 sig_type=std_logic lab=D2}
C {lab_pin.sym} 420 290 0 1 {name=l28 sig_type=std_logic lab=ST}
C {lab_pin.sym} 380 260 0 0 {name=l29 sig_type=std_logic lab=FB}
C {lab_pin.sym} 420 260 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 260 0 0 {name=MT3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 290 0 1 {name=l32 sig_type=std_logic lab=DT}
C {lab_pin.sym} 780 260 0 0 {name=l33 sig_type=std_logic lab=DT}
C {lab_pin.sym} 820 260 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=MT4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 290 0 1 {name=l36 sig_type=std_logic lab=G}
C {lab_pin.sym} 1180 260 0 0 {name=l37 sig_type=std_logic lab=DT}
C {lab_pin.sym} 1220 260 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=MT5 L=4 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l39 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1620 290 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 260 0 0 {name=l41 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1620 260 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MD L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 550 0 1 {name=l44 sig_type=std_logic lab=G}
C {lab_pin.sym} -20 520 0 0 {name=l45 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 520 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 520 0 0 {name=MC L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 550 0 1 {name=l48 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 380 520 0 0 {name=l49 sig_type=std_logic lab=G}
C {lab_pin.sym} 420 520 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 520 0 0 {name=CH model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 490 0 1 {name=l51 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 800 550 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MSG L=4 W=2.03 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l53 sig_type=std_logic lab=G}
C {lab_pin.sym} 1220 550 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 520 0 0 {name=l55 sig_type=std_logic lab=NS}
C {lab_pin.sym} 1220 520 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=MS L=4 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l57 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1620 550 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 520 0 0 {name=l59 sig_type=std_logic lab=NS}
C {lab_pin.sym} 1620 520 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MO1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l61 sig_type=std_logic lab=DO}
C {lab_pin.sym} 20 810 0 1 {name=l62 sig_type=std_logic lab=SO}
C {lab_pin.sym} -20 780 0 0 {name=l63 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 20 780 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 780 0 0 {name=MO2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l65 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 420 810 0 1 {name=l66 sig_type=std_logic lab=SO}
C {lab_pin.sym} 380 780 0 0 {name=l67 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 420 780 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 780 0 0 {name=MO3 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 810 0 1 {name=l70 sig_type=std_logic lab=DO}
C {lab_pin.sym} 780 780 0 0 {name=l71 sig_type=std_logic lab=DO}
C {lab_pin.sym} 820 780 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 780 0 0 {name=MO4 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 810 0 1 {name=l74 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 780 0 0 {name=l75 sig_type=std_logic lab=DO}
C {lab_pin.sym} 1220 780 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 780 0 0 {name=MO5 L=4 W=12 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l77 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1620 810 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 780 0 0 {name=l79 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1620 780 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MT1R L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l301 sig_type=std_logic lab=D1R}
C {lab_pin.sym} 20 1070 0 1 {name=l302 sig_type=std_logic lab=SR}
C {lab_pin.sym} -20 1040 0 0 {name=l303 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 20 1040 0 1 {name=l304 sig_type=std_logic lab=VSS}
T {W/L 1/2: reset pair, VBL side, same as MT1, always biased so the VBL gate load never changes} 90 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1040 0 0 {name=MT2R L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l305 sig_type=std_logic lab=D2R}
C {lab_pin.sym} 420 1070 0 1 {name=l306 sig_type=std_logic lab=SR}
C {lab_pin.sym} 380 1040 0 0 {name=l307 sig_type=std_logic lab=FB}
C {lab_pin.sym} 420 1040 0 1 {name=l308 sig_type=std_logic lab=VSS}
T {W/L 1/2: reset pair, FB side, same as MT2} 490 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1040 0 0 {name=MT5R L=4 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1010 0 1 {name=l309 sig_type=std_logic lab=SR}
C {lab_pin.sym} 820 1070 0 1 {name=l310 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 1040 0 0 {name=l311 sig_type=std_logic lab=IB}
C {lab_pin.sym} 820 1040 0 1 {name=l312 sig_type=std_logic lab=VSS}
T {W/L 4 x 1/4: reset pair tail, 1 uA} 890 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1040 0 0 {name=MPI L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l313 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1070 0 1 {name=l314 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 1180 1040 0 0 {name=l315 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1220 1040 0 1 {name=l316 sig_type=std_logic lab=VDD}
T {W/L 0.42/0.5: RST inverter, no static current} 1290 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1040 0 0 {name=MNI L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l317 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 1620 1070 0 1 {name=l318 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1040 0 0 {name=l319 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1620 1040 0 1 {name=l320 sig_type=std_logic lab=VSS}
T {W/L 0.42/2: RST inverter, slow to fall so the RST switches close first} 1690 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MSA1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l321 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 1330 0 1 {name=l322 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 1300 0 0 {name=l323 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 20 1300 0 1 {name=l324 sig_type=std_logic lab=VSS}
T {W/L 0.42/0.15: joins MT1 to G outside reset, short for little channel charge} 90 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=MSA2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l325 sig_type=std_logic lab=GX}
C {lab_pin.sym} 420 1330 0 1 {name=l326 sig_type=std_logic lab=D1}
C {lab_pin.sym} 380 1300 0 0 {name=l327 sig_type=std_logic lab=RST}
C {lab_pin.sym} 420 1300 0 1 {name=l328 sig_type=std_logic lab=VSS}
T {W/L 0.42/0.15: parks MT1 on GX during reset} 490 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=MSA3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l329 sig_type=std_logic lab=DT}
C {lab_pin.sym} 820 1330 0 1 {name=l330 sig_type=std_logic lab=D2}
C {lab_pin.sym} 780 1300 0 0 {name=l331 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 820 1300 0 1 {name=l332 sig_type=std_logic lab=VSS}
T {W/L 0.42/0.15: joins MT2 to DT outside reset} 890 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MSA4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l333 sig_type=std_logic lab=DX}
C {lab_pin.sym} 1220 1330 0 1 {name=l334 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1180 1300 0 0 {name=l335 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1220 1300 0 1 {name=l336 sig_type=std_logic lab=VSS}
T {W/L 0.42/0.15: parks MT2 on DX during reset} 1290 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1300 0 0 {name=MGX L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l337 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1330 0 1 {name=l338 sig_type=std_logic lab=GX}
C {lab_pin.sym} 1580 1300 0 0 {name=l339 sig_type=std_logic lab=GX}
C {lab_pin.sym} 1620 1300 0 1 {name=l340 sig_type=std_logic lab=VDD}
T {W/L 0.42/0.5: copy of MD, so a parked input drain sits where G sits} 1690 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MSR1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l341 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 1590 0 1 {name=l342 sig_type=std_logic lab=D1R}
C {lab_pin.sym} -20 1560 0 0 {name=l343 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 1560 0 1 {name=l344 sig_type=std_logic lab=VSS}
T {W/L 0.42/0.15: joins MT1R to G during reset} 90 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1560 0 0 {name=MSR2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l345 sig_type=std_logic lab=GX}
C {lab_pin.sym} 420 1590 0 1 {name=l346 sig_type=std_logic lab=D1R}
C {lab_pin.sym} 380 1560 0 0 {name=l347 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 420 1560 0 1 {name=l348 sig_type=std_logic lab=VSS}
T {W/L 0.42/0.15: parks MT1R on GX outside reset} 490 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1560 0 0 {name=MSR3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l349 sig_type=std_logic lab=DT}
C {lab_pin.sym} 820 1590 0 1 {name=l350 sig_type=std_logic lab=D2R}
C {lab_pin.sym} 780 1560 0 0 {name=l351 sig_type=std_logic lab=RST}
C {lab_pin.sym} 820 1560 0 1 {name=l352 sig_type=std_logic lab=VSS}
T {W/L 0.42/0.15: joins MT2R to DT during reset} 890 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1560 0 0 {name=MSR4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l353 sig_type=std_logic lab=DX}
C {lab_pin.sym} 1220 1590 0 1 {name=l354 sig_type=std_logic lab=D2R}
C {lab_pin.sym} 1180 1560 0 0 {name=l355 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 1220 1560 0 1 {name=l356 sig_type=std_logic lab=VSS}
T {W/L 0.42/0.15: parks MT2R on DX outside reset} 1290 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1560 0 0 {name=MDX L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=l357 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1590 0 1 {name=l358 sig_type=std_logic lab=DX}
C {lab_pin.sym} 1580 1560 0 0 {name=l359 sig_type=std_logic lab=DX}
C {lab_pin.sym} 1620 1560 0 1 {name=l360 sig_type=std_logic lab=VDD}
T {W/L 1/1: copy of MT3 for the parked FB side} 1690 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MSR1B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l361 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 1850 0 1 {name=l362 sig_type=std_logic lab=D1R}
C {lab_pin.sym} -20 1820 0 0 {name=l363 sig_type=std_logic lab=RSTD}
C {lab_pin.sym} 20 1820 0 1 {name=l364 sig_type=std_logic lab=VSS}
T {W/L 0.42/0.15: beside MSR1, held on by RSTD so D1R never floats} 90 1800 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1820 0 0 {name=MSR3B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1790 0 1 {name=l365 sig_type=std_logic lab=DT}
C {lab_pin.sym} 420 1850 0 1 {name=l366 sig_type=std_logic lab=D2R}
C {lab_pin.sym} 380 1820 0 0 {name=l367 sig_type=std_logic lab=RSTD}
C {lab_pin.sym} 420 1820 0 1 {name=l368 sig_type=std_logic lab=VSS}
T {W/L 0.42/0.15: beside MSR3} 490 1800 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1820 0 0 {name=MSA2B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1790 0 1 {name=l369 sig_type=std_logic lab=GX}
C {lab_pin.sym} 820 1850 0 1 {name=l370 sig_type=std_logic lab=D1}
C {lab_pin.sym} 780 1820 0 0 {name=l371 sig_type=std_logic lab=RSTD}
C {lab_pin.sym} 820 1820 0 1 {name=l372 sig_type=std_logic lab=VSS}
T {W/L 0.42/0.15: beside MSA2} 890 1800 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1820 0 0 {name=MSA4B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 1 {name=l373 sig_type=std_logic lab=DX}
C {lab_pin.sym} 1220 1850 0 1 {name=l374 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1180 1820 0 0 {name=l375 sig_type=std_logic lab=RSTD}
C {lab_pin.sym} 1220 1820 0 1 {name=l376 sig_type=std_logic lab=VSS}
T {W/L 0.42/0.15: beside MSA4} 1290 1800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1820 0 0 {name=MPD L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 1 {name=l377 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1850 0 1 {name=l378 sig_type=std_logic lab=RSTD}
C {lab_pin.sym} 1580 1820 0 0 {name=l379 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 1620 1820 0 1 {name=l380 sig_type=std_logic lab=VDD}
T {W/L 0.42/0.5: RSTN inverter} 1690 1800 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MND L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l381 sig_type=std_logic lab=RSTD}
C {lab_pin.sym} 20 2110 0 1 {name=l382 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 2080 0 0 {name=l383 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 20 2080 0 1 {name=l384 sig_type=std_logic lab=VSS}
T {W/L 0.42/2: RSTN inverter, slow to fall so RSTD outlasts RST} 90 2060 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2080 0 0 {name=MNP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2050 0 1 {name=l385 sig_type=std_logic lab=NS}
C {lab_pin.sym} 420 2110 0 1 {name=l386 sig_type=std_logic lab=IB}
C {lab_pin.sym} 380 2080 0 0 {name=l387 sig_type=std_logic lab=RST}
C {lab_pin.sym} 420 2080 0 1 {name=l388 sig_type=std_logic lab=VSS}
T {W/L 0.42/0.5: ties the sink gate NS to IB during reset} 490 2060 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2080 0 0 {name=MNR L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2050 0 1 {name=l389 sig_type=std_logic lab=NS}
C {lab_pin.sym} 820 2110 0 1 {name=l390 sig_type=std_logic lab=NQ}
C {lab_pin.sym} 780 2080 0 0 {name=l391 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 820 2080 0 1 {name=l392 sig_type=std_logic lab=VSS}
T {W/L 0.42/0.5: hands NS to MNQ after reset} 890 2060 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2080 0 0 {name=MNQ L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 1 {name=l393 sig_type=std_logic lab=NQ}
C {lab_pin.sym} 1220 2110 0 1 {name=l394 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 2080 0 0 {name=l395 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1220 2080 0 1 {name=l396 sig_type=std_logic lab=VSS}
T {W/L 0.42/8: about 0.1 uA from IB, ramps NS to VSS in about 0.6 us so both sinks fade together} 1290 2060 0 0 0.25 0.25 {}
