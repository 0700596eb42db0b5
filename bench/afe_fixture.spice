* Argrim front-end bench fixture

* Supply and references
* IREF: the datasheet's 1 uA into the pin, from an ideal source
iref 0 iref 1u
vbls vbls 0 0.8
rbl vbls vbl 10k
vths vths 0 {0.8 + vth_above}
rth vths vth 10k

* Detector and pad side
cdet in 0 1p

* Front end and its loads
xafe vdd 0 in test iref vbl vth rst pkd_rst cal t0 t1 t2 t3 t4 cmp pkd_out argrim_afe
xload cmp 0 0 vdd vdd cmp_b sky130_fd_sc_hd__inv_1
ccmp cmp_b 0 20f
cpkd pkd_out 0 2p
