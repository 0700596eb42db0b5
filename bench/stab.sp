Argrim loop gains of the CSA, the shaper and the peak detector

.param vdd=1.8 leak=3n

* Supply and references
vdd vdd 0 {vdd}
* IREF: the datasheet's 1 uA into the pin, from an ideal source
iref 0 iref 1u
vbls vbls 0 0.8
rbl vbls vbl 10k
rrst rst 0 50
rpkr pkd_rst 0 50

* Detector, pad and leakage
cdet in 0 1p
cpad in 0 150f
ileak in 0 {leak}
icin 0 in dc 0 ac 0

* Front end with each loop broken by a probe
* Each probe's voltage source has its + node on the load side, and its current source drives that node.
xbias vdd 0 iref ib_hp ib_int ib_cmp ib_pkd vbp_tail vbn_fold vbn_casc vref ibk vbn_filt_tail vbn_filt_fold rst bias
xcsa vdd 0 in csa_drive csa_load test rst vbp_tail vbn_fold vbn_casc vref vbn_filt_tail vbn_filt_fold csa
xkrum vdd 0 in csa_load vref ibk rst krummenacher
vprobe_csa csa_load csa_drive dc 0 ac 1
iprobe_csa 0 csa_load dc 0 ac 0
rtest test vdd 50
cw_vcsa csa_load 0 25f
* The shaper's planned 4 pF input capacitor, held at its amplifier's virtual ground
cchp csa_load 0 4p

xhp vdd 0 csa_load shaper_drive shaper_load vbl ib_hp rst shaper_hp
vprobe_shaper shaper_load shaper_drive dc 0 ac 1
iprobe_shaper 0 shaper_load dc 0 ac 0
cw_vhp shaper_load 0 20f
xint vdd 0 shaper_load vsh vbl ib_int rst shaper_int
cw_vsh vsh 0 35f

* The tracking loop has gain only while the charging device conducts, so a sink stands for the tracking current.
* Every tracking phase ends at a few nanoamperes near the peak, so the sink is swept from 5 nA to 500 nA.
xpkd vdd 0 vsh pkd_out pkd_rst ib_pkd pkd_drive pkd_load peak_detector
vprobe_pkd pkd_load pkd_drive dc 0 ac 0
iprobe_pkd 0 pkd_load dc 0 ac 0
.param sink=50n
isink pkd_drive 0 {sink}
cpkd pkd_out 0 2p

* Comparator as the load on vsh
rth vth vbl 10k
xcmp vdd 0 vsh vth vbl cal t0 t1 t2 t3 t4 cmp ib_cmp comparator
rcal cal 0 50
rt0 t0 0 50
rt1 t1 0 50
rt2 t2 0 50
rt3 t3 0 50
rt4 t4 vdd 50
xload cmp 0 0 vdd vdd cmp_b sky130_fd_sc_hd__inv_1
ccmp cmp_b 0 20f

* The operating point the channel holds after power-up, with the CSA output and the compensator's hold
* node H near their levels. Without the guess ngspice's op can stop at ss_cold with a 5 nA sink on a
* point where the CSA output sits near 0.15 V; .nodeset releases once op converges.
.nodeset v(csa_load)=0.65 v(xkrum.h)=0.65

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
ac dec 20 10 1g
wrdata stab_csa_v v(csa_load)
wrdata stab_shaper_v v(shaper_load)
alter @vprobe_csa[acmag] = 0
alter @vprobe_shaper[acmag] = 0
alter @iprobe_csa[acmag] = 1
alter @iprobe_shaper[acmag] = 1
ac dec 20 10 1g
wrdata stab_csa_i i(vprobe_csa)
wrdata stab_shaper_i i(vprobe_shaper)
alter @iprobe_csa[acmag] = 0
alter @iprobe_shaper[acmag] = 0

* Input impedance with the loops closed, for the input capacitance
alter @icin[acmag] = 1
ac dec 20 10 1g
wrdata stab_cin v(in)

* CSA output against a current at IN, for the compensator's slow loop
ac dec 20 0.1 1meg
wrdata stab_slow v(csa_load)

* Tracking loop at each sink current. Each sink starts from its own operating point under the
* .nodeset (alterparam and reset), so no sink's op starts from another's solution; reset restores
* the probes' AC sources, so the CSA and shaper probes are silenced again.
alterparam sink = 5n
reset
alter @vprobe_csa[acmag] = 0
alter @vprobe_shaper[acmag] = 0
alter @vprobe_pkd[acmag] = 1
alter @iprobe_pkd[acmag] = 0
ac dec 20 10 1g
wrdata stab_pkd_5na_v v(pkd_load)
alter @vprobe_pkd[acmag] = 0
alter @iprobe_pkd[acmag] = 1
ac dec 20 10 1g
wrdata stab_pkd_5na_i i(vprobe_pkd)

alterparam sink = 50n
reset
alter @vprobe_csa[acmag] = 0
alter @vprobe_shaper[acmag] = 0
alter @vprobe_pkd[acmag] = 1
alter @iprobe_pkd[acmag] = 0
ac dec 20 10 1g
wrdata stab_pkd_50na_v v(pkd_load)
alter @vprobe_pkd[acmag] = 0
alter @iprobe_pkd[acmag] = 1
ac dec 20 10 1g
wrdata stab_pkd_50na_i i(vprobe_pkd)

alterparam sink = 500n
reset
alter @vprobe_csa[acmag] = 0
alter @vprobe_shaper[acmag] = 0
alter @vprobe_pkd[acmag] = 1
alter @iprobe_pkd[acmag] = 0
ac dec 20 10 1g
wrdata stab_pkd_500na_v v(pkd_load)
alter @vprobe_pkd[acmag] = 0
alter @iprobe_pkd[acmag] = 1
ac dec 20 10 1g
wrdata stab_pkd_500na_i i(vprobe_pkd)
.endc
.end
