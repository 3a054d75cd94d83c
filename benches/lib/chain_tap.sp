* leanwake's wiring with a test source at the detector output (for the null bench).
* The same instances and nets as spice/leanwake.spice, with the source vtap (node tap_ctl sets its value,
* 1 V there = 1 V here) in series between the detector's output and the bbamp's inverting input, so a bench
* can add a known detector-referred signal. tests/test_netlists.py checks that the two netlists agree.
.subckt leanwake_tap RFIN IBIAS SPEED CLK RST_N MARGIN5 MARGIN4 MARGIN3 MARGIN2 MARGIN1 MARGIN0
+ DOUT READY CAL_FAIL OVERLOAD NULL5 NULL4 NULL3 NULL2 NULL1 NULL0 VDDA VSSA VDDD VSSD TAP_CTL
xbias VDDA VSSA IBIAS vbn vbnc vbp vbpc vg vcm1 vcm2 ibdet lw_bias
xdet VDDA VSSA RFIN vg ibdet settle_det det_out rep_out lw_detpair
etap det_in det_out TAP_CTL 0 1
xbb VDDA VSSA det_in rep_out out1 vcm1 vbn vbnc vbp vbpc settle_1 speed_f lw_bbamp
xg2 VDDA VSSA out1 out2 vcm2 vbn vbnc vbp vbpc settle_2 lw_gain2
xsl VDDD VSSD out2 vcm2 CLK trim5 trim4 trim3 trim2 trim1 trim0 dec lw_slicer
acal_in [CLK RST_N SPEED MARGIN5 MARGIN4 MARGIN3 MARGIN2 MARGIN1 MARGIN0 dec]
+ [d_clk d_rst d_spd d_m5 d_m4 d_m3 d_m2 d_m1 d_m0 d_dec] lw_cal_in
acal [d_clk d_rst d_spd d_m5 d_m4 d_m3 d_m2 d_m1 d_m0 d_dec]
+ [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_sdet d_s1 d_s2 d_sf d_rdy d_cf d_ovl d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_dout] lw_cal_logic
acal_out [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_sdet d_s1 d_s2 d_sf d_rdy d_cf d_ovl d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_dout]
+ [trim5 trim4 trim3 trim2 trim1 trim0 settle_det settle_1 settle_2 speed_f READY CAL_FAIL OVERLOAD
+ NULL5 NULL4 NULL3 NULL2 NULL1 NULL0 DOUT] lw_cal_out
.ends leanwake_tap
