* Model bench fixture: supply and references

vdd vdd 0 {vdd}
* IREF: the datasheet's 1 uA into the pin, from an ideal source
iref 0 iref 1u
vbls vbls 0 0.8
rbl vbls vbl 10k
vths vths 0 0.845
rth vths vth 10k
rrst rst 0 50
rpkr pkd_rst 0 50
rcal cal 0 50
rt0 t0 0 50
rt1 t1 0 50
rt2 t2 0 50
rt3 t3 0 50
rt4 t4 vdd 50
rtest test vdd 50
