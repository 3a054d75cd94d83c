leanwake decode_blocker: the pattern 1001 at 6 mV peak with a 36 mV peak CW blocker 2 MHz away
.param t_rst=10u speed=1 speed2=1 t_spd=1 s0=1 t_ramp=1u
.param m5=0 m4=0 m3=1 m2=1 m1=0 m0=0
.param t_blk=806.25u t_burst=1002.5u chip=10u vpk=6m vblk=36m
.csparam t_blk_c={t_blk}
.include $ROOT/benches/lib/harness.sp

* The pattern starts after READY has returned from the overload re-settle that the blocker's
* arrival causes.
venv env 0 pwl(0 0 {t_burst} 0 {t_burst+10n} 1 {t_burst+chip} 1 {t_burst+chip+10n} 0
+ {t_burst+3*chip} 0 {t_burst+3*chip+10n} 1 {t_burst+4*chip} 1 {t_burst+4*chip+10n} 0
+ {t_burst+5*chip} 0 {t_burst+5*chip+10n} 1 {t_burst+7*chip} 1 {t_burst+7*chip+10n} 0)
* blocker, 1 us rise
venvb envb 0 pwl(0 0 {t_blk} 0 {t_blk+1u} 1)
brf rf_emf 0 V = {2*vpk} * v(env) * sin(2*3.141592653589793*433.92e6*time)
+ + {2*vblk} * v(envb) * sin(2*3.141592653589793*435.92e6*time)

* solver as in decode_6mv
.option reltol=1e-6
.save v(dout) v(ready) v(overload) i(vdda_src) i(vddd_src)
.control
set num_threads=1
tran 0.25u 1087.5u
* overload and re-settle times
meas tran t_ready when v(ready)=0.9 rise=1
meas tran t_overload when v(overload)=0.9 rise=1
meas tran t_ready_again when v(ready)=0.9 rise=2
let overload_us = (t_overload - t_blk_c) * 1e6
let resettle_us = (t_ready_again - t_blk_c) * 1e6
print overload_us resettle_us
linearize v(dout) v(ready)
wrdata dout.txt v(dout) v(ready)
.endc
.end
