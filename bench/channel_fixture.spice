* Argrim channel bench fixture

.model sar_cal_model d_cosim simulation="$ROOT/build/rtl/sar_cal_cosim.so"

* Supply ramp and references
vdd vdd 0 pwl(0 0 10u {vdd})
* IREF: the datasheet's 1 uA into the pin, from an ideal source
iref 0 iref 1u
vbls vbls 0 0.8
rbl vbls vbl 10k

* Clock from the start, rising half a cycle away from the reset release
vclk clks 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clks clk 50

* Detector and leakage
cdet in 0 1p
ileak in 0 {leak}

* Channel and its loads
xchan vdd 0 in test iref vbl vth clk rstn pkd_rst hit pkd_out cal_done argrim_channel
xhitload hit 0 0 vdd vdd hit_b sky130_fd_sc_hd__inv_1
chit hit_b 0 20f
xdoneload cal_done 0 0 vdd vdd done_b sky130_fd_sc_hd__inv_1
cdone done_b 0 20f
cpkd pkd_out 0 2p
