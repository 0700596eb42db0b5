* Argrim front-end static supply and controls

vdd vdd 0 {vdd}

* Controls through 50 ohm
vrst rsts 0 {rst_level}
rrst rsts rst 50
vpkr pkrs 0 {pkd_rst_level}
rpkr pkrs pkd_rst 50
vcal cals 0 {cal_level}
rcal cals cal 50
vt0 t0s 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
rt0 t0s t0 50
vt1 t1s 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
rt1 t1s t1 50
vt2 t2s 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
rt2 t2s t2 50
vt3 t3s 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
rt3 t3s t3 50
vt4 t4s 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
rt4 t4s t4 50

* Test input held high
vtest tests 0 {vdd}
rtest tests test 50

