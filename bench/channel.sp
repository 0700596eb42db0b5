Argrim whole channel from power-up
.include ../netlist/argrim_channel.spice
.include channel_fixture.spice

.param vdd=1.8 release=60u leak=3n
.param cinj=20f

* Reset low through the ramp, released at 60 us
vrstn rstns 0 pwl(0 0 {release} 0 {release + 5n} {vdd})
rrstn rstns rstn 50

* Threshold 45 mV above the baseline
vths vths 0 {0.8 + 45m}
rth vths vth 10k

* Peak reset through power-up and calibration, then pulsed before each event and once more to check the reset
vpkr pkrs 0 pwl(0 0 10u {vdd} 150u {vdd} 150.005u 0
+ 167u 0 167.005u {vdd} 168u {vdd} 168.005u 0
+ 187u 0 187.005u {vdd} 188u {vdd} 188.005u 0
+ 202u 0 202.005u {vdd} 204u {vdd} 204.005u 0)
rpkr pkrs pkd_rst 50

* Test steps of 1 fC at 152 us and 10 fC at 172 us through Cinj
vtest tests 0 pwl(0 0 10u {vdd} 152u {vdd} 152.005u {vdd - 1f / cinj} 172u {vdd - 1f / cinj} 172.005u {vdd - 11f / cinj})
rtest tests test 50

* Detector pulse of 10 fC at 192 us
isig in 0 pwl(0 0 192u 0 192.001u 1u 192.01u 1u 192.011u 0)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vdd) v(hit) v(cal_done) v(pkd_out) v(xchan.xafe.vsh)
tran 20n 207u uic
wrdata channel.dat v(vdd) v(hit) v(cal_done) v(pkd_out) v(xchan.xafe.vsh)
.endc
.end
