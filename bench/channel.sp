Argrim whole channel from power-up
.include ../netlist/argrim_channel.spice
.include channel_fixture.spice

.param vdd=1.8 release=60u leak=3n
.param cinj=20f

* Threshold 45 mV above the baseline
vths vths 0 {0.8 + 45m}
rth vths vth 10k

* Peak reset through power-up, then pulsed before each event and once more to check the reset
vpkr pkrs 0 pwl(0 0 10u {vdd} 118u {vdd} 118.005u 0
+ 135u 0 135.005u {vdd} 136u {vdd} 136.005u 0
+ 155u 0 155.005u {vdd} 156u {vdd} 156.005u 0
+ 170u 0 170.005u {vdd} 172u {vdd} 172.005u 0)
rpkr pkrs pkd_rst 50

* Test steps of 1 fC at 120 us and 10 fC at 140 us through Cinj
vtest tests 0 pwl(0 0 10u {vdd} 120u {vdd} 120.005u {vdd - 1f / cinj} 140u {vdd - 1f / cinj} 140.005u {vdd - 11f / cinj})
rtest tests test 50

* Detector pulse of 10 fC at 160 us
isig in 0 pwl(0 0 160u 0 160.001u 1u 160.01u 1u 160.011u 0)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vdd) v(hit) v(cal_done) v(pkd_out) v(xchan.xafe.vsh)
tran 20n 175u uic
wrdata channel.dat v(vdd) v(hit) v(cal_done) v(pkd_out) v(xchan.xafe.vsh)
.endc
.end
