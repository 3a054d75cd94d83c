det_op: lw_detpair operating point, inversion level, shift, noise and sink headroom

* bias and detector
Vdd vdd 0 {vdd}
Rdd vdd vdda 10
Ib vdda ibias 100n
Xb vdda 0 ibias vbn vbnc vbp vbpc vg vcm1 vcm2 ibdet lw_bias
* SETTLE_DET is low for .op and .noise. Each transient starts with it high, so the DC point has every
* pseudo-resistor node tied to VG, and releases it at 5 to 7 ns. With it low the point fails at reltol 1e-6.
Vset set 0 dc 0 pwl(0 {vdd} 5n {vdd} 7n 0)
Vrf rfs 0 dc 0 ac 1 sin(0 0 433.92e6)
Rs rfs rfin 300
Xd vdda 0 rfin vg ibdet set det_out rep_out lw_detpair
* 2 pF stand-ins for the Cin1 of lw_bbamp
* With lw_bbamp itself as the load the DC point fails at tt and slow_cold, even with SETTLE_DET and
* SETTLE_1 high, so the transients cannot run on it.
XLD det_out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
XLR rep_out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1

* copies of M1 in weak inversion, 0.1 to 3 nA
Iw1 0 w1 0.1n
XW1 w1 w1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=16 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
Iw2 0 w2 0.3n
XW2 w2 w2 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=16 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
Iw3 0 w3 1n
XW3 w3 w3 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=16 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
Iw4 0 w4 3n
XW4 w4 w4 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=16 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0

.control
set num_threads=1
option sparse
op
* follower and sink from .op, n*UT from the copies
let m1gm = @m.xd.xm1d.msky130_fd_pr__nfet_01v8_lvt[gm]
let m1id = @m.xd.xm1d.msky130_fd_pr__nfet_01v8_lvt[id]
let msgm = @m.xd.xmsd.msky130_fd_pr__nfet_01v8[gm]
let nut = @m.xw1.msky130_fd_pr__nfet_01v8_lvt[id]/@m.xw1.msky130_fd_pr__nfet_01v8_lvt[gm]
let t2 = @m.xw2.msky130_fd_pr__nfet_01v8_lvt[id]/@m.xw2.msky130_fd_pr__nfet_01v8_lvt[gm]
let t3 = @m.xw3.msky130_fd_pr__nfet_01v8_lvt[id]/@m.xw3.msky130_fd_pr__nfet_01v8_lvt[gm]
let t4 = @m.xw4.msky130_fd_pr__nfet_01v8_lvt[id]/@m.xw4.msky130_fd_pr__nfet_01v8_lvt[gm]
if t2 < nut
  let nut = t2
end
if t3 < nut
  let nut = t3
end
if t4 < nut
  let nut = t4
end
* IC solves gm*n*UT/Id = (1-exp(-sqrt(IC)))/sqrt(IC), with n*UT the least Id/gm of the copies.
* bisection for x = sqrt(IC)
let r = nut*m1gm/m1id
let lo = 1e-4
let hi = 10
let k = 0
while k < 60
  let x = (lo+hi)/2
  if (1-exp(-x))/x > r
    let lo = x
  else
    let hi = x
  end
  let k = k + 1
end
let ic = x*x
* sink and cascode headroom
let hsd = @m.xd.xmsd.msky130_fd_pr__nfet_01v8[vds]-@m.xd.xmsd.msky130_fd_pr__nfet_01v8[vdsat]
let hsr = @m.xd.xmsr.msky130_fd_pr__nfet_01v8[vds]-@m.xd.xmsr.msky130_fd_pr__nfet_01v8[vdsat]
let hcd = @m.xd.xmcd.msky130_fd_pr__nfet_01v8_lvt[vds]-@m.xd.xmcd.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hcr = @m.xd.xmcr.msky130_fd_pr__nfet_01v8_lvt[vds]-@m.xd.xmcr.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hmin = hsd
if hsr < hmin
  let hmin = hsr
end
if hcd < hmin
  let hmin = hcd
end
if hcr < hmin
  let hmin = hcr
end
let v0_mv = m1id/m1gm*1e3
let gm_us = m1gm*1e6
let id_na = m1id*1e9
let sink_ratio = msgm/m1gm
let headroom_mv = hmin*1e3
echo "v0_mv = $&v0_mv"
echo "gm_us = $&gm_us"
echo "id_na = $&id_na"
echo "ic = $&ic"
let ispec_na = m1id/ic*1e9
echo "ispec_na = $&ispec_na"
echo "sink_ratio = $&sink_ratio"
echo "headroom_mv = $&headroom_mv"
let vdet_v = v(det_out)
echo "vdet_v = $&vdet_v"
if vdet_v < 0.3
  echo "det_op: the operating point failed (DET_OUT = $&vdet_v V)"
  quit 1
end

* output noise of DET_OUT - REP_OUT
noise v(det_out,rep_out) vrf lin 2 50k 51k
setplot noise1
let fn = frequency[0]
let n50 = onoise_spectrum[0]
if abs(fn - 50e3) < 1
  let noise_nv = n50*1e9
  echo "noise_nv = $&noise_nv"
else
  echo "det_op: the noise analysis failed"
end

* detector shift at 5 and 6 mV peak
* Use reltol 1e-6 in the transients. The gates sit on pseudo-resistors of 1e12 ohm and above and
* integrate the Newton error of reltol 1e-4 as charge, while at 1e-6 the shift holds within 0.6 %
* from T/20 to T/80. A transient whose DET_OUT leaves its operating point gives no figure.
option reltol=1e-6
alter @vrf[sin] = [ 0 0 433.92e6 20n ]
tran 0.2n 4u 0 0.0576n
let vd = v(det_out)-v(rep_out)
let dk = 1e30
meas tran dk avg vd from=3.8u to=4u
meas tran ok avg v(det_out) from=3.8u to=4u
if ok < 0.3
  let dk = 1e30
end
set d0s = "$&dk"
alter @vrf[sin] = [ 0 10m 433.92e6 20n ]
tran 0.2n 4u 0 0.0576n
let vd = v(det_out)-v(rep_out)
let dk = 1e30
meas tran dk avg vd from=3.8u to=4u
meas tran ok avg v(det_out) from=3.8u to=4u
if ok < 0.3
  let dk = 1e30
end
set d5s = "$&dk"
alter @vrf[sin] = [ 0 12m 433.92e6 20n ]
tran 0.2n 4u 0 0.0576n
let vd = v(det_out)-v(rep_out)
let dk = 1e30
meas tran dk avg vd from=3.8u to=4u
meas tran ok avg v(det_out) from=3.8u to=4u
if ok < 0.3
  let dk = 1e30
end
set d6s = "$&dk"
if $d0s < 1e29
  if $d5s < 1e29
    let shift5_uv = ($d5s - $d0s)*1e6
    echo "shift5_uv = $&shift5_uv"
  else
    echo "det_op: the 5 mV transient failed"
  end
  if $d6s < 1e29
    let shift6_uv = ($d6s - $d0s)*1e6
    echo "shift6_uv = $&shift6_uv"
  else
    echo "det_op: the 6 mV transient failed"
  end
else
  echo "det_op: the transient without carrier failed"
end
.endc
.end
