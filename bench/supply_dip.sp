Argrim front end through a supply dip
.include ../netlist/argrim_afe.spice
.include afe_fixture.spice

.param vdd=1.8 vth_above=45m
.param leak=10n dip=1.0

* Supply ramp, then a dip to 1.0 V for 20 us at 300 us
vdd vdd 0 pwl(0 0 10u {vdd} 300u {vdd} 301u {dip} 321u {dip} 322u {vdd})

* Front-end reset as the logic drives it: 32 cycles after the ramp, and from the dip to 82 us after the supply returns
vrst rsts 0 pwl(0 0 10u {vdd} 42u {vdd} 42.005u 0 300u 0 300.005u {vdd} 301u {dip} 321u {dip} 322u {vdd} 404u {vdd} 404.005u 0)
rrst rsts rst 50
rpkr vdd pkd_rst 50
rtest vdd test 50
rt4 vdd t4 50
rt0 t0 0 50
rt1 t1 0 50
rt2 t2 0 50
rt3 t3 0 50
rcal cal 0 50
ileak in 0 {leak}

* 10 fC before the dip and at the end
isig in 0 pwl(0 0 200u 0 200.001u 1u 200.01u 1u 200.011u 0 1800u 0 1800.001u 1u 1800.01u 1u 1800.011u 0)

.control
set num_threads=1
tran 20n 2m 0 100n uic

* Gain before and after, and the CSA level against its level before the dip
meas tran base_before avg v(xafe.vsh) from=199u to=200u
meas tran peak_before max v(xafe.vsh) from=200u to=210u
meas tran base_after avg v(xafe.vsh) from=1799u to=1800u
meas tran peak_after max v(xafe.vsh) from=1800u to=1810u
meas tran vcsa_before avg v(xafe.vcsa) from=280u to=300u
meas tran vcsa_1ms avg v(xafe.vcsa) from=1000u to=1100u
meas tran vcsa_end avg v(xafe.vcsa) from=1700u to=1790u
let gain_before = (peak_before - base_before) * 100
let gain_after = (peak_after - base_after) * 100
let shift_1ms = abs(vcsa_1ms - vcsa_before) * 1000
let shift_end = abs(vcsa_end - vcsa_before) * 1000
echo "gain_before_mv_fc = $&gain_before"
echo "gain_after_mv_fc = $&gain_after"
echo "shift_1ms_mv = $&shift_1ms"
echo "shift_end_mv = $&shift_end"
.endc
.end
