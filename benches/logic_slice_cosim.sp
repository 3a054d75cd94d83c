leanwake logic_slice_cosim: the same 20 us of start-up with lw_cal in d_cosim, which draws no current
* supplies ramped from 0 V over 2 us, so the operating point is the unpowered macro and needs no stepping
.param t_rst=10u speed=1 speed2=1 t_spd=1 s0=0 t_ramp=2u
.param m5=0 m4=0 m3=1 m2=1 m1=0 m0=0
.include $ROOT/benches/lib/harness.sp
vrf rf_emf 0 0

.save v(ready) v(xlw.settle_det) i(vdda_src) i(vddd_src)
.control
set num_threads=1
tran 0.5u 20u
* the digital supply over the last 8 us, the sequence's clock running in WAIT_BIAS
meas tran id avg i(vddd_src) from=12u to=20u
let digital_uw = -vddc * id * 1e6
let slice_us = 20
print digital_uw slice_us
rusage all
.endc
.end
