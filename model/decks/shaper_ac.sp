Argrim model extraction: shaper transfer in the front end
.include ${header}
.include ${netlist}
.include ${root}/netlist/argrim_afe.spice
.include ${root}/model/decks/fixture.spice
cdet in 0 1p
ileak in 0 {leak}
.param leak=3n

* Front end with an AC charge current at the detector
xafe vdd 0 in test iref vbl vth rst pkd_rst cal t0 t1 t2 t3 t4 cmp pkd_out argrim_afe
ccmp cmp 0 5f
cpkd pkd_out 0 2p
isig in 0 dc 0 ac 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
wrdata shaper_op v(xafe.vsh) v(vbl)
ac dec 20 1k 10meg
wrdata shaper_ac v(xafe.vcsa) v(xafe.vhp) v(xafe.vsh)
.endc
.end
