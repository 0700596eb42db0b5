* Argrim analog front end
* The leaf cells come from their xschem netlists in build/xschem, which signoff supplies.

.subckt argrim_afe VDD VSS IN TEST IREF VBL VTH RST PKD_RST CAL T0 T1 T2 T3 T4 CMP PKD_OUT

* Bias
xbias VDD VSS IREF ib_hp ib_int ib_cmp ib_pkd vbp_tail vbn_fold vbn_casc vref ibk vbn_filt_tail vbn_filt_fold RST bias

* Charge amplifier and its DC feedback
xcsa VDD VSS IN vcsa vcsa TEST RST vbp_tail vbn_fold vbn_casc vref vbn_filt_tail vbn_filt_fold csa
xkrum VDD VSS IN vcsa vref ibk RST krummenacher

* Shaper
xhp VDD VSS vcsa vhp vhp VBL ib_hp RST shaper_hp
xint VDD VSS vhp vsh VBL ib_int RST shaper_int

* Threshold and peak
xcmp VDD VSS vsh VTH VBL CAL T0 T1 T2 T3 T4 CMP ib_cmp comparator
xpkd VDD VSS vsh PKD_OUT PKD_RST ib_pkd hold hold peak_detector

* Pad and wire estimates
* The bump pad is 150 fF. Signal nets are about 150 um of metal 2 at 0.1 to 0.2 fF/um, and each bias
* line runs about 200 um across the pixel.
cpad IN VSS 150f
cw_vcsa vcsa VSS 25f
cw_vhp vhp VSS 20f
cw_vsh vsh VSS 35f
cw_hold hold VSS 5f
cw_ib_hp ib_hp VSS 30f
cw_ib_int ib_int VSS 30f
cw_ib_cmp ib_cmp VSS 30f
cw_ib_pkd ib_pkd VSS 30f
cw_vref vref VSS 30f
.ends argrim_afe
