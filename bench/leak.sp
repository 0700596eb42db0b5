Argrim leakage step
.include ../netlist/argrim_afe.spice
.include afe_fixture.spice
.include afe_static.spice

.param vdd=1.8 vth_above=45m rst_level=0 pkd_rst_level=0 cal_level=0 code=16

* Leakage stepped within 1 us, from 0 and from 3 nA to 10 nA, then from 10 nA to 0
.param leak_from=0 leak_to=10n
ileak in 0 pwl(0 {leak_from} 100u {leak_from} 101u {leak_to})

* 10 fC before the step and near the end
isig in 0 pwl(0 0 20u 0 20.001u 1u 20.01u 1u 20.011u 0 1900u 0 1900.001u 1u 1900.01u 1u 1900.011u 0)

* The operating point the channel holds after power-up, as in tran.sp; .nodeset releases once op converges
.nodeset v(xafe.vcsa)=0.65 v(xafe.xkrum.h)=0.65

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(xafe.vcsa) v(xafe.vsh)
tran 20n 2m 0 100n
wrdata step0.dat v(xafe.vcsa) v(xafe.vsh)
alterparam leak_from=3n
reset
tran 20n 2m 0 100n
wrdata step3.dat v(xafe.vcsa) v(xafe.vsh)
alterparam leak_from=10n
alterparam leak_to=0
reset
tran 20n 2m 0 100n
wrdata fall10.dat v(xafe.vcsa) v(xafe.vsh)
.endc
.end
