leanwake startup: from the supply ramp to READY, with every amplifier and detector output settled
* supplies and IBIAS ramp over 20 us, RST_N released at 40 us
.param t_rst=40u speed=1 speed2=1 t_spd=1 s0=0 t_ramp=20u
.param m5=0 m4=0 m3=1 m2=1 m1=0 m0=0
.include $ROOT/benches/lib/harness.sp
vrf rf_emf 0 0

.save v(ready) v(xlw.det_out) v(xlw.rep_out) v(xlw.out1) v(xlw.out2) v(xlw.vg) v(xlw.vcm1) v(xlw.vcm2)
.control
set num_threads=1
* The record runs to 1100 us, past the row's 1000 us, so a READY that never rises fails the row.
tran 0.25u 1100u
linearize
wrdata startup.txt v(ready) v(xlw.det_out)-v(xlw.rep_out) v(xlw.out1)-v(xlw.vcm1) v(xlw.out2)-v(xlw.vcm2) v(xlw.vg) v(xlw.vcm1) v(xlw.vcm2)
.endc
.end
