leanwake decode_slow: Manchester 1001 at 5 kb/s and 6 mV peak, slow mode from reset, after calibration
.param t_rst=10u speed=0 speed2=0 t_spd=1 s0=1 t_ramp=1u
.param m5=0 m4=0 m3=1 m2=1 m1=0 m0=0
* READY rises near 1072 us in slow mode.
.param t_burst=1101.25u chip=100u vpk=6m
.include $ROOT/benches/lib/harness.sp

* chips 1 0 0 1 0 1 1 0, EMF twice the peak
venv env 0 pwl(0 0 {t_burst} 0 {t_burst+10n} 1 {t_burst+chip} 1 {t_burst+chip+10n} 0
+ {t_burst+3*chip} 0 {t_burst+3*chip+10n} 1 {t_burst+4*chip} 1 {t_burst+4*chip+10n} 0
+ {t_burst+5*chip} 0 {t_burst+5*chip+10n} 1 {t_burst+7*chip} 1 {t_burst+7*chip+10n} 0)
brf rf_emf 0 V = {2*vpk} * v(env) * sin(2*3.141592653589793*433.92e6*time)

* solver as in decode_6mv
.option reltol=1e-6
.save v(dout) v(ready) v(overload) v(cal_fail) v(null5) v(null4) v(null3) v(null2) v(null1) v(null0)
+ i(vdda_src) i(vddd_src)
.control
set num_threads=1
tran 0.25u 1921.25u
* READY time and NULL code
meas tran t_ready when v(ready)=0.9 rise=1
let ready_time_us = t_ready * 1e6
print ready_time_us
meas tran null_b5 find v(null5) at=1920u
meas tran null_b4 find v(null4) at=1920u
meas tran null_b3 find v(null3) at=1920u
meas tran null_b2 find v(null2) at=1920u
meas tran null_b1 find v(null1) at=1920u
meas tran null_b0 find v(null0) at=1920u
let null_code = 32*(null_b5 gt 0.9) + 16*(null_b4 gt 0.9) + 8*(null_b3 gt 0.9) + 4*(null_b2 gt 0.9) + 2*(null_b1 gt 0.9) + (null_b0 gt 0.9)
print null_code
meas tran cal_fail_v find v(cal_fail) at=1920u
let cal_failed = cal_fail_v gt 0.9
print cal_failed
* OVERLOAD holds until reset, so its rises number 0 or 1 and its peak counts them.
meas tran overload_peak max v(overload) from=1u to=1921.25u
let overload_trips = overload_peak gt 0.9
print overload_trips
linearize v(dout) v(ready)
wrdata dout.txt v(dout) v(ready)
rusage all
.endc
.end
