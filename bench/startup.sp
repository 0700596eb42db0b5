Argrim front-end start-up from a supply ramp
.include ../netlist/argrim_afe.spice
.include afe_fixture.spice

.param vdd=1.8 vth_above=45m
.param leak=3n ramp=10u release=42u

* Supply ramp, with the front end held in reset until release
* The release comes 32 cycles after the ramp, as for the earliest RSTN release that the logic stretches
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vrst rsts 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release + 5n} 0)
rrst rsts rst 50
vpkr pkrs 0 pwl(0 0 {ramp} {vdd})
rpkr pkrs pkd_rst 50
vtest tests 0 pwl(0 0 {ramp} {vdd})
rtest tests test 50
vt4 t4s 0 pwl(0 0 {ramp} {vdd})
rt4 t4s t4 50
rt0 t0 0 50
rt1 t1 0 50
rt2 t2 0 50
rt3 t3 0 50
rcal cal 0 50
ileak in 0 {leak}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(rst) v(xafe.vcsa) v(xafe.vsh) i(vdd)
tran 10n 200u uic
wrdata startup.dat v(rst) v(xafe.vcsa) v(xafe.vsh) i(vdd)
.endc
.end
