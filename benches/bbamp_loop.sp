bbamp_loop: lw_bbamp loop gain in both speeds and while settling, closed-loop response, noise

* supplies and bias, XDUT fed through Vmb
Vsup vdd 0 {vdd}
Rsa vdd VDDA 10
Rsd vdd VDDD 10
Rsb vdd vdb 10
Vmb vdb VDDB 0
Rsl vdd vdl 10
Vml vdl VDDL 0
Ibias VDDA IBIAS 100n
XB VDDA 0 IBIAS VBN VBNC VBP VBPC VG VCM1 VCM2 IBDET lw_bias
VIBD IBDET 0 0

* detector source impedance and hold capacitors
* The 83 kohm sources are noiseless (noisy=0), so noise_nv is the amplifier's own noise with the
* detector's impedance in place. The detector's noise is budgeted separately.
Vdc vdet 0 0.5
Vin vinn vdet dc 0 ac 0
Rdn vinn INN 83k noisy=0
XCHN INN 0 sky130_fd_pr__cap_mim_m3_1 W=38 L=38 MF=1 m=1
Rdp vdet INP 83k noisy=0
XCHP INP 0 sky130_fd_pr__cap_mim_m3_1 W=38 L=38 MF=1 m=1
Rdn2 vdet INNL 83k noisy=0
XCHN2 INNL 0 sky130_fd_pr__cap_mim_m3_1 W=38 L=38 MF=1 m=1
Rdp2 vdet INPL 83k noisy=0
XCHP2 INPL 0 sky130_fd_pr__cap_mim_m3_1 W=38 L=38 MF=1 m=1

* controls
Vset SET1 0 0
Vspd SPD 0 0

* closed-loop copy, FB tied to OUT
XDUT VDDB 0 INN INP OUT OUT VCM1 VBN VBNC VBP VBPC SET1 SPD lw_bbamp
XG1 VDDA 0 OUT OUT2 VCM2 VBN VBNC VBP VBPC 0 0 0 lw_gain2
XS1 VDDD 0 OUT2 VCM2 0 0 VDDD 0 0 VDDD 0 D1 lw_slicer

* loop probe copy
* Vp and Ip inject between OUTL and FBL, where the loop is a single wire and the DC point is kept.
XLP VDDL 0 INNL INPL OUTL FBL VCM1 VBN VBNC VBP VBPC SET1 SPD lw_bbamp
Vp FBL OUTL dc 0 ac 0
Ip 0 FBL dc 0 ac 0
XG2 VDDA 0 OUTL OUT2L VCM2 VBN VBNC VBP VBPC 0 0 0 lw_gain2
XS2 VDDD 0 OUT2L VCM2 0 0 VDDD 0 0 VDDD 0 D2 lw_slicer

.control
set num_threads=1
* Use the sparse solver, because KLU breaks .noise. The operating point is solved at reltol=1e-3,
* because the configuration's 1e-4 with gmin=1e-15 finds none on the 1e13 to 1e16 ohm nodes.
* The small-signal figures are unchanged by it, and the printed point shows a wrong one.
option sparse reltol=1e-3
* fast mode operating point
op
let vhigh = v(vdd)
set vhs = $&vhigh
alter vspd dc = $vhs
op
* Retry at gmin=1e-12 where OUT is still far from VCM1 (ngspice then returns a transient point).
* Only hp_hz depends on gmin, and it reads high under the fallback.
let op_gmin = 1e-15
if abs(v(out) - v(vcm1)) > 0.05 | abs(v(outl) - v(vcm1)) > 0.05
  option gmin=1e-12
  op
  let op_gmin = 1e-12
end
print op_gmin
let idd_ua = i(vmb)*1e6
let out_dc_mv = v(out)*1000
let outl_dc_mv = v(outl)*1000
let vcm1_mv = v(vcm1)*1000
print idd_ua out_dc_mv vcm1_mv outl_dc_mv
* fast mode loop gain
alter vp acmag=1
ac dec 20 10 1g
let tv = -v(outl)/v(fbl)
set pv = $curplot
alter vp acmag=0
alter ip acmag=1
ac dec 20 10 1g
let ti = i(vp)/(1-i(vp))
let tf = ({$pv}.tv*ti-1)/({$pv}.tv+ti+2)
let tdbf = db(tf)
let tphf = 180/PI*cph(tf)
meas ac fcf when tdbf=0 fall=1
meas ac phf find tphf when tdbf=0 fall=1
let pm_fast_deg = 180 + phf
print pm_fast_deg
wrdata loop_fast.txt tdbf tphf
* fast mode closed loop
alter ip acmag=0
alter vin acmag=1
ac dec 20 0.001 100meg
let gf = db(v(out))
meas ac gpkf max gf
let glf = gpkf - 3
meas ac fhif when gf=glf fall=last
meas ac flof when gf=glf rise=1
meas ac g1kf find gf at=1k
let bw_fast_khz = fhif/1000
let gain_db = g1kf
let hp_hz = flof
print bw_fast_khz gain_db hp_hz
alter vin acmag=0
* input noise at 50 kHz, referred to INN
noise v(out) vin lin 2 50k 51k
setplot previous
let noise_nv = inoise_spectrum[0]*1e9
print noise_nv
* slow mode loop gain
alter vspd dc = 0
alter vp acmag=1
ac dec 20 10 1g
let tv = -v(outl)/v(fbl)
set pv = $curplot
alter vp acmag=0
alter ip acmag=1
ac dec 20 10 1g
let ti = i(vp)/(1-i(vp))
let ts = ({$pv}.tv*ti-1)/({$pv}.tv+ti+2)
let tdbs = db(ts)
let tphs = 180/PI*cph(ts)
meas ac fcs when tdbs=0 fall=1
meas ac phs find tphs when tdbs=0 fall=1
let pm_slow_deg = 180 + phs
print pm_slow_deg
wrdata loop_slow.txt tdbs tphs
* slow mode closed loop
alter ip acmag=0
alter vin acmag=1
ac dec 20 0.001 100meg
let gs = db(v(out))
meas ac gpks max gs
let gls = gpks - 3
meas ac fhis when gs=gls fall=last
meas ac flos when gs=gls rise=1
meas ac g1ks find gs at=1k
let bw_slow_khz = fhis/1000
print bw_slow_khz
alter vin acmag=0
* settling loop gain, fast mode
* SETTLE_1 closes the switch, which brings the feedback factor near 1 while the slow load is held.
alter vset dc = $vhs
alter vspd dc = $vhs
alter vp acmag=1
ac dec 20 10 1g
let tv = -v(outl)/v(fbl)
set pv = $curplot
alter vp acmag=0
alter ip acmag=1
ac dec 20 10 1g
let ti = i(vp)/(1-i(vp))
let tx = ({$pv}.tv*ti-1)/({$pv}.tv+ti+2)
let tdbx = db(tx)
let tphx = 180/PI*cph(tx)
meas ac fcx when tdbx=0 fall=1
meas ac phx find tphx when tdbx=0 fall=1
alter ip acmag=0
let pm_settle_deg = 180 + phx
print pm_settle_deg
.endc
.end
