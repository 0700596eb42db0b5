Argrim peak-detector linearity
.include ../netlist/argrim_afe.spice
.include afe_fixture.spice

.param vdd=1.8 vth_above=45m cal_level=0 code=16
.param leak=3n

vdd vdd 0 {vdd}
vrst rsts 0 0
rrst rsts rst 50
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

* Peak reset 1 us long, 4 us before each event; events of 1, 2, 5, 10, 20 and 30 fC every 20 us
* A last reset of 2 us clears the 30 fC peak
vpkr pkrs 0 pwl(0 {vdd} 4u {vdd} 4.005u 0
+ 20u 0 20.005u {vdd} 21u {vdd} 21.005u 0
+ 40u 0 40.005u {vdd} 41u {vdd} 41.005u 0
+ 60u 0 60.005u {vdd} 61u {vdd} 61.005u 0
+ 80u 0 80.005u {vdd} 81u {vdd} 81.005u 0
+ 100u 0 100.005u {vdd} 101u {vdd} 101.005u 0
+ 115u 0 115.005u {vdd} 117u {vdd} 117.005u 0)
rpkr pkrs pkd_rst 50
isig in 0 pwl(0 0 5u 0 5.001u 0.1u 5.01u 0.1u 5.011u 0
+ 25u 0 25.001u 0.2u 25.01u 0.2u 25.011u 0
+ 45u 0 45.001u 0.5u 45.01u 0.5u 45.011u 0
+ 65u 0 65.001u 1u 65.01u 1u 65.011u 0
+ 85u 0 85.001u 2u 85.01u 2u 85.011u 0
+ 105u 0 105.001u 3u 105.01u 3u 105.011u 0)

* The operating point the channel holds after power-up, as in tran.sp; .nodeset releases once op converges
.nodeset v(xafe.vcsa)=0.65 v(xafe.xkrum.h)=0.65

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(xafe.vsh) v(xafe.vhp) v(pkd_out)
tran 5n 120u
wrdata pkd_lin.dat v(xafe.vsh) v(xafe.vhp) v(pkd_out)
.endc
.end
