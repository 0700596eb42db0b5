* Argrim channel
* The deck that uses this channel defines the d_cosim model sar_cal_model, because its library path holds $ROOT.

.include argrim_afe.spice

.model sar_to_digital adc_bridge in_low={vdd / 2} in_high={vdd / 2}
.model sar_to_analog dac_bridge out_low=0 out_high={vdd}

.subckt argrim_channel VDD VSS IN TEST IREF VBL VTH CLK RSTN PKD_RST HIT PKD_OUT CAL_DONE

* Front end
xafe VDD VSS IN TEST IREF VBL VTH rst pkd_rst cal t0 t1 t2 t3 t4 cmp PKD_OUT argrim_afe

* Peak reset and hit into the standard-cell domain
xpkr PKD_RST VSS VSS VDD VDD pkd_rst sky130_fd_sc_hd__buf_1
xhit cmp VSS VSS VDD VDD HIT sky130_fd_sc_hd__buf_2

* Calibration logic
* d_cosim lists a vector MSB first: {hit, rstn, clk} in, {fe_rst, done, cal, trim[4:0]} out.
ain [HIT RSTN CLK] [hit_d rstn_d clk_d] sar_to_digital
asar [hit_d rstn_d clk_d] [fe_rst_d done_d cal_d t4_d t3_d t2_d t1_d t0_d] sar_cal_model
aout [fe_rst_d done_d cal_d t4_d t3_d t2_d t1_d t0_d] [fe_rst_a done_a cal_a t4_a t3_a t2_a t1_a t0_a] sar_to_analog

* Buffer the logic outputs, because bridge edges are 1 ns
xrst fe_rst_a VSS VSS VDD VDD rst sky130_fd_sc_hd__buf_2
xdone done_a VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_2
xcal cal_a VSS VSS VDD VDD cal sky130_fd_sc_hd__buf_1
xt4 t4_a VSS VSS VDD VDD t4 sky130_fd_sc_hd__buf_1
xt3 t3_a VSS VSS VDD VDD t3 sky130_fd_sc_hd__buf_1
xt2 t2_a VSS VSS VDD VDD t2 sky130_fd_sc_hd__buf_1
xt1 t1_a VSS VSS VDD VDD t1 sky130_fd_sc_hd__buf_1
xt0 t0_a VSS VSS VDD VDD t0 sky130_fd_sc_hd__buf_1

* Wire estimates of the control lines
cw_rst rst VSS 30f
cw_cal cal VSS 10f
cw_cmp cmp VSS 10f
.ends argrim_channel
