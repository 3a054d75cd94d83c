leanwake null: residual null error after the calibration, referred to the detector output
* Row R5 (transistors, every corner, 20 fixed mismatch seeds), with untrimmed_uv and drift_uv (DR-4, DR-6).
* The macro's wiring (benches/lib/chain_tap.sp) with a test source at the detector output. lw_cal (d_cosim)
* calibrates with MARGIN = 0 on a quiet input, so its listening code is NULL itself. From READY on, the
* test source runs three triangles (times since READY, from a bench integrator of READY):
*   T1   4..44 us, -12 -> +12 -> -12 uV (1.2 uV/us), MARGIN 0: the threshold at NULL (the residual)
*   T2  54..99 us, -4 -> +50 -> -4 uV (2.4 uV/us), MARGIN 4: the threshold 4 codes up (the code's step)
*   T3 502..542 us, as T1, MARGIN 0 again: the threshold 500 us after READY (the drift)
* Each threshold is the mean of the test voltage at DOUT's rise and at its fall within the triangle,
* which cancels the chain's lag; no run of ones lasts 32 clocks, so the overload watch stays quiet.
* The bench's post (leanwake/nullmeas.py) prints residual_uv, untrimmed_uv (the threshold at the trim's
* zero-imbalance code 18, from the residual and the measured step), drift_uv, lsb_uv and null_code.
* The transient is noiseless: the noise-limited spread is the logic bench's and the model's (DR-5).
.param mc_mm_switch=1
.param t_rst=10u
.include $ROOT/spice/leanwake.spice
.include $ROOT/benches/lib/chain_tap.sp

vdda_src vdda_s 0 {vdd}
rvdda vdda_s vdda 10
vddd_src vddd_s 0 {vdd}
rvddd vddd_s vddd 10
rvssa vssa 0 10
rvssd vssd 0 10
iibias vdda_s ibias 100n
rrf rfin 0 300
vclk_src clk_s 0 pulse(0 {vdd} 0.3125u 2n 2n 0.623u 1.25u)
rclk clk_s clk 50
vrst_src rst_s 0 pwl(0 0 {t_rst} 0 {t_rst+2n} {vdd})
rrst rst_s rst_n 1k
rspd vdda_s spd 1k

* Time since READY, in volts = microseconds (an ideal bench integrator).
bint 0 trx I = 1e-12 * u(v(ready) - 0.5*{vdd}) * 1e6
cint trx 0 1p
* MARGIN: 0, then 4 (bit 2) from 50 to 498 us after READY.
bm2 m2_s 0 V = {vdd} * u(v(trx) - 50) * u(498 - v(trx))
rm2 m2_s m2 1k
* The test source (1 V at tap_ctl = 1 V in series with the detector output).
btap tap_ctl 0 V = 1e-6 * pwl(v(trx), -1, 0, 0, 0, 0.001, -12, 4, -12, 24, 12, 44, -12, 48, -12, 49, -4,
+ 54, -4, 76.5, 50, 99, -4, 100, 0, 498, 0, 498.001, -12, 502, -12, 522, 12, 542, -12, 600, -12)

xlw rfin ibias spd clk rst_n 0 0 0 m2 0 0 dout ready cal_fail overload
+ n5 n4 n3 n2 n1 n0 vdda vssa vddd vssd tap_ctl leanwake_tap

.save v(dout) v(ready) v(tap_ctl) v(n5) v(n4) v(n3) v(n2) v(n1) v(n0) v(cal_fail)
.control
set num_threads=1
tran 0.25u 1300u
linearize
let tap_uv = v(tap_ctl) * 1e6
wrdata null.txt v(dout) v(ready) tap_uv v(n5) v(n4) v(n3) v(n2) v(n1) v(n0) v(cal_fail)
.endc
.end
