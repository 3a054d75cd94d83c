det_blocker: lw_detpair conversion gain at 6 mV peak with a 36 mV peak blocker 2 MHz away

* bias and detector
Vdd vdd 0 {vdd}
Rdd vdd vdda 10
Ib vdda ibias 100n
Xb vdda 0 ibias vbn vbnc vbp vbpc vg vcm1 vcm2 ibdet lw_bias
* Hold SETTLE_DET high for the operating point, as the logic does from reset, so every gate node
* is tied to VG. Each transient releases it at 5 to 7 ns.
Vset set 0 dc {vdd} pwl(0 {vdd} 5n {vdd} 7n 0)
* wanted and blocker in series
Vw rfs rfm dc 0 sin(0 0 433.92e6 20n)
Vbl rfm 0 dc 0 sin(0 0 435.92e6 20n)
Rs rfs rfin 300
Xd vdda 0 rfin vg ibdet set det_out rep_out lw_detpair
* load: lw_bbamp in fast mode, lw_gain2
* Both settle switches stay closed. The bbamp's inputs are then a virtual ground behind Cin1, and its
* pseudo-resistor nodes stay reset, which keeps the DC point at reltol 1e-6.
vs1 s1 0 {vdd}
vsf sf 0 {vdd}
Xbb vdda 0 det_out rep_out out1 out1 vcm1 vbn vbnc vbp vbpc s1 sf lw_bbamp
Xg2 vdda 0 out1 out2 vcm2 vbn vbnc vbp vbpc s1 s1 s1 lw_gain2

.control
set num_threads=1
op
let vdet = v(det_out)
if vdet < 0.3
  echo "det_blocker: the operating point failed (DET_OUT = $&vdet V)"
  quit 1
end
* Use reltol 1e-6 and tmax T/40 in the transients. The detector gates sit on pseudo-resistors
* of 1e12 ohm and above, where the Newton error of reltol 1e-4 accumulates as charge.
option reltol=1e-6
* no carrier
tran 0.2n 5u 0 0.0576n
let vd = v(det_out)-v(rep_out)
meas tran a0 avg vd from=4u to=5u
meas tran ok0 avg v(det_out) from=4u to=5u
* wanted alone
alter @vw[sin] = [ 0 12m 433.92e6 20n ]
tran 0.2n 5u 0 0.0576n
let vd = v(det_out)-v(rep_out)
meas tran a1 avg vd from=4u to=5u
meas tran ok1 avg v(det_out) from=4u to=5u
* blocker alone
alter @vw[sin] = [ 0 0 433.92e6 20n ]
alter @vbl[sin] = [ 0 72m 435.92e6 20n ]
tran 0.2n 5u 0 0.0576n
let vd = v(det_out)-v(rep_out)
meas tran a2 avg vd from=4u to=5u
meas tran ok2 avg v(det_out) from=4u to=5u
* blocker and wanted
alter @vw[sin] = [ 0 12m 433.92e6 20n ]
tran 0.2n 5u 0 0.0576n
let vd = v(det_out)-v(rep_out)
meas tran a3 avg vd from=4u to=5u
meas tran ok3 avg v(det_out) from=4u to=5u
* gain with and without the blocker
let g0 = tran2.a1 - tran1.a0
let gb = tran4.a3 - tran3.a2
let gain_uv = g0*1e6
let gain_blocked_uv = gb*1e6
let blocker_lift_mv = (tran3.a2-tran1.a0)*1e3
echo "gain_uv = $&gain_uv"
echo "gain_blocked_uv = $&gain_blocked_uv"
echo "blocker_lift_mv = $&blocker_lift_mv"
let okmin = tran1.ok0
if tran2.ok1 < okmin
  let okmin = tran2.ok1
end
if tran3.ok2 < okmin
  let okmin = tran3.ok2
end
if tran4.ok3 < okmin
  let okmin = tran4.ok3
end
if okmin < 0.3
  echo "det_blocker: a transient left the operating point (DET_OUT = $&okmin V)"
  quit 1
end
if g0 > 1e-6
  if gb > 1e-6
    let gain_change_db = 20*log10(gb/g0)
    echo "gain_change_db = $&gain_change_db"
  else
    echo "det_blocker: no conversion gain under the blocker"
  end
else
  echo "det_blocker: no conversion gain"
end
.endc
.end
