Argrim supply power idle after calibration
.include ../netlist/argrim_channel.spice
.include channel_fixture.spice

.param vdd=1.8 release=60u leak=3n

* Reset low through the ramp, released at 60 us
vrstn rstns 0 pwl(0 0 {release} 0 {release + 5n} {vdd})
rrstn rstns rstn 50

* Threshold 45 mV above the baseline, peak detector released after calibration
vths vths 0 {0.8 + 45m}
rth vths vth 10k
vpkr pkrs 0 pwl(0 0 10u {vdd} 144u {vdd} 144.005u 0)
rpkr pkrs pkd_rst 50
vtest tests 0 pwl(0 0 10u {vdd})
rtest tests test 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vdd) i(vdd) v(cal_done)
tran 20n 157u uic
wrdata power.dat v(vdd) i(vdd) v(cal_done)
.endc
.end
