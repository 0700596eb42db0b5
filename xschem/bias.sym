v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -36 -6 0 0 0.3 0.3 {}
T {@name} 135 -152 0 0 0.2 0.2 {}
P 4 5 130 -140 -130 -140 -130 140 130 140 130 -140 {}
B 5 147.5 -132.5 152.5 -127.5 {name=VDD dir=inout}
L 7 130 -130 150 -130 {}
T {VDD} 125 -134 0 1 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=VSS dir=inout}
L 7 130 -110 150 -110 {}
T {VSS} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=IREF dir=inout}
L 7 130 -90 150 -90 {}
T {IREF} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=IB_HP dir=out}
L 4 130 -70 150 -70 {}
T {IB_HP} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=IB_INT dir=out}
L 4 130 -50 150 -50 {}
T {IB_INT} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=IB_CMP dir=out}
L 4 130 -30 150 -30 {}
T {IB_CMP} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=IB_PKD dir=out}
L 4 130 -10 150 -10 {}
T {IB_PKD} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=VBP_TAIL dir=out}
L 4 130 10 150 10 {}
T {VBP_TAIL} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=VBN_FOLD dir=out}
L 4 130 30 150 30 {}
T {VBN_FOLD} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=VBN_CASC dir=out}
L 4 130 50 150 50 {}
T {VBN_CASC} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=VREF dir=out}
L 4 130 70 150 70 {}
T {VREF} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=IBK dir=out}
L 4 130 90 150 90 {}
T {IBK} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=VBN_FILT_TAIL dir=out}
L 4 130 110 150 110 {}
T {VBN_FILT_TAIL} 125 106 0 1 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=VBN_FILT_FOLD dir=out}
L 4 130 130 150 130 {}
T {VBN_FILT_FOLD} 125 126 0 1 0.2 0.2 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=RST dir=in}
L 4 -150 -130 -130 -130 {}
T {RST} -125 -134 0 0 0.2 0.2 {}
