Argrim model comparison: behavioural model
.control
pre_osdi ${osdi}
.endc
.include ${header}
.param leak=3n
.param vdd=${vdd}

* Behavioural front end with the same detector, references and pulse
vdd vdd 0 {vdd}
vbls vbls 0 0.8
rbl vbls vbl 10k
vths vths 0 0.845
rth vths vth 10k
cdet in 0 1p
ileak in 0 {leak}
isig in 0 pwl(0 0 5u 0 5.001u 1u 5.01u 1u 5.011u 0)
nafe in vbl vth vcsa vsh hit front_end
.model front_end argrim_model ${parameters}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 5n 15u
wrdata model_pulse v(vsh) v(vcsa)
.endc
.end
