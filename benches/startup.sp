leanwake startup: from the supply ramp to READY, with every amplifier and detector output settled
* The supplies and IBIAS ramp from 0 over 20 us; RST_N is released at 40 us, once they are valid.
* The bench's post (leanwake/settle.py) takes READY's last rise and the time after which each watched
* output stays within its band around its final value: the detector pair's difference within 20 uV,
* out1 within 1 mV and out2 within 10 mV (each about 25 uV at the detector), the bias lines within 1 mV,
* each averaged over one clock period first (the slicer's kickback is not a settling error). The amplifier
* outputs are taken against their references, and must come to rest near them (their idle levels): the
* pair's difference within 20 mV, out1 - VCM1 within 50 mV, out2 - VCM2 within 200 mV.
* The record ends at 1100 us, past the row's 1000 us, so a READY that never rises fails the row.
.param t_rst=40u speed=1 speed2=1 t_spd=1 s0=0 t_ramp=20u
.param m5=0 m4=0 m3=1 m2=1 m1=0 m0=0
.include $ROOT/benches/lib/harness.sp
vrf rf_emf 0 0

.save v(ready) v(xlw.det_out) v(xlw.rep_out) v(xlw.out1) v(xlw.out2) v(xlw.vg) v(xlw.vcm1) v(xlw.vcm2)
.control
set num_threads=1
tran 0.25u 1100u
linearize
wrdata startup.txt v(ready) v(xlw.det_out)-v(xlw.rep_out) v(xlw.out1)-v(xlw.vcm1) v(xlw.out2)-v(xlw.vcm2) v(xlw.vg) v(xlw.vcm1) v(xlw.vcm2)
.endc
.end
