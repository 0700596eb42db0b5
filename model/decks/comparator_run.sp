Argrim model extraction: comparator threshold
.include ${header}
.include ${netlist}
.include ${root}/model/decks/fixture.spice
.param leak=0

* Comparator with its trim bits, and an input ramp up and down across the whole trim range
xbias vdd 0 iref ib_hp ib_int ib_cmp ib_pkd vbp_tail vbn_fold vbn_casc vref ibk vbn_filt_tail vbn_filt_fold 0 bias
vin vins 0 pwl(0 0.735 2u 0.735 13u 0.955 24u 0.735)
rin vins vsh 10k
xcmp vdd 0 vsh vth vbl cal b0 b1 b2 b3 b4 cmp ib_cmp comparator
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 {vdd}
ccmp cmp 0 5f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vsh) v(cmp) v(vdd)
op
let supply_now = v(vdd)
set supply = $&supply_now
tran 10n 24u
wrdata trip_16 v(vsh) v(cmp)
alter vb4 dc = 0
tran 10n 24u
wrdata trip_0 v(vsh) v(cmp)
alter vb0 dc = $supply
alter vb1 dc = $supply
alter vb2 dc = $supply
alter vb3 dc = $supply
alter vb4 dc = $supply
tran 10n 24u
wrdata trip_31 v(vsh) v(cmp)
.endc
.end
