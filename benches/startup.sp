leanwake startup: from the supply ramp to READY with every output settled, then the null after a re-settle
* supplies and IBIAS ramp over 20 us, RST_N released at 40 us
.param t_rst=40u speed=1 speed2=1 t_spd=1 s0=0 t_ramp=20u
.param m5=0 m4=0 m3=1 m2=1 m1=0 m0=0
.include $ROOT/benches/lib/harness.sp

* pin EMF: the pin sees half of it and the detector pair's output about 0.45
* A step of about +400 uV at the detector from 1012 us is held while READY is high, so that the overload
* watch re-settles the chain and the step is gone before SETTLE_1 and SETTLE_2 open again. From 1220 us
* the pin sits at about -10 uV at the detector, and from 1233 us it ramps at about 0.5 uV/us.
vstep nstep 0 pwl(0 0 1012u 0 1012.01u 0.9m 1112u 0.9m 1112.01u 0)
vramp nramp 0 pwl(0 0 1220u 0 1220.01u -22u 1233u -22u 1533u 308u)
brf rf_emf 0 v = v(nramp) + v(nstep) * u(v(ready) - {vdd / 2})

.save v(ready) v(dout) v(null5) v(null4) v(null3) v(null2) v(null1) v(null0)
.save v(xlw.det_out) v(xlw.rep_out) v(xlw.out1) v(xlw.out2) v(xlw.vg) v(xlw.vcm1) v(xlw.vcm2)
.control
set num_threads=1
* MARGIN goes to 0 at 1228 us, once the ramp's low level has reached the slicer.
stop when time > 1228u
tran 0.25u 1533u
delete all
alter vm3 dc=0
alter vm2 dc=0
* The run ends at DOUT's first 1 on the ramp, or at 1533 us.
let half = vddc / 2
stop when v(dout) > $&half
resume
unlet half
* 2 us more, so that the 0.25 us grid of linearize holds DOUT's 1
delete all
let tend = time[length(time) - 1] + 2u
stop when time > $&tend
resume
unlet tend
* linearize puts the record on the 0.25 us grid (0.125 uV of the ramp, and no repeated times where the
* step has collapsed) and pads it with zeros to 1533 us past an early stop. The start-up is judged up to
* 1010 us only, past the row's 1000 us, so that a READY that never rises fails the row.
linearize
wrdata threshold.txt v(ready) v(dout) v(xlw.det_out)-v(xlw.rep_out) v(null5) v(null4) v(null3) v(null2) v(null1) v(null0)
wrdata startup.txt v(ready) v(xlw.det_out)-v(xlw.rep_out) v(xlw.out1)-v(xlw.vcm1) v(xlw.out2)-v(xlw.vcm2) v(xlw.vg) v(xlw.vcm1) v(xlw.vcm2)
.endc
.end
