leanwake rf_slice: a timed 5 us slice of 6 mV peak RF through the whole macro (DR-7)
.param t_rst=10u speed=1 speed2=1 t_spd=1 s0=1 t_ramp=1u
.param m5=0 m4=0 m3=1 m2=1 m1=0 m0=0
.include $ROOT/benches/lib/harness.sp
brf rf_emf 0 V = 12m * sin(2*3.141592653589793*433.92e6*time)
* solver as in decode_6mv
.option reltol=1e-6
.save v(dout) i(vdda_src)
.control
set num_threads=1
tran 0.25u 5u
let rf_points = length(time)
print rf_points
* analysis time sets the decode benches' CPU budget
rusage all
.endc
.end
