v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -2600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -2600 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -2600 -320 0 0 {name=p3 lab=IN}
C {ipin.sym} -2600 -280 0 0 {name=p4 lab=VTH}
C {ipin.sym} -2600 -240 0 0 {name=p5 lab=VBL}
C {ipin.sym} -2600 -200 0 0 {name=p6 lab=CAL}
C {ipin.sym} -2600 -160 0 0 {name=p7 lab=T0}
C {ipin.sym} -2600 -120 0 0 {name=p8 lab=T1}
C {ipin.sym} -2600 -80 0 0 {name=p9 lab=T2}
C {ipin.sym} -2600 -40 0 0 {name=p10 lab=T3}
C {ipin.sym} -2600 0 0 0 {name=p11 lab=T4}
C {opin.sym} -2600 40 0 0 {name=p12 lab=OUT}
C {iopin.sym} -2600 80 0 0 {name=p13 lab=IB}
T {Bias and input stage} -2000 -560 0 0 0.40 0.40 {}
C {sky130_fd_pr/nfet_01v8.sym} -2000 0 0 0 {name=M1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1980 -30 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -2020 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} -1980 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1980 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {same as M5} -1930 -20 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -1750 0 0 0 {name=M2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1730 -30 0 1 {name=l5 sig_type=std_logic lab=IB}
C {lab_pin.sym} -1770 0 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} -1730 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1730 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {same as M5} -1680 -20 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -1500 0 0 0 {name=M3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1480 -30 0 1 {name=l9 sig_type=std_logic lab=IB}
C {lab_pin.sym} -1520 0 0 0 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} -1480 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1480 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {same as M5} -1430 -20 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -1250 0 0 0 {name=M4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1230 -30 0 1 {name=l13 sig_type=std_logic lab=IB}
C {lab_pin.sym} -1270 0 0 0 {name=l14 sig_type=std_logic lab=IB}
C {lab_pin.sym} -1230 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1230 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {same as M5} -1180 -20 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 0 0 0 {name=M5 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -30 0 1 {name=l17 sig_type=std_logic lab=IB}
C {lab_pin.sym} -1020 0 0 0 {name=l18 sig_type=std_logic lab=IB}
C {lab_pin.sym} -980 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {W/L 1/4: one of five diode devices, 1 uA in all puts IB near 0.6 V} -930 -20 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=M6 L=4 W=10 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 170 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} -320 200 0 0 {name=l22 sig_type=std_logic lab=IB}
C {lab_pin.sym} -280 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {W/L 10/4 nf=10: 1.8 uA tail, Vds(sat) 0.09 V leaves room at 0.8 V common mode} -230 180 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 450 200 0 0 {name=R1 W=0.35 L=36 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 170 0 1 {name=l25 sig_type=std_logic lab=source_ref}
C {lab_pin.sym} 450 230 0 1 {name=l26 sig_type=std_logic lab=tail}
C {lab_pin.sym} 430 200 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {W/L 0.35/36: 37 kohm, cuts the pair Gm by 1.8 so the trim stays linear} 490 180 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 1050 200 0 0 {name=R2 W=0.35 L=36 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1050 170 0 1 {name=l28 sig_type=std_logic lab=source_in}
C {lab_pin.sym} 1050 230 0 1 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1030 200 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {W/L 0.35/36: same as R1} 1090 180 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=M7 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -30 0 1 {name=l31 sig_type=std_logic lab=side_ref}
C {lab_pin.sym} 430 0 0 0 {name=l32 sig_type=std_logic lab=ref}
C {lab_pin.sym} 470 30 0 1 {name=l33 sig_type=std_logic lab=source_ref}
C {lab_pin.sym} 470 0 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {W/L 8/1: 0.9 uA in weak inversion, low Vgs at 0.8 V common mode} 520 -20 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 0 0 0 {name=M8 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -30 0 1 {name=l35 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 1030 0 0 0 {name=l36 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1070 30 0 1 {name=l37 sig_type=std_logic lab=source_in}
C {lab_pin.sym} 1070 0 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {W/L 8/1: same as M7} 1120 -20 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -200 0 0 {name=M9 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -230 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 430 -200 0 0 {name=l40 sig_type=std_logic lab=side_ref}
C {lab_pin.sym} 470 -170 0 1 {name=l41 sig_type=std_logic lab=side_ref}
C {lab_pin.sym} 470 -200 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {W/L 4/2: 0.6 uA diode, Vsg near 1.1 V leaves the pair in saturation} 520 -220 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -200 0 0 {name=M10 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -230 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1030 -200 0 0 {name=l44 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 1070 -170 0 1 {name=l45 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 1070 -200 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {W/L 4/2: same as M9} 1120 -220 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1650 -200 0 0 {name=M11 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 -230 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1630 -200 0 0 {name=l48 sig_type=std_logic lab=side_ref}
C {lab_pin.sym} 1670 -170 0 1 {name=l49 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1670 -200 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {W/L 4/2: 1:1 copy of M9} 1720 -220 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 -200 0 0 {name=M12 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -230 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2230 -200 0 0 {name=l52 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 2270 -170 0 1 {name=l53 sig_type=std_logic lab=fold}
C {lab_pin.sym} 2270 -200 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {W/L 4/2: 1:1 copy of M10} 2320 -220 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 0 0 0 {name=M13 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -30 0 1 {name=l55 sig_type=std_logic lab=fold}
C {lab_pin.sym} 2230 0 0 0 {name=l56 sig_type=std_logic lab=fold}
C {lab_pin.sym} 2270 30 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2270 0 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {W/L 2/2: mirror diode} 2320 -20 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 0 0 0 {name=M14 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 -30 0 1 {name=l59 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1630 0 0 0 {name=l60 sig_type=std_logic lab=fold}
C {lab_pin.sym} 1670 30 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1670 0 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {W/L 2/2: 1:1 copy of M13} 1720 -20 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2850 -200 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 -230 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2830 -200 0 0 {name=l64 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 2870 -170 0 1 {name=l65 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2870 -200 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {W/L 1/0.5: small gate, stage1 swings fast at 2 mV overdrive} 2920 -220 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2850 0 0 0 {name=M16 L=4 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 -30 0 1 {name=l67 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2830 0 0 0 {name=l68 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2870 30 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2870 0 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {W/L 3/4 nf=3: 0.56 uA pull-down} 2920 -20 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 400 0 0 {name=M17 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 370 0 1 {name=l71 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} -320 400 0 0 {name=l72 sig_type=std_logic lab=IB}
C {lab_pin.sym} -280 430 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 400 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {W/L 1/4: sixth copy of the IB device, 0.19 uA sets the DAC unit current} -230 380 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} -2000 -400 0 0 {name=M18 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1980 -430 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -2020 -400 0 0 {name=l76 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} -1980 -370 0 1 {name=l77 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} -1980 -400 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {same as M26} -1930 -420 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} -1750 -400 0 0 {name=M19 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1730 -430 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1770 -400 0 0 {name=l80 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} -1730 -370 0 1 {name=l81 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} -1730 -400 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {same as M26} -1680 -420 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} -1500 -400 0 0 {name=M20 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1480 -430 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1520 -400 0 0 {name=l84 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} -1480 -370 0 1 {name=l85 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} -1480 -400 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {same as M26} -1430 -420 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} -1250 -400 0 0 {name=M21 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1230 -430 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1270 -400 0 0 {name=l88 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} -1230 -370 0 1 {name=l89 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} -1230 -400 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {same as M26} -1180 -420 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -400 0 0 {name=M22 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -430 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1020 -400 0 0 {name=l92 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} -980 -370 0 1 {name=l93 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} -980 -400 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {same as M26} -930 -420 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} -750 -400 0 0 {name=M23 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -730 -430 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -770 -400 0 0 {name=l96 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} -730 -370 0 1 {name=l97 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} -730 -400 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {same as M26} -680 -420 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -400 0 0 {name=M24 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -430 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -520 -400 0 0 {name=l100 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} -480 -370 0 1 {name=l101 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} -480 -400 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {same as M26} -430 -420 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} -250 -400 0 0 {name=M25 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 -430 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -270 -400 0 0 {name=l104 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} -230 -370 0 1 {name=l105 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} -230 -400 0 1 {name=l106 sig_type=std_logic lab=VDD}
T {same as M26} -180 -420 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M26 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l108 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 20 -370 0 1 {name=l109 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 20 -400 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {W/L 0.42/20: DAC unit device, nine in parallel set 21 nA a unit} 70 -420 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 400 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 370 0 1 {name=l111 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1030 400 0 0 {name=l112 sig_type=std_logic lab=CALN}
C {lab_pin.sym} 1070 430 0 1 {name=l113 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1070 400 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {W/L 1/0.15: nfet half of the VTH switch, carries it up to about 1 V} 1120 380 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 400 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 370 0 1 {name=l115 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 1630 400 0 0 {name=l116 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 1670 430 0 1 {name=l117 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1670 400 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {W/L 1/0.15: same as M27, for VBL in calibration} 1720 380 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 400 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 370 0 1 {name=l401 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 2230 400 0 0 {name=l402 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 2270 430 0 1 {name=l403 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2270 400 0 1 {name=l404 sig_type=std_logic lab=VDD}
T {W/L 1/0.15: pfet half of the VTH switch, carries it above 1 V where the nfet stops} 2320 380 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2850 400 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 370 0 1 {name=l405 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 2830 400 0 0 {name=l406 sig_type=std_logic lab=CALN}
C {lab_pin.sym} 2870 430 0 1 {name=l407 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2870 400 0 1 {name=l408 sig_type=std_logic lab=VDD}
T {W/L 1/0.15: same as M41, for VBL in calibration} 2920 380 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 3450 400 0 0 {name=M43 L=8 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3470 370 0 1 {name=l409 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3430 400 0 0 {name=l410 sig_type=std_logic lab=ref}
C {lab_pin.sym} 3470 430 0 1 {name=l411 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3470 400 0 1 {name=l412 sig_type=std_logic lab=VSS}
T {W/L 8/8 nf=2: 0.5 pF gate capacitor on ref, keeps the pair's kickback on it under 1 mV} 3520 380 0 0 0.20 0.20 {}
T {A MIM here would lie under the router's metal 3 tracks and metal 4 spines. ref stays above 0.75 V, so the channel is always inverted.} 3520 420 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 600 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 570 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 600 0 0 {name=l120 sig_type=std_logic lab=CAL}
C {lab_pin.sym} -280 630 0 1 {name=l121 sig_type=std_logic lab=CALN}
C {lab_pin.sym} -280 600 0 1 {name=l122 sig_type=std_logic lab=VDD}
T {W/L 0.84/0.15: inverter pull-up, twice the nfet for the weak pfet} -230 580 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 700 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 670 0 1 {name=l123 sig_type=std_logic lab=CALN}
C {lab_pin.sym} -320 700 0 0 {name=l124 sig_type=std_logic lab=CAL}
C {lab_pin.sym} -280 730 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 700 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {W/L 0.42/0.15: minimum inverter, loads are switch gates only} -230 680 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 600 0 0 {name=l128 sig_type=std_logic lab=T0}
C {lab_pin.sym} 320 630 0 1 {name=l129 sig_type=std_logic lab=T0N}
C {lab_pin.sym} 320 600 0 1 {name=l130 sig_type=std_logic lab=VDD}
T {W/L 0.84/0.15: inverter pull-up, twice the nfet for the weak pfet} 370 580 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l131 sig_type=std_logic lab=T0N}
C {lab_pin.sym} 280 700 0 0 {name=l132 sig_type=std_logic lab=T0}
C {lab_pin.sym} 320 730 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 700 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {W/L 0.42/0.15: minimum inverter, loads are switch gates only} 370 680 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 600 0 0 {name=l136 sig_type=std_logic lab=T1}
C {lab_pin.sym} 920 630 0 1 {name=l137 sig_type=std_logic lab=T1N}
C {lab_pin.sym} 920 600 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {W/L 0.84/0.15: inverter pull-up, twice the nfet for the weak pfet} 970 580 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l139 sig_type=std_logic lab=T1N}
C {lab_pin.sym} 880 700 0 0 {name=l140 sig_type=std_logic lab=T1}
C {lab_pin.sym} 920 730 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 700 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {W/L 0.42/0.15: minimum inverter, loads are switch gates only} 970 680 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 600 0 0 {name=l144 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1520 630 0 1 {name=l145 sig_type=std_logic lab=T2N}
C {lab_pin.sym} 1520 600 0 1 {name=l146 sig_type=std_logic lab=VDD}
T {W/L 0.84/0.15: inverter pull-up, twice the nfet for the weak pfet} 1570 580 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l147 sig_type=std_logic lab=T2N}
C {lab_pin.sym} 1480 700 0 0 {name=l148 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1520 730 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 700 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {W/L 0.42/0.15: minimum inverter, loads are switch gates only} 1570 680 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 600 0 0 {name=l152 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2120 630 0 1 {name=l153 sig_type=std_logic lab=T3N}
C {lab_pin.sym} 2120 600 0 1 {name=l154 sig_type=std_logic lab=VDD}
T {W/L 0.84/0.15: inverter pull-up, twice the nfet for the weak pfet} 2170 580 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 700 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 670 0 1 {name=l155 sig_type=std_logic lab=T3N}
C {lab_pin.sym} 2080 700 0 0 {name=l156 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2120 730 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 700 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {W/L 0.42/0.15: minimum inverter, loads are switch gates only} 2170 680 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 600 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 570 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 600 0 0 {name=l160 sig_type=std_logic lab=T4}
C {lab_pin.sym} 2720 630 0 1 {name=l161 sig_type=std_logic lab=T4N}
C {lab_pin.sym} 2720 600 0 1 {name=l162 sig_type=std_logic lab=VDD}
T {W/L 0.84/0.15: inverter pull-up, twice the nfet for the weak pfet} 2770 580 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 700 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 670 0 1 {name=l163 sig_type=std_logic lab=T4N}
C {lab_pin.sym} 2680 700 0 0 {name=l164 sig_type=std_logic lab=T4}
C {lab_pin.sym} 2720 730 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 700 0 1 {name=l166 sig_type=std_logic lab=VSS}
T {W/L 0.42/0.15: minimum inverter, loads are switch gates only} 2770 680 0 0 0.20 0.20 {}
T {Trim DAC: bit k steers 2^k units, the half unit follows CALN} -300 860 0 0 0.40 0.40 {}
C {comparator_unit.sym} -300 1000 0 0 {name=x1}
C {lab_pin.sym} -150 980 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -450 980 0 0 {name=l168 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} -450 1000 0 0 {name=l169 sig_type=std_logic lab=T0}
C {lab_pin.sym} -450 1020 0 0 {name=l170 sig_type=std_logic lab=T0N}
C {lab_pin.sym} -150 1000 0 1 {name=l171 sig_type=std_logic lab=side_in}
C {lab_pin.sym} -150 1020 0 1 {name=l172 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} 150 1000 0 0 {name=x2}
C {lab_pin.sym} 300 980 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 980 0 0 {name=l174 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 0 1000 0 0 {name=l175 sig_type=std_logic lab=T1}
C {lab_pin.sym} 0 1020 0 0 {name=l176 sig_type=std_logic lab=T1N}
C {lab_pin.sym} 300 1000 0 1 {name=l177 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 300 1020 0 1 {name=l178 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} 600 1000 0 0 {name=x3}
C {lab_pin.sym} 750 980 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 450 980 0 0 {name=l180 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 450 1000 0 0 {name=l181 sig_type=std_logic lab=T1}
C {lab_pin.sym} 450 1020 0 0 {name=l182 sig_type=std_logic lab=T1N}
C {lab_pin.sym} 750 1000 0 1 {name=l183 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 750 1020 0 1 {name=l184 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} 1050 1000 0 0 {name=x4}
C {lab_pin.sym} 1200 980 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 980 0 0 {name=l186 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 900 1000 0 0 {name=l187 sig_type=std_logic lab=T2}
C {lab_pin.sym} 900 1020 0 0 {name=l188 sig_type=std_logic lab=T2N}
C {lab_pin.sym} 1200 1000 0 1 {name=l189 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 1200 1020 0 1 {name=l190 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} 1500 1000 0 0 {name=x5}
C {lab_pin.sym} 1650 980 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1350 980 0 0 {name=l192 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 1350 1000 0 0 {name=l193 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1350 1020 0 0 {name=l194 sig_type=std_logic lab=T2N}
C {lab_pin.sym} 1650 1000 0 1 {name=l195 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 1650 1020 0 1 {name=l196 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} 1950 1000 0 0 {name=x6}
C {lab_pin.sym} 2100 980 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 980 0 0 {name=l198 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 1800 1000 0 0 {name=l199 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1800 1020 0 0 {name=l200 sig_type=std_logic lab=T2N}
C {lab_pin.sym} 2100 1000 0 1 {name=l201 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 2100 1020 0 1 {name=l202 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} 2400 1000 0 0 {name=x7}
C {lab_pin.sym} 2550 980 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2250 980 0 0 {name=l204 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 2250 1000 0 0 {name=l205 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2250 1020 0 0 {name=l206 sig_type=std_logic lab=T2N}
C {lab_pin.sym} 2550 1000 0 1 {name=l207 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 2550 1020 0 1 {name=l208 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} 2850 1000 0 0 {name=x8}
C {lab_pin.sym} 3000 980 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2700 980 0 0 {name=l210 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 2700 1000 0 0 {name=l211 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2700 1020 0 0 {name=l212 sig_type=std_logic lab=T3N}
C {lab_pin.sym} 3000 1000 0 1 {name=l213 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 3000 1020 0 1 {name=l214 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} -300 1260 0 0 {name=x9}
C {lab_pin.sym} -150 1240 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -450 1240 0 0 {name=l216 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} -450 1260 0 0 {name=l217 sig_type=std_logic lab=T3}
C {lab_pin.sym} -450 1280 0 0 {name=l218 sig_type=std_logic lab=T3N}
C {lab_pin.sym} -150 1260 0 1 {name=l219 sig_type=std_logic lab=side_in}
C {lab_pin.sym} -150 1280 0 1 {name=l220 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} 150 1260 0 0 {name=x10}
C {lab_pin.sym} 300 1240 0 1 {name=l221 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1240 0 0 {name=l222 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 0 1260 0 0 {name=l223 sig_type=std_logic lab=T3}
C {lab_pin.sym} 0 1280 0 0 {name=l224 sig_type=std_logic lab=T3N}
C {lab_pin.sym} 300 1260 0 1 {name=l225 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 300 1280 0 1 {name=l226 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} 600 1260 0 0 {name=x11}
C {lab_pin.sym} 750 1240 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 450 1240 0 0 {name=l228 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 450 1260 0 0 {name=l229 sig_type=std_logic lab=T3}
C {lab_pin.sym} 450 1280 0 0 {name=l230 sig_type=std_logic lab=T3N}
C {lab_pin.sym} 750 1260 0 1 {name=l231 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 750 1280 0 1 {name=l232 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} 1050 1260 0 0 {name=x12}
C {lab_pin.sym} 1200 1240 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 1240 0 0 {name=l234 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 900 1260 0 0 {name=l235 sig_type=std_logic lab=T3}
C {lab_pin.sym} 900 1280 0 0 {name=l236 sig_type=std_logic lab=T3N}
C {lab_pin.sym} 1200 1260 0 1 {name=l237 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 1200 1280 0 1 {name=l238 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} 1500 1260 0 0 {name=x13}
C {lab_pin.sym} 1650 1240 0 1 {name=l239 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1350 1240 0 0 {name=l240 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 1350 1260 0 0 {name=l241 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1350 1280 0 0 {name=l242 sig_type=std_logic lab=T3N}
C {lab_pin.sym} 1650 1260 0 1 {name=l243 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 1650 1280 0 1 {name=l244 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} 1950 1260 0 0 {name=x14}
C {lab_pin.sym} 2100 1240 0 1 {name=l245 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 1240 0 0 {name=l246 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 1800 1260 0 0 {name=l247 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1800 1280 0 0 {name=l248 sig_type=std_logic lab=T3N}
C {lab_pin.sym} 2100 1260 0 1 {name=l249 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 2100 1280 0 1 {name=l250 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} 2400 1260 0 0 {name=x15}
C {lab_pin.sym} 2550 1240 0 1 {name=l251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2250 1240 0 0 {name=l252 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 2250 1260 0 0 {name=l253 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2250 1280 0 0 {name=l254 sig_type=std_logic lab=T3N}
C {lab_pin.sym} 2550 1260 0 1 {name=l255 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 2550 1280 0 1 {name=l256 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} 2850 1260 0 0 {name=x16}
C {lab_pin.sym} 3000 1240 0 1 {name=l257 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2700 1240 0 0 {name=l258 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 2700 1260 0 0 {name=l259 sig_type=std_logic lab=T4}
C {lab_pin.sym} 2700 1280 0 0 {name=l260 sig_type=std_logic lab=T4N}
C {lab_pin.sym} 3000 1260 0 1 {name=l261 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 3000 1280 0 1 {name=l262 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} -300 1520 0 0 {name=x17}
C {lab_pin.sym} -150 1500 0 1 {name=l263 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -450 1500 0 0 {name=l264 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} -450 1520 0 0 {name=l265 sig_type=std_logic lab=T4}
C {lab_pin.sym} -450 1540 0 0 {name=l266 sig_type=std_logic lab=T4N}
C {lab_pin.sym} -150 1520 0 1 {name=l267 sig_type=std_logic lab=side_in}
C {lab_pin.sym} -150 1540 0 1 {name=l268 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} 150 1520 0 0 {name=x18}
C {lab_pin.sym} 300 1500 0 1 {name=l269 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1500 0 0 {name=l270 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 0 1520 0 0 {name=l271 sig_type=std_logic lab=T4}
C {lab_pin.sym} 0 1540 0 0 {name=l272 sig_type=std_logic lab=T4N}
C {lab_pin.sym} 300 1520 0 1 {name=l273 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 300 1540 0 1 {name=l274 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} 600 1520 0 0 {name=x19}
C {lab_pin.sym} 750 1500 0 1 {name=l275 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 450 1500 0 0 {name=l276 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 450 1520 0 0 {name=l277 sig_type=std_logic lab=T4}
C {lab_pin.sym} 450 1540 0 0 {name=l278 sig_type=std_logic lab=T4N}
C {lab_pin.sym} 750 1520 0 1 {name=l279 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 750 1540 0 1 {name=l280 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} 1050 1520 0 0 {name=x20}
C {lab_pin.sym} 1200 1500 0 1 {name=l281 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 1500 0 0 {name=l282 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 900 1520 0 0 {name=l283 sig_type=std_logic lab=T4}
C {lab_pin.sym} 900 1540 0 0 {name=l284 sig_type=std_logic lab=T4N}
C {lab_pin.sym} 1200 1520 0 1 {name=l285 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 1200 1540 0 1 {name=l286 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} 1500 1520 0 0 {name=x21}
C {lab_pin.sym} 1650 1500 0 1 {name=l287 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1350 1500 0 0 {name=l288 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 1350 1520 0 0 {name=l289 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1350 1540 0 0 {name=l290 sig_type=std_logic lab=T4N}
C {lab_pin.sym} 1650 1520 0 1 {name=l291 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 1650 1540 0 1 {name=l292 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} 1950 1520 0 0 {name=x22}
C {lab_pin.sym} 2100 1500 0 1 {name=l293 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 1500 0 0 {name=l294 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 1800 1520 0 0 {name=l295 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1800 1540 0 0 {name=l296 sig_type=std_logic lab=T4N}
C {lab_pin.sym} 2100 1520 0 1 {name=l297 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 2100 1540 0 1 {name=l298 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} 2400 1520 0 0 {name=x23}
C {lab_pin.sym} 2550 1500 0 1 {name=l299 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2250 1500 0 0 {name=l300 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 2250 1520 0 0 {name=l301 sig_type=std_logic lab=T4}
C {lab_pin.sym} 2250 1540 0 0 {name=l302 sig_type=std_logic lab=T4N}
C {lab_pin.sym} 2550 1520 0 1 {name=l303 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 2550 1540 0 1 {name=l304 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} 2850 1520 0 0 {name=x24}
C {lab_pin.sym} 3000 1500 0 1 {name=l305 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2700 1500 0 0 {name=l306 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 2700 1520 0 0 {name=l307 sig_type=std_logic lab=T4}
C {lab_pin.sym} 2700 1540 0 0 {name=l308 sig_type=std_logic lab=T4N}
C {lab_pin.sym} 3000 1520 0 1 {name=l309 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 3000 1540 0 1 {name=l310 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} -300 1780 0 0 {name=x25}
C {lab_pin.sym} -150 1760 0 1 {name=l311 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -450 1760 0 0 {name=l312 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} -450 1780 0 0 {name=l313 sig_type=std_logic lab=T4}
C {lab_pin.sym} -450 1800 0 0 {name=l314 sig_type=std_logic lab=T4N}
C {lab_pin.sym} -150 1780 0 1 {name=l315 sig_type=std_logic lab=side_in}
C {lab_pin.sym} -150 1800 0 1 {name=l316 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} 150 1780 0 0 {name=x26}
C {lab_pin.sym} 300 1760 0 1 {name=l317 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1760 0 0 {name=l318 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 0 1780 0 0 {name=l319 sig_type=std_logic lab=T4}
C {lab_pin.sym} 0 1800 0 0 {name=l320 sig_type=std_logic lab=T4N}
C {lab_pin.sym} 300 1780 0 1 {name=l321 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 300 1800 0 1 {name=l322 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} 600 1780 0 0 {name=x27}
C {lab_pin.sym} 750 1760 0 1 {name=l323 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 450 1760 0 0 {name=l324 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 450 1780 0 0 {name=l325 sig_type=std_logic lab=T4}
C {lab_pin.sym} 450 1800 0 0 {name=l326 sig_type=std_logic lab=T4N}
C {lab_pin.sym} 750 1780 0 1 {name=l327 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 750 1800 0 1 {name=l328 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} 1050 1780 0 0 {name=x28}
C {lab_pin.sym} 1200 1760 0 1 {name=l329 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 1760 0 0 {name=l330 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 900 1780 0 0 {name=l331 sig_type=std_logic lab=T4}
C {lab_pin.sym} 900 1800 0 0 {name=l332 sig_type=std_logic lab=T4N}
C {lab_pin.sym} 1200 1780 0 1 {name=l333 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 1200 1800 0 1 {name=l334 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} 1500 1780 0 0 {name=x29}
C {lab_pin.sym} 1650 1760 0 1 {name=l335 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1350 1760 0 0 {name=l336 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 1350 1780 0 0 {name=l337 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1350 1800 0 0 {name=l338 sig_type=std_logic lab=T4N}
C {lab_pin.sym} 1650 1780 0 1 {name=l339 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 1650 1800 0 1 {name=l340 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} 1950 1780 0 0 {name=x30}
C {lab_pin.sym} 2100 1760 0 1 {name=l341 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 1760 0 0 {name=l342 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 1800 1780 0 0 {name=l343 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1800 1800 0 0 {name=l344 sig_type=std_logic lab=T4N}
C {lab_pin.sym} 2100 1780 0 1 {name=l345 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 2100 1800 0 1 {name=l346 sig_type=std_logic lab=side_ref}
C {comparator_unit.sym} 2400 1780 0 0 {name=x31}
C {lab_pin.sym} 2550 1760 0 1 {name=l347 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2250 1760 0 0 {name=l348 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 2250 1780 0 0 {name=l349 sig_type=std_logic lab=T4}
C {lab_pin.sym} 2250 1800 0 0 {name=l350 sig_type=std_logic lab=T4N}
C {lab_pin.sym} 2550 1780 0 1 {name=l351 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 2550 1800 0 1 {name=l352 sig_type=std_logic lab=side_ref}
C {comparator_half.sym} 2850 1780 0 0 {name=x32}
C {lab_pin.sym} 3000 1760 0 1 {name=l353 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2700 1760 0 0 {name=l354 sig_type=std_logic lab=dac_bias}
C {lab_pin.sym} 2700 1780 0 0 {name=l355 sig_type=std_logic lab=CALN}
C {lab_pin.sym} 2700 1800 0 0 {name=l356 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 3000 1780 0 1 {name=l357 sig_type=std_logic lab=side_in}
C {lab_pin.sym} 3000 1800 0 1 {name=l358 sig_type=std_logic lab=side_ref}
