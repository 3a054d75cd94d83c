leanwake decode_blocker_leaving: a 36 mV peak CW blocker 2 MHz away arrives after READY and leaves, then the pattern 1001 at 6 mV peak
.param t_rst=10u speed=1 speed2=1 t_spd=1 s0=1 t_ramp=1u
.param m5=0 m4=0 m3=1 m2=1 m1=0 m0=0
.param t_blk=806.25u t_leave=1007.5u t_burst=2453.75u chip=10u vpk=6m vblk=36m
.csparam t_blk_c={t_blk}
.csparam t_leave_c={t_leave}
.csparam t_burst_c={t_burst}
.include $ROOT/benches/lib/harness.sp

* The blocker arrives after READY as in decode_blocker and leaves soon after READY has returned from
* the overload re-settle, so the carrier costs as little as possible. Its leaving drives the chain low,
* and the deafness probe follows 1024 clocks of zeros after that READY (about 2275 us). The pattern
* starts after the READY that follows the probe and its re-settle (about 2430 us).
venv env 0 pwl(0 0 {t_burst} 0 {t_burst+10n} 1 {t_burst+chip} 1 {t_burst+chip+10n} 0
+ {t_burst+3*chip} 0 {t_burst+3*chip+10n} 1 {t_burst+4*chip} 1 {t_burst+4*chip+10n} 0
+ {t_burst+5*chip} 0 {t_burst+5*chip+10n} 1 {t_burst+7*chip} 1 {t_burst+7*chip+10n} 0)
* blocker, 1 us rise and 1 us fall
venvb envb 0 pwl(0 0 {t_blk} 0 {t_blk+1u} 1 {t_leave} 1 {t_leave+1u} 0)
brf rf_emf 0 V = {2*vpk} * v(env) * sin(2*3.141592653589793*433.92e6*time)
+ + {2*vblk} * v(envb) * sin(2*3.141592653589793*435.92e6*time)

* solver as in decode_6mv
.option reltol=1e-6
.save v(dout) v(ready) v(overload) v(xlw.settle_1) v(xlw.out2) v(xlw.vcm2) i(vdda_src) i(vddd_src)
.control
set num_threads=1
tran 0.25u 2538.75u

* READY, overload and re-settle times
meas tran t_ready when v(ready)=0.9 rise=1
meas tran t_overload when v(overload)=0.9 rise=1
meas tran t_ready_again when v(ready)=0.9 rise=2
let ready_time_us = t_ready * 1e6
let overload_us = (t_overload - t_blk_c) * 1e6
let resettle_us = (t_ready_again - t_blk_c) * 1e6
let leave_after_ready_us = (t_leave_c - t_ready_again) * 1e6
print ready_time_us overload_us resettle_us leave_after_ready_us

* deafness probe and the third READY
* READY's second fall is the probe, 1024 clocks (1280 us) after its second rise if the chain gave no one.
meas tran t_probe when v(ready)=0.9 fall=2
meas tran t_ready_third when v(ready)=0.9 rise=3
let probe_us = (t_probe - t_ready_again) * 1e6
let ready_third_us = (t_ready_third - t_probe) * 1e6
let burst_after_ready_us = (t_burst_c - t_ready_third) * 1e6
print probe_us ready_third_us burst_after_ready_us

* the probe's verdict
* SETTLE_1 closes after the blocker has left only if the probe found the chain stuck low. gain2's output
* against VCM2 one clock before the probe shows how far low the chain sat.
meas tran settle_1_peak max v(xlw.settle_1) from=$&t_leave_c to=$&t_burst_c
let probe_resettled = settle_1_peak gt 0.9
let t_look = t_probe - 1.25e-6
meas tran out2_look find v(xlw.out2) at=$&t_look
meas tran vcm2_look find v(xlw.vcm2) at=$&t_look
let out2_probe_mv = (out2_look - vcm2_look) * 1e3
print probe_resettled out2_probe_mv

linearize v(dout) v(ready)
wrdata dout.txt v(dout) v(ready)
rusage all
.endc
.end
