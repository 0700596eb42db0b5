Argrim whole channel from power-up
.include ../netlist/argrim_channel.spice
.include channel_fixture.spice

.param vdd=1.8 release=60u leak=3n
.param cinj=20f

* Threshold 45 mV above the baseline
vths vths 0 {0.8 + 45m}
rth vths vth 10k

* Peak reset through power-up, then pulsed before each event and once more to check the reset
vpkr pkrs 0 pwl(0 0 10u {vdd} 98u {vdd} 98.005u 0
+ 115u 0 115.005u {vdd} 116u {vdd} 116.005u 0
+ 135u 0 135.005u {vdd} 136u {vdd} 136.005u 0
+ 150u 0 150.005u {vdd} 152u {vdd} 152.005u 0)
rpkr pkrs pkd_rst 50

* Test steps of 1 fC at 100 us and 10 fC at 120 us through Cinj
vtest tests 0 pwl(0 0 10u {vdd} 100u {vdd} 100.005u {vdd - 1f / cinj} 120u {vdd - 1f / cinj} 120.005u {vdd - 11f / cinj})
rtest tests test 50

* Detector pulse of 10 fC at 140 us
isig in 0 pwl(0 0 140u 0 140.001u 1u 140.01u 1u 140.011u 0)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vdd) v(hit) v(cal_done) v(pkd_out) v(xchan.xafe.vsh)
tran 5n 155u uic
wrdata channel.dat v(vdd) v(hit) v(cal_done) v(pkd_out) v(xchan.xafe.vsh)
.endc
.end
