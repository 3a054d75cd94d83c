det_pump: DC step that 6 mV peak bursts leave on the detector pair (det_out - rep_out)

.param t_on=10u burst=10u gap=10u
* bias and detector
Vdd vdd 0 {vdd}
Rdd vdd vdda 10
Ib vdda ibias 100n
Xb vdda 0 ibias vbn vbnc vbp vbpc vg vcm1 vcm2 ibdet lw_bias
Vset set 0 pwl(0 {vdd} 5n {vdd} 7n 0)

* three 10 us bursts 10 us apart, 6 mV peak
venv env 0 pwl(0 0 {t_on} 0 {t_on+10n} 1 {t_on+burst} 1 {t_on+burst+10n} 0
+ {t_on+burst+gap} 0 {t_on+burst+gap+10n} 1 {t_on+2*burst+gap} 1 {t_on+2*burst+gap+10n} 0
+ {t_on+2*burst+2*gap} 0 {t_on+2*burst+2*gap+10n} 1 {t_on+3*burst+2*gap} 1 {t_on+3*burst+2*gap+10n} 0)
Vrf rf_on 0 0
brf rf_emf 0 V = 12m * v(rf_on) * v(env) * sin(2*3.141592653589793*433.92e6*time)
Rs rf_emf rfin 300
Xd vdda 0 rfin vg ibdet set det_out rep_out lw_detpair

* 2 pF MIM stand-ins for the next stage
* Keep this load. With lw_bbamp as the load, reltol 3e-6 leaves a numerical step of about 90 uV a
* burst on the gate.
XLD det_out 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1
XLR rep_out 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1 m=1

* Newton's error integrates on the gate's 1e12 ohm node, so the step is numerical above reltol 3e-7: at
* fast_hot, extracted, 125.5 / 31.9 / 0.055 uV at reltol 3e-6 / 1e-6 / 3e-7.
.option reltol=3e-7
.save v(det_out) v(rep_out) v(xd.g1) v(xd.g2) v(rfin)
.control
set num_threads=1
* run without carrier
tran 0.1u 75u
let vd = v(det_out)-v(rep_out)
let vgd = v(xd.g1)-v(xd.g2)
meas tran q0 avg vd from=5u to=10u
meas tran q1 avg vd from=25u to=30u
meas tran q2 avg vd from=45u to=50u
meas tran q3 avg vd from=65u to=70u
meas tran r1 avg vgd from=25u to=30u
meas tran r2 avg vgd from=45u to=50u
meas tran r3 avg vgd from=65u to=70u
meas tran d_ok min v(det_out) from=5u to=70u
* run with the bursts
* Both runs drift alike on the 1e12 ohm gates after SETTLE_DET opens, so each figure is the
* difference between the runs over the quiet 5 us before the next burst.
alter vrf dc = 1
tran 0.1u 75u
let vd = v(det_out)-v(rep_out)
let vgd = v(xd.g1)-v(xd.g2)
meas tran p0 avg vd from=5u to=10u
meas tran p1 avg vd from=25u to=30u
meas tran p2 avg vd from=45u to=50u
meas tran p3 avg vd from=65u to=70u
meas tran s1 avg vgd from=25u to=30u
meas tran s2 avg vgd from=45u to=50u
meas tran s3 avg vgd from=65u to=70u
meas tran on_uv avg vd from=15u to=20u
meas tran b_ok min v(det_out) from=5u to=70u

* guard: a failed measure or a lost operating point gives no figure
if tran1.d_ok < 0.3
  echo "det_pump: the run without carrier left the operating point"
  quit 1
end
if tran2.b_ok < 0.3
  echo "det_pump: the run with carrier left the operating point"
  quit 1
end
let base_uv = (tran2.p0 - tran1.q0)*1e6
let pump1_uv = (tran2.p1 - tran1.q1)*1e6 - base_uv
let pump2_uv = (tran2.p2 - tran1.q2)*1e6 - base_uv
let pump3_uv = (tran2.p3 - tran1.q3)*1e6 - base_uv
let gate1_uv = (tran2.s1 - tran1.r1)*1e6
let gate3_uv = (tran2.s3 - tran1.r3)*1e6
let shift_uv = (tran2.on_uv - tran1.q0)*1e6
let pump_uv = abs(pump1_uv)
if abs(pump2_uv) > pump_uv
  let pump_uv = abs(pump2_uv)
end
if abs(pump3_uv) > pump_uv
  let pump_uv = abs(pump3_uv)
end
echo "base_uv = $&base_uv"
echo "shift_uv = $&shift_uv"
echo "pump1_uv = $&pump1_uv"
echo "pump2_uv = $&pump2_uv"
echo "pump3_uv = $&pump3_uv"
echo "gate1_uv = $&gate1_uv"
echo "gate3_uv = $&gate3_uv"
echo "pump_uv = $&pump_uv"
.endc
.end
