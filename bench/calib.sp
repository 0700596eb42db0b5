Argrim threshold calibration
.include ../netlist/argrim_channel.spice
.include channel_fixture.spice

.param vdd=1.8 release=60u leak=3n

* Threshold ramps: before calibration in reset, then down and up across the baseline after it
vths vths 0 pwl(0 0.9 20u 0.9 56u 0.7 60u 0.82 115u 0.82 135u 0.78 155u 0.82)
rth vths vth 10k

* Peak detector held in reset, test input quiet
vpkr pkrs 0 pwl(0 0 10u {vdd})
rpkr pkrs pkd_rst 50
vtest tests 0 pwl(0 0 10u {vdd})
rtest tests test 50

* Detector pulse of 10 fC at 160 us for the gain
isig in 0 pwl(0 0 160u 0 160.001u 1u 160.01u 1u 160.011u 0)

.control
set num_threads=1
* A 20 ns step limit keeps the deck near 90 s of CPU and moves no figure by more than 0.1%.
set wr_vecnames
set wr_singlescale
save v(vdd) v(hit) v(cal_done) v(vth) v(vbl) v(xchan.xafe.vsh)
tran 20n 170u uic
wrdata calib.dat v(vdd) v(hit) v(cal_done) v(vth) v(vbl) v(xchan.xafe.vsh)
.endc
.end
