leanwake decode_6mv: Manchester 1001 at 6 mV peak, fast mode, after calibration
.param t_rst=10u speed=1 speed2=1 t_spd=1 s0=1 t_ramp=1u
.param m5=0 m4=0 m3=1 m2=1 m1=0 m0=0
.param t_burst=841.25u chip=10u vpk=6m
.include $ROOT/benches/lib/harness.sp

* chips 1 0 0 1 0 1 1 0, EMF twice the peak
venv env 0 pwl(0 0 {t_burst} 0 {t_burst+10n} 1 {t_burst+chip} 1 {t_burst+chip+10n} 0
+ {t_burst+3*chip} 0 {t_burst+3*chip+10n} 1 {t_burst+4*chip} 1 {t_burst+4*chip+10n} 0
+ {t_burst+5*chip} 0 {t_burst+5*chip+10n} 1 {t_burst+7*chip} 1 {t_burst+7*chip+10n} 0)
brf rf_emf 0 V = {2*vpk} * v(env) * sin(2*3.141592653589793*433.92e6*time)

* Keep reltol at 1e-6 and leave the carrier's step to the truncation-error control. At 3e-6
* Newton's error lifts the detector's rectified shift by 11 % (doc/failures.md).
.option reltol=1e-6
.save v(dout) v(ready) v(cal_fail) v(null5) v(null4) v(null3) v(null2) v(null1) v(null0) i(vdda_src) i(vddd_src)
.control
set num_threads=1
tran 0.25u 941.25u
* READY time and NULL code
meas tran t_ready when v(ready)=0.9 rise=1
let ready_time_us = t_ready * 1e6
print ready_time_us
meas tran null_b5 find v(null5) at=940u
meas tran null_b4 find v(null4) at=940u
meas tran null_b3 find v(null3) at=940u
meas tran null_b2 find v(null2) at=940u
meas tran null_b1 find v(null1) at=940u
meas tran null_b0 find v(null0) at=940u
let null_code = 32*(null_b5 gt 0.9) + 16*(null_b4 gt 0.9) + 8*(null_b3 gt 0.9) + 4*(null_b2 gt 0.9) + 2*(null_b1 gt 0.9) + (null_b0 gt 0.9)
print null_code
meas tran cal_fail_v find v(cal_fail) at=940u
let cal_failed = cal_fail_v gt 0.9
print cal_failed
linearize v(dout) v(ready)
wrdata dout.txt v(dout) v(ready)
.endc
.end
