Argrim comparator threshold crossings

.param vdd=1.8 level=0.82

* Supply, bias current and baseline
vdd vdd 0 {vdd}
* IB: the 1 uA that the bias block delivers with 1 uA into IREF, from an ideal source
iib 0 ib 1u
vbls bls 0 0.8
rbl bls vbl 10k

* Threshold from the array periphery
vths ths 0 {level}
rth ths vth 10k

* Input through the shaper's output resistance
* A 2 mV/us ramp up and down across the threshold, as near the top of a pulse that just crosses it,
* then a 300 mV/us pulse-like ramp each way. The holds leave room for the output delay.
vin ins 0 pwl(0 {level - 0.06} 2u {level - 0.06} 62u {level + 0.06} 66u {level + 0.06} 126u {level - 0.06}
+ 130u {level - 0.06} 130.4u {level + 0.06} 136u {level + 0.06} 136.4u {level - 0.06} 142u {level - 0.06})
rin ins in 10k

* Calibration low, code 16
vcal cal 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}

* Comparator and its load
xcmp vdd 0 in vth vbl cal t0 t1 t2 t3 t4 out ib comparator
xload out 0 0 vdd vdd out_b sky130_fd_sc_hd__inv_1
cload out_b 0 20f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(ins) v(out) v(ths)
foreach level 0.82 0.845 1.05 1.15 1.25
  alterparam level = $level
  reset
  tran 10n 142u
  wrdata threshold_$level v(ins) v(out) v(ths)
end
.endc
.end
