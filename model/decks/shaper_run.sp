Argrim model extraction: shaper
.include ${header}
.include ${netlist}
.include ${root}/model/decks/fixture.spice
.param leak=0 level=${level} step=${step}

* Shaper driven by a step at its input
xbias vdd 0 iref ib_hp ib_int ib_cmp ib_pkd vbp_tail vbn_fold vbn_casc vref ibk vbn_filt_tail vbn_filt_fold bias
vstep vin 0 pwl(0 {level} 5u {level} 5.01u {level + step})
xhp vdd 0 vin vhp vhp vbl ib_hp rst shaper_hp
xint vdd 0 vhp vsh vbl ib_int rst shaper_int
cw_vsh vsh 0 35f
xcmp vdd 0 vsh vth vbl cal t0 t1 t2 t3 t4 cmp ib_cmp comparator
xpkd vdd 0 vsh pkd_out pkd_rst vbl ib_pkd hold hold peak_detector
cpkd pkd_out 0 2p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vin) v(vhp) v(vsh) v(vbl)
tran 2n 15u
wrdata shaper_step v(vin) v(vhp) v(vsh) v(vbl)
.endc
.end
