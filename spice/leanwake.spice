* leanwake: 433.92 MHz OOK wake-up receiver macro (hand-written top level).
* Pins as architecture.md's pin table; buses written bit by bit, MSB first.
*
* Signal path: RFIN -> lw_detpair (detector and replica) -> lw_bbamp (x40) -> lw_gain2 (x10)
* -> lw_slicer (StrongARM, 6-bit trim) -> lw_cal (logic) -> DOUT.
* lw_cal runs in ngspice's d_cosim (Icarus, build/rtl/lw_cal_cosim.vvp from `make rtl`). Its
* adc_bridges read the slicer's decision and the macro's digital inputs at half the supply; its
* dac_bridges (0 V to the corner's vdd, 2 ns edges) drive the analog
* blocks' own input inverters and the macro's digital outputs. d_cosim draws no supply current,
* so the logic's power is not in this netlist (DR-9).
.subckt leanwake RFIN IBIAS SPEED CLK RST_N MARGIN5 MARGIN4 MARGIN3 MARGIN2 MARGIN1 MARGIN0
+ DOUT READY CAL_FAIL OVERLOAD NULL5 NULL4 NULL3 NULL2 NULL1 NULL0 VDDA VSSA VDDD VSSD

* Bias: 100 nA IBIAS in; mirror gates, VG, VCM1, VCM2, and the detector's reference line.
xbias VDDA VSSA IBIAS vbn vbnc vbp vbpc vg vcm1 vcm2 ibdet lw_bias

* Detector and replica (the 300 ohm termination and the coupling MIM are inside).
xdet VDDA VSSA RFIN vg ibdet settle_det det_out rep_out lw_detpair

* Baseband amplifier: out1 = VCM1 - 40 (det_out - rep_out); load bank set by speed_f.
xbb VDDA VSSA det_out rep_out out1 out1 vcm1 vbn vbnc vbp vbpc settle_1 speed_f lw_bbamp

* Second stage: out2 = VCM2 - 10 (out1 - its idle level).
xg2 VDDA VSSA out1 out2 vcm2 vbn vbnc vbp vbpc settle_2 lw_gain2

* Slicer: decides out2 against VCM2 plus the trimmed threshold on each rising CLK.
xsl VDDD VSSD out2 vcm2 CLK trim5 trim4 trim3 trim2 trim1 trim0 dec lw_slicer

* lw_cal: the calibration and supervision logic.
acal_in [CLK RST_N SPEED MARGIN5 MARGIN4 MARGIN3 MARGIN2 MARGIN1 MARGIN0 dec]
+ [d_clk d_rst d_spd d_m5 d_m4 d_m3 d_m2 d_m1 d_m0 d_dec] lw_cal_in
acal [d_clk d_rst d_spd d_m5 d_m4 d_m3 d_m2 d_m1 d_m0 d_dec]
+ [d_t5_n d_t4_n d_t3_n d_t2_n d_t1_n d_t0_n d_sdet_n d_s1_n d_s2_n d_sf_n d_rdy d_cf d_ovl d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_dout] lw_cal_logic
* The lines whose reset level is high come inverted from the logic's glue and are inverted back here
* (out_low at vdd), so that the DC point, taken before the logic has run, is the macro in reset.
acal_hi [d_t5_n d_t4_n d_t3_n d_t2_n d_t1_n d_t0_n d_sdet_n d_s1_n d_s2_n d_sf_n]
+ [trim5 trim4 trim3 trim2 trim1 trim0 settle_det settle_1 settle_2 speed_f] lw_cal_out_hi
acal_lo [d_rdy d_cf d_ovl d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_dout]
+ [READY CAL_FAIL OVERLOAD NULL5 NULL4 NULL3 NULL2 NULL1 NULL0 DOUT] lw_cal_out_lo
.ends leanwake

.model lw_cal_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-10 fall_delay=1e-10)
.model lw_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lw_cal_cosim.vvp"] delay=1e-9
.model lw_cal_out_hi dac_bridge(out_low={vdd} out_high=0 out_undef={vdd} input_load=1e-12 t_rise=2e-9 t_fall=2e-9)
.model lw_cal_out_lo dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1e-12 t_rise=2e-9 t_fall=2e-9)
