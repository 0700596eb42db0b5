Argrim comparator trim range

.param vdd=1.8 code=16 cal_level=0

* Supply, bias current and references
* VTH and VBL are equal here, so that the cal select adds only the half unit.
vdd vdd 0 {vdd}
* IB: the 1 uA that the bias block delivers with 1 uA into IREF, from an ideal source
iib 0 ib 1u
vrefs refs 0 0.8
rth refs vth 10k
rbl refs vbl 10k
* Input ramps up and down across the whole trim range at each code
* A ramp in a transient is used because every point of a DC sweep needed gmin stepping here.
vin ins 0 pwl(0 0.69 2u 0.69 13u 0.91 24u 0.69)
rin ins in 10k

* Controls through 50 ohm
vcal cals 0 {cal_level}
rcal cals cal 50
vt0 t0s 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
rt0 t0s t0 50
vt1 t1s 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
rt1 t1s t1 50
vt2 t2s 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
rt2 t2s t2 50
vt3 t3s 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
rt3 t3s t3 50
vt4 t4s 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
rt4 t4s t4 50

* Comparator and its load
xcmp vdd 0 in vth vbl cal t0 t1 t2 t3 t4 out ib comparator
xload out 0 0 vdd vdd out_b sky130_fd_sc_hd__inv_1
cload out_b 0 20f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(in) v(out) v(vdd)
op
let supply_now = v(vdd)
set supply = $&supply_now
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  tran 10n 24u
  wrdata trip_$code v(in) v(out)
end
alterparam code = 16
reset
alter vcal dc = $supply
tran 10n 24u
wrdata trip_cal v(in) v(out)
.endc
.end
