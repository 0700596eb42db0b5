v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Peak detector} -200 -300 0 0 0.5 0.5 {}
T {W/L 4 x 1/4: IB diode, 250 nA a finger} 90 -20 0 0 0.25 0.25 {}
T {W/L 1/2: input pair, IN side, compares IN with HOLD in tracking and in reset alike, low gm for the loop margin} 90 240 0 0 0.25 0.25 {}
T {W/L 1/2: input pair, FB side, equal to MT1} 490 240 0 0 0.25 0.25 {}
T {W/L 1/1: mirror diode} 890 240 0 0 0.25 0.25 {}
T {W/L 1/1: mirror output, the OTA sinks the difference from the diode} 1290 240 0 0 0.25 0.25 {}
T {W/L 4 x 1/4: OTA tail, 1 uA, also the largest charging current} 1690 240 0 0 0.25 0.25 {}
T {W/L 1/1: diode on the OTA output, passes only the current that IN above FB asks for, large enough that its mirror matches in reset, small enough for the G pole at 5 nA} 90 500 0 0 0.25 0.25 {}
T {W/L 1/1: charging device, mirrors the diode 1:1, at most the 1 uA OTA tail, reaches VDD - 0.2 V} 490 500 0 0 0.25 0.25 {}
T {W/L 13/13: hold cap, 0.34 pF, keeps the crossover below the G pole at 5 nA, 2.9 V/us with 1 uA} 860 500 0 0 0.25 0.25 {}
T {W/L 2 x 1/4: reset sink on HOLD, 0.5 uA, so the held charge goes to VSS and never to a shared line} 1690 500 0 0 0.25 0.25 {}
T {W/L 2.09/4 (2 fingers): copy of MS on G, so MD carries the sink current with the pair balanced, 4.5% wider to centre the reset level on the tracking level} 1290 500 0 0 0.25 0.25 {}
T {W/L 2/2: buffer pair, moderate inversion so its source sits low and the diode side keeps 0.1 V at 1.27 V in} 90 760 0 0 0.25 0.25 {}
T {W/L 2/2: buffer pair, feedback side} 490 760 0 0 0.25 0.25 {}
T {W/L 16/2: buffer mirror diode, wide for a low Vsg at 1.7 V} 890 760 0 0 0.25 0.25 {}
T {W/L 16/2: buffer mirror output, sources the 2 pF column line} 1290 760 0 0 0.25 0.25 {}
T {W/L 12 x 1/4: buffer tail, 3 uA, slews 2 pF at 1.5 V/us} 1690 760 0 0 0.25 0.25 {}
T {W/L 0.42/0.5: RST inverter for MNR, no static current} 1290 1020 0 0 0.25 0.25 {}
T {W/L 0.42/2: RST inverter pull-down, weak because it drives only the gate of MNR} 1690 1020 0 0 0.25 0.25 {}
T {W/L 0.42/0.5: ties the sink gate NS to IB during reset} 490 2060 0 0 0.25 0.25 {}
T {W/L 0.42/0.5: hands NS to MNQ after reset} 890 2060 0 0 0.25 0.25 {}
T {W/L 0.42/8: 50 to 75 nA from IB, takes NS below the sinks' threshold in 0.3 to 0.45 us, so both sinks fade together} 1290 2060 0 0 0.25 0.25 {}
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
C {lab_pin.sym} 20 230 0 1 {name=l23 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 290 0 1 {name=l24 sig_type=std_logic lab=ST}
C {lab_pin.sym} -20 260 0 0 {name=l25 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 260 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MT2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l27 sig_type=std_logic lab=DT}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MD L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 550 0 1 {name=l44 sig_type=std_logic lab=G}
C {lab_pin.sym} -20 520 0 0 {name=l45 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 520 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 520 0 0 {name=MC L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 550 0 1 {name=l48 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 380 520 0 0 {name=l49 sig_type=std_logic lab=G}
C {lab_pin.sym} 420 520 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 520 0 0 {name=CH model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 490 0 1 {name=l51 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 800 550 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MSG L=4 W=2.09 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 1040 0 0 {name=MPI L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l313 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1070 0 1 {name=l314 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 1180 1040 0 0 {name=l315 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1220 1040 0 1 {name=l316 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1040 0 0 {name=MNI L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l317 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 1620 1070 0 1 {name=l318 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1040 0 0 {name=l319 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1620 1040 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 2080 0 0 {name=MNP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2050 0 1 {name=l385 sig_type=std_logic lab=NS}
C {lab_pin.sym} 420 2110 0 1 {name=l386 sig_type=std_logic lab=IB}
C {lab_pin.sym} 380 2080 0 0 {name=l387 sig_type=std_logic lab=RST}
C {lab_pin.sym} 420 2080 0 1 {name=l388 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 2080 0 0 {name=MNR L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2050 0 1 {name=l389 sig_type=std_logic lab=NS}
C {lab_pin.sym} 820 2110 0 1 {name=l390 sig_type=std_logic lab=NQ}
C {lab_pin.sym} 780 2080 0 0 {name=l391 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 820 2080 0 1 {name=l392 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2080 0 0 {name=MNQ L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 1 {name=l393 sig_type=std_logic lab=NQ}
C {lab_pin.sym} 1220 2110 0 1 {name=l394 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 2080 0 0 {name=l395 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1220 2080 0 1 {name=l396 sig_type=std_logic lab=VSS}
