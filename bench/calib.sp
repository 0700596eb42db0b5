Argrim threshold calibration
.include ../netlist/argrim_channel.spice
.include channel_fixture.spice

.param vdd=1.8 release=60u leak=3n

* Reset low through the ramp, released at 60 us
vrstn rstns 0 pwl(0 0 {release} 0 {release + 5n} {vdd})
rrstn rstns rstn 50

* Threshold ramps: before calibration in reset, then down and up across the baseline after it
vths vths 0 pwl(0 0.9 20u 0.9 56u 0.7 60u 0.82 145u 0.82 157u 0.78 169u 0.82)
rth vths vth 10k

* Peak detector held in reset, test input quiet
vpkr pkrs 0 pwl(0 0 10u {vdd})
rpkr pkrs pkd_rst 50
vtest tests 0 pwl(0 0 10u {vdd})
rtest tests test 50

* Detector pulse of 10 fC at 172 us for the gain
isig in 0 pwl(0 0 172u 0 172.001u 1u 172.01u 1u 172.011u 0)

.control
set num_threads=1
* A 20 ns step limit keeps the deck near 90 s of CPU and moves no figure by more than 0.1%.
set wr_vecnames
set wr_singlescale
save v(vdd) v(hit) v(cal_done) v(xchan.cal) v(vth) v(vbl) v(xchan.xafe.vsh)
tran 20n 180u uic
wrdata calib.dat v(vdd) v(hit) v(cal_done) v(xchan.cal) v(vth) v(vbl) v(xchan.xafe.vsh)
.endc
.end
