v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=BIAS}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=SEL}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=SELN}
C {opin.sym} -300 -40 0 0 {name=p5 lab=OUTP}
C {opin.sym} -300 0 0 0 {name=p6 lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=stack}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {W/L 0.42/20: unit device, in series with M2 for half the unit current} 70 -120 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=stack}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=steer}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {W/L 0.42/20: unit device, two in series halve the current} 70 -20 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 160 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 130 0 1 {name=l9 sig_type=std_logic lab=steer}
C {lab_pin.sym} -120 160 0 0 {name=l10 sig_type=std_logic lab=SELN}
C {lab_pin.sym} -80 190 0 1 {name=l11 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -80 160 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {W/L 0.42/0.15: switch, least drain capacitance on the mirror node} -30 140 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 260 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l13 sig_type=std_logic lab=steer}
C {lab_pin.sym} 80 260 0 0 {name=l14 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 120 290 0 1 {name=l15 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 120 260 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {W/L 0.42/0.15: switch, same as M3} 170 240 0 0 0.20 0.20 {}
