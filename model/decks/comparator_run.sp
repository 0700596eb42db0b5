Argrim model extraction: comparator threshold
.include ${header}
.include ${netlist}
.include ${root}/model/decks/fixture.spice
.param leak=0 code=16

* Comparator with the trim code set by its bits
xbias vdd 0 iref ib_hp ib_int ib_cmp ib_pkd vbp_tail vbn_fold vbn_casc vref ibk vbn_filt_tail vbn_filt_fold bias
vin vins 0 0.845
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
op
let supply_now = v(vdd)
set supply = $&supply_now
dc vin 0.76 0.93 0.25m
wrdata trip_16 v(cmp)
alter vb4 dc = 0
dc vin 0.70 0.87 0.25m
wrdata trip_0 v(cmp)
alter vb0 dc = $supply
alter vb1 dc = $supply
alter vb2 dc = $supply
alter vb3 dc = $supply
alter vb4 dc = $supply
dc vin 0.82 0.99 0.25m
wrdata trip_31 v(cmp)
.endc
.end
