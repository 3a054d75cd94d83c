gain2_loop: lw_gain2 loop gain, closed-loop response and headroom, loaded by lw_slicer

* supplies, one feed a stage
Vsup vdd 0 {vdd}
Rsa vdd VDDA 10
Rsd vdd VDDD 10
Rsg vdd vdg 10
Vmg vdg VDDG 0
Rsl vdd vdl 10
Vml vdl VDDL 0
* bias from 100 nA
Ibias VDDA IBIAS 100n
XB VDDA 0 IBIAS VBN VBNC VBP VBPC VG VCM1 VCM2 IBDET lw_bias
* detector sink current to VSSA
VIBD IBDET 0 0

* input at VCM1 behind 10 kohm
Vin vi 0 dc 0 ac 0
Ein vin0 0 VCM1 0 1
Rin1 vin0x vin0 1
Vin1 vin vin0x dc 0 ac 0
Rin vin IN 10k
Rin2 vin0 INL 10k

* whole stage, slicer in reset at code 18, SETTLE_2R and SETTLE_1 driven with SETTLE_2
XDUT VDDG 0 IN OUT VCM2 VBN VBNC VBP VBPC SET2 SET2 SET2 lw_gain2
XS1 VDDD 0 OUT VCM2 0 0 VDDD 0 0 VDDD 0 D1 lw_slicer
* the stage as its two halves
* Vp and Ip inject at the OTA's inverting gate, where the loop is a single wire and the DC point is kept.
XLN VDDL 0 INL OUTL inma setl setbl setrl setrbl VBN setml setmbl gain2_net
Vp inmb inma dc 0 ac 0
Ip 0 inmb dc 0 ac 0
XLC VDDL 0 inmb VCM2 OUTL VBN VBNC VBP VBPC SET2 SET2 setl setbl setrl setrbl SET2 setml setmbl gain2_core
XS2 VDDD 0 OUTL VCM2 0 0 VDDD 0 0 VDDD 0 D2 lw_slicer

Vset SET2 0 0

.control
set num_threads=1
* Use the sparse solver and solve the operating point at reltol=1e-3, because the configuration's
* 1e-4 with gmin=1e-15 finds none on the 1e13 to 1e16 ohm nodes. The small-signal figures are
* unchanged by it, and the printed point shows a wrong one.
option sparse reltol=1e-3
op
* Retry at gmin=1e-12 where OUT is still far from VCM2 (ngspice then returns a transient point).
* Only hp_hz depends on gmin, and it reads high under the fallback.
let op_gmin = 1e-15
if abs(v(out) - v(vcm2)) > 0.05
  option gmin=1e-12
  op
  let op_gmin = 1e-12
end
print op_gmin
* current and headroom
let idd_ua = i(vmg)*1e6
let vhigh = v(vdd)
set vhs = $&vhigh
* least Vds - Vdsat of tail, pair, folding sources and cascodes
let hmin = 10
let h = abs(@m.xdut.xcore.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xdut.xcore.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xdut.xcore.xmn1c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmn1c.msky130_fd_pr__nfet_01v8[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xdut.xcore.xmn2c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmn2c.msky130_fd_pr__nfet_01v8[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xdut.xcore.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xdut.xcore.xmp1c.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmp1c.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xdut.xcore.xmp2c.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmp2c.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if h < hmin
  let hmin = h
end
let headroom_mv = hmin*1000
let out_dc_mv = v(out)*1000
let vcm2_mv = v(vcm2)*1000
let tail_mv = v(xdut.xcore.tail)*1000
print idd_ua headroom_mv out_dc_mv vcm2_mv tail_mv

* loop gain
alter vp acmag=1
ac dec 20 10 1g
let tv = -v(inma)/v(inmb)
set pv = $curplot
alter vp acmag=0
alter ip acmag=1
ac dec 20 10 1g
let ti = i(vp)/(1-i(vp))
let tl = ({$pv}.tv*ti-1)/({$pv}.tv+ti+2)
let tdb = db(tl)
let tph = 180/PI*cph(tl)
meas ac fc_n when tdb=0 fall=1
meas ac ph_n find tph when tdb=0 fall=1
let pm_deg = 180 + ph_n
print pm_deg
alter ip acmag=0

* closed loop, IN to OUT
alter vin1 acmag=1
ac dec 20 0.001 100meg
let g = db(v(out))
meas ac gpk max g
let gl = gpk - 3
meas ac fhi when g=gl fall=last
meas ac flo when g=gl rise=1
meas ac g1k find g at=1k
let gain_db = g1k
let bw_khz = fhi/1000
let hp_hz = flo
print gain_db bw_khz hp_hz
alter vin1 acmag=0

* loop gain, settle switch closed
alter vset dc = $vhs
alter vp acmag=1
ac dec 20 10 1g
let tv = -v(inma)/v(inmb)
set pv = $curplot
alter vp acmag=0
alter ip acmag=1
ac dec 20 10 1g
let ti = i(vp)/(1-i(vp))
let tls = ({$pv}.tv*ti-1)/({$pv}.tv+ti+2)
let tdbs = db(tls)
let tphs = 180/PI*cph(tls)
meas ac fc_s when tdbs=0 fall=1
meas ac ph_s find tphs when tdbs=0 fall=1
let pm_settle_deg = 180 + ph_s
print pm_settle_deg
.endc
.end
