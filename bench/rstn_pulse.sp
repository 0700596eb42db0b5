Argrim channel reset pulse during operation
.include ../netlist/argrim_channel.spice
.include channel_fixture.spice

.param vdd=1.8 release=60u leak=3n
.param pulse_at=143u pulse_width=0.2u

* Reset low through the ramp, released at 60 us, then pulsed low between two clock edges
vrstn rstns 0 pwl(0 0 {release} 0 {release + 5n} {vdd}
+ {pulse_at} {vdd} {pulse_at + 5n} 0 {pulse_at + pulse_width} 0 {pulse_at + pulse_width + 5n} {vdd})
rrstn rstns rstn 50

* Threshold 45 mV above the baseline, peak detector held in reset, test input quiet
vths vths 0 {0.8 + 45m}
rth vths vth 10k
vpkr pkrs 0 pwl(0 0 10u {vdd})
rpkr pkrs pkd_rst 50
vtest tests 0 pwl(0 0 10u {vdd})
rtest tests test 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* The run ends 5.5 us after the second calibration, which finishes 81.5 us after the pulse.
save v(vdd) v(rstn) v(cal_done) v(xchan.rst) v(xchan.xafe.vcsa) v(xchan.t0) v(xchan.t1) v(xchan.t2) v(xchan.t3) v(xchan.t4)
tran 20n 230u uic
wrdata rstn_pulse.dat v(vdd) v(rstn) v(cal_done) v(xchan.rst) v(xchan.xafe.vcsa) v(xchan.t0) v(xchan.t1) v(xchan.t2) v(xchan.t3) v(xchan.t4)
.endc
.end
