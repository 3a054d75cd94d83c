* leanwake 433.92 MHz OOK wake-up receiver macro
* buses bit by bit, MSB first
.subckt leanwake RFIN IBIAS SPEED CLK RST_N MARGIN5 MARGIN4 MARGIN3 MARGIN2 MARGIN1 MARGIN0
+ DOUT READY CAL_FAIL OVERLOAD NULL5 NULL4 NULL3 NULL2 NULL1 NULL0 VDDA VSSA VDDD VSSD

* bias
xbias VDDA VSSA IBIAS vbn vbnc vbp vbpc vg vcm1 vcm2 ibdet lw_bias

* detector and replica, termination inside
xdet VDDA VSSA RFIN vg ibdet settle_det det_out rep_out lw_detpair

* baseband amplifier, gain 40
xbb VDDA VSSA det_out rep_out out1 out1 vcm1 vbn vbnc vbp vbpc settle_1 speed_f lw_bbamp

* second stage, gain 10
xg2 VDDA VSSA out1 out2 vcm2 vbn vbnc vbp vbpc settle_2 settle_2r settle_1 lw_gain2

* slicer
xsl VDDD VSSD out2 vcm2 CLK trim5 trim4 trim3 trim2 trim1 trim0 dec lw_slicer

* calibration logic
* lw_cal runs in d_cosim, which draws no supply current, so the logic's power is not in this netlist.
* The bridge nodes must follow the port order of sim/lw_cal_cosim.sv, inputs first.
acal_in [CLK RST_N SPEED MARGIN5 MARGIN4 MARGIN3 MARGIN2 MARGIN1 MARGIN0 dec]
+ [d_clk d_rst d_spd d_m5 d_m4 d_m3 d_m2 d_m1 d_m0 d_dec] lw_cal_in
acal [d_clk d_rst d_spd d_m5 d_m4 d_m3 d_m2 d_m1 d_m0 d_dec]
+ [d_t5_n d_t4_n d_t3_n d_t2_n d_t1_n d_t0_n d_sdet_n d_s1_n d_s2_n d_s2r_n d_sf_n d_rdy d_cf d_ovl d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_dout] lw_cal_logic
* The lines whose reset level is high leave the logic inverted and are inverted back here (out_low at
* vdd), so that the DC point, taken before the logic has run, is the macro in reset.
acal_hi [d_t5_n d_t4_n d_t3_n d_t2_n d_t1_n d_t0_n d_sdet_n d_s1_n d_s2_n d_s2r_n d_sf_n]
+ [trim5_o trim4_o trim3_o trim2_o trim1_o trim0_o settle_det_o settle_1_o settle_2_o settle_2r_o speed_f_o] lw_cal_out_hi
* The lines into the analog blocks pass through 1 kohm, near a small logic cell's output resistance. A bridge
* straight onto gates is an ideal source whose branch current failed abstol over a femtosecond step (doc/failures.md).
rtrim5 trim5_o trim5 1k
rtrim4 trim4_o trim4 1k
rtrim3 trim3_o trim3 1k
rtrim2 trim2_o trim2 1k
rtrim1 trim1_o trim1 1k
rtrim0 trim0_o trim0 1k
rsettle_det settle_det_o settle_det 1k
rsettle_1 settle_1_o settle_1 1k
rsettle_2 settle_2_o settle_2 1k
rsettle_2r settle_2r_o settle_2r 1k
rspeed_f speed_f_o speed_f 1k
acal_lo [d_rdy d_cf d_ovl d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_dout]
+ [READY CAL_FAIL OVERLOAD NULL5 NULL4 NULL3 NULL2 NULL1 NULL0 DOUT] lw_cal_out_lo
.ends leanwake

.model lw_cal_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-10 fall_delay=1e-10)
* build/rtl/lw_cal_cosim.vvp comes from make rtl
.model lw_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lw_cal_cosim.vvp"] delay=1e-9
.model lw_cal_out_hi dac_bridge(out_low={vdd} out_high=0 out_undef={vdd} input_load=1e-12 t_rise=2e-9 t_fall=2e-9)
.model lw_cal_out_lo dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1e-12 t_rise=2e-9 t_fall=2e-9)
