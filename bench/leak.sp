Argrim leakage compensation
.include ../netlist/argrim_afe.spice
.include afe_fixture.spice
.include afe_static.spice

.param vdd=1.8 vth_above=45m rst_level=0 pkd_rst_level=0 cal_level=0 code=16

* Leakage, stepped by alter between runs, and a 10 fC charge pulse
ileak in 0 dc 0
isig in 0 pwl(0 0 5u 0 5.001u 1u 5.01u 1u 5.011u 0)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(xafe.vcsa) v(xafe.vsh)
tran 5n 30u
wrdata leak0.dat v(xafe.vcsa) v(xafe.vsh)
alter ileak dc=3n
tran 5n 30u
wrdata leak3.dat v(xafe.vcsa) v(xafe.vsh)
alter ileak dc=10n
tran 5n 30u
wrdata leak10.dat v(xafe.vcsa) v(xafe.vsh)
.endc
.end
