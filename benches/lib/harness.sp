* leanwake bench harness
.include $ROOT/spice/leanwake.spice
.csparam vddc={vdd}

* supplies through 10 ohm, ramped over t_ramp when s0 is 0
* IBIAS is fed from the analog supply, so the listening power counts it.
vdda_src vdda_s 0 pwl(0 {s0*vdd} {t_ramp} {vdd})
rvdda vdda_s vdda 10
vddd_src vddd_s 0 pwl(0 {s0*vdd} {t_ramp} {vdd})
rvddd vddd_s vddd 10
vssa_src vssa_s 0 0
rvssa vssa_s vssa 10
vssd_src vssd_s 0 0
rvssd vssd_s vssd 10
iibias vdda_s ibias pwl(0 {s0*100n} {t_ramp} 100n)

* 300 ohm generator behind the deck's rf_emf
rrf_src rf_emf rfin 300

* 800 kHz clock through 50 ohm
vclk_src clk_s 0 pulse(0 {vdd} 0.3125u 2n 2n 0.623u 1.25u)
rclk clk_s clk 50

* Time-step guard with 1 ns points from 1 ns before to 17 ns after each rising CLK edge. One long
* step across the slicer's regeneration moved a decision near the threshold by up to 1 mV.
vbrk brk 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0 5n 0 6n 0 7n 0 8n 0 9n 0 10n 0 11n 0 12n 0 13n 0 14n 0 15n 0 16n 0 17n 0 18n 0 1250n 0) r=0 td=311.5n
rbrk brk 0 1meg

* RST_N, SPEED and MARGIN through 1 kohm
* RST_N rises at t_rst, and SPEED steps from speed to speed2 at t_spd.
vrst_src rst_s 0 pwl(0 0 {t_rst} 0 {t_rst+2n} {vdd})
rrst rst_s rst_n 1k
vspd_src spd_s 0 pwl(0 {speed*vdd} {t_spd} {speed*vdd} {t_spd+2n} {speed2*vdd})
rspd spd_s spd 1k
vm5 m5_s 0 {m5*vdd}
rm5 m5_s m5 1k
vm4 m4_s 0 {m4*vdd}
rm4 m4_s m4 1k
vm3 m3_s 0 {m3*vdd}
rm3 m3_s m3 1k
vm2 m2_s 0 {m2*vdd}
rm2 m2_s m2 1k
vm1 m1_s 0 {m1*vdd}
rm1 m1_s m1 1k
vm0 m0_s 0 {m0*vdd}
rm0 m0_s m0 1k

* the macro
xlw rfin ibias spd clk rst_n m5 m4 m3 m2 m1 m0 dout ready cal_fail overload
+ null5 null4 null3 null2 null1 null0 vdda vssa vddd vssd leanwake

* The slicer's output latch holds its state with the clock low, so a DC point finds it at its metastable
* balance (both sides near vdd/2). The DC point is taken with it held at DOUT low, the state after reset.
.ic v(xlw.xsl.sq)=0 v(xlw.xsl.sqb)={s0*vdd}
