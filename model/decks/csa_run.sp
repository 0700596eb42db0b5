Argrim model extraction: charge amplifier
.include ${header}
.include ${netlist}
.include ${root}/model/decks/fixture.spice
cdet in 0 1p
ileak in 0 {leak}
.param leak=3n

* Charge amplifier and compensator, loaded by the shaper
xbias vdd 0 iref ib_hp ib_int ib_cmp ib_pkd vbp_tail vbn_fold vbn_casc vref ibk vbn_filt_tail vbn_filt_fold rst bias
xcsa vdd 0 in vcsa vcsa test rst vbp_tail vbn_fold vbn_casc vref vbn_filt_tail vbn_filt_fold csa
xkrum vdd 0 in vcsa vref ibk rst krummenacher
cpad in 0 150f
xhp vdd 0 vcsa vhp vhp vbl ib_hp rst shaper_hp
xint vdd 0 vhp vsh vbl ib_int rst shaper_int

* Collected charge of 10 fC
isig in 0 pwl(0 0 5u 0 5.001u 1u 5.01u 1u 5.011u 0)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vcsa)
tran 5n 30u
wrdata csa_pulse v(vcsa)
alter ileak dc=0
op
wrdata csa_leak0 v(vcsa)
alter ileak dc=10n
op
wrdata csa_leak10 v(vcsa)
.endc
.end
