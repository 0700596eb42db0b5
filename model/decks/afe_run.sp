Argrim model comparison: front end on transistors
.include ${header}
.include ${netlist}
.include ${root}/netlist/argrim_afe.spice
.include ${root}/model/decks/fixture.spice
cdet in 0 1p
ileak in 0 {leak}
.param leak=3n

* Front end with a 10 fC detector pulse
xafe vdd 0 in test iref vbl vth rst pkd_rst cal t0 t1 t2 t3 t4 cmp pkd_out argrim_afe
ccmp cmp 0 5f
cpkd pkd_out 0 2p
isig in 0 pwl(0 0 5u 0 5.001u 1u 5.01u 1u 5.011u 0)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(xafe.vsh)
tran 5n 15u
wrdata afe_pulse v(xafe.vsh)
.endc
.end
