Argrim hits and CSA return after a 30 fC event
.include ../netlist/argrim_afe.spice
.include afe_fixture.spice

.param vdd=1.8 vth_above=45m
.param leak=3n

vdd vdd 0 {vdd}
vrst rsts 0 0
rrst rsts rst 50
vpkr pkrs 0 {vdd}
rpkr pkrs pkd_rst 50
vcal cals 0 0
rcal cals cal 50
vtest tests 0 {vdd}
rtest tests test 50
vt4 t4s 0 {vdd}
rt4 t4s t4 50
rt0 t0 0 50
rt1 t1 0 50
rt2 t2 0 50
rt3 t3 0 50
ileak in 0 {leak}

* Detector pulse of 30 fC at 10 us
isig in 0 pwl(0 0 10u 0 10.001u 3u 10.01u 3u 10.011u 0)

* The operating point the channel holds after power-up, as in tran.sp; .nodeset releases once op converges
.nodeset v(xafe.vcsa)=0.65 v(xafe.xkrum.h)=0.65

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(xafe.vcsa) v(xafe.vsh) v(cmp)
tran 20n 400u
wrdata hits.dat v(xafe.vcsa) v(xafe.vsh) v(cmp)
.endc
.end
