leanwake speed_toggle: SPEED change after READY keeps NULL and gates DOUT while settling
* SPEED falls to slow mode at 821.25 us, after READY
.param t_rst=10u speed=1 speed2=0 t_spd=821.25u s0=1 t_ramp=1u
.param m5=0 m4=0 m3=1 m2=1 m1=0 m0=0
.include $ROOT/benches/lib/harness.sp
vrf rf_emf 0 0

.save v(ready) v(dout) v(null5) v(null4) v(null3) v(null2) v(null1) v(null0)
.control
set num_threads=1
tran 0.5u 1751.25u
* READY low time and gated DOUT
meas tran t_low when v(ready)=0.9 fall=1
meas tran t_high when v(ready)=0.9 rise=2
let ready_low_us = (t_high - t_low) * 1e6
print ready_low_us
meas tran dout_max max v(dout) from=822u to=1601.25u
print dout_max
* NULL code before and after
meas tran b5a find v(null5) at=816u
meas tran b4a find v(null4) at=816u
meas tran b3a find v(null3) at=816u
meas tran b2a find v(null2) at=816u
meas tran b1a find v(null1) at=816u
meas tran b0a find v(null0) at=816u
meas tran b5b find v(null5) at=1741u
meas tran b4b find v(null4) at=1741u
meas tran b3b find v(null3) at=1741u
meas tran b2b find v(null2) at=1741u
meas tran b1b find v(null1) at=1741u
meas tran b0b find v(null0) at=1741u
let null_before = 32*(b5a gt 0.9) + 16*(b4a gt 0.9) + 8*(b3a gt 0.9) + 4*(b2a gt 0.9) + 2*(b1a gt 0.9) + (b0a gt 0.9)
let null_after = 32*(b5b gt 0.9) + 16*(b4b gt 0.9) + 8*(b3b gt 0.9) + 4*(b2b gt 0.9) + 2*(b1b gt 0.9) + (b0b gt 0.9)
print null_before null_after
.endc
.end
