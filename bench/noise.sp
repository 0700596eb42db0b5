Argrim equivalent noise charge
.include ../netlist/argrim_afe.spice
.include afe_fixture.spice
.include afe_static.spice

.param vdd=1.8 vth_above=45m rst_level=0 pkd_rst_level=0 cal_level=0 code=16
.param leak=3n

* Leakage with its shot noise
* A bench diode held at 27 C carries the leakage and a current-controlled source copies it out of IN,
* because an ideal current source is silent in .noise.
vdiode dba 0 {1.0 * 0.0258642 * ln(leak / 1e-14)}
ddet dba dbk dshot temp=27
vdsense dbk 0 0
fleak in 0 vdsense 1
.model dshot d(is=1e-14 n=1)

* Charge pulse of 1 fC for the gain
isig in 0 dc 0 ac 1 pwl(0 0 5u 0 5.001u 0.1u 5.01u 0.1u 5.011u 0)

* The operating point the channel holds after power-up, as in tran.sp; .nodeset releases once op converges
.nodeset v(xafe.vcsa)=0.65 v(xafe.xkrum.h)=0.65

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
print i(vdsense)
noise v(xafe.vsh) isig dec 20 100 100meg 1
setplot noise1
wrdata noise.dat onoise_spectrum
setplot noise2
print all
save v(xafe.vsh)
tran 2n 20u
wrdata pulse.dat v(xafe.vsh)
.endc
.end
