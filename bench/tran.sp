Argrim charge gain and peaking time
.include ../netlist/argrim_afe.spice
.include afe_fixture.spice
.include afe_static.spice

.param vdd=1.8 vth_above=45m rst_level=0 pkd_rst_level=0 cal_level=0 code=16
.param leak=3n

* Detector leakage and charge pulses of 1, 10 and 30 fC (10 ns each)
ileak in 0 {leak}
isig in 0 pwl(0 0 5u 0 5.001u 0.1u 5.01u 0.1u 5.011u 0
+ 25u 0 25.001u 1u 25.01u 1u 25.011u 0
+ 45u 0 45.001u 3u 45.01u 3u 45.011u 0)

* The operating point the channel holds after power-up, with the CSA output and the compensator's hold
* node H near their levels. Without the guess ngspice's op can stop at ss, 1.7 V, 0 C with the passives
* low on a point where the CSA output sits near 0.15 V and returns to its level only after 0.8 ms;
* .nodeset releases once the solution converges.
.nodeset v(xafe.vcsa)=0.65 v(xafe.xkrum.h)=0.65

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(xafe.vcsa) v(xafe.vhp) v(xafe.vsh) @isig[current]
tran 5n 65u
wrdata tran.dat v(xafe.vcsa) v(xafe.vhp) v(xafe.vsh) @isig[current]
op
show m : vds vdsat id
.endc
.end
