bbamp_loop: lw_bbamp loop gain in both speeds and while settling, closed-loop response, noise
* Biased by lw_bias from a 100 nA reference. Two whole copies of the amplifier, each loaded by its own lw_gain2
* (which drives an lw_slicer held in reset, TRIM at code 18):
* XDUT, with FB tied to OUT as in the macro, gives the closed-loop figures, noise and operating point;
* XLP carries a Middlebrook double-injection probe between its OUT and FB, where the loop is a single wire
* (the OTA's output on one side, the feedback network on the other) and the probe keeps the DC point.
* INN and INP are driven as lw_detpair drives them: a follower of 1/(12 uA/V) = 83 kohm behind a 3 pF
* hold capacitor. The 83 kohm is written noiseless (noisy=0): noise_nv is the amplifier's own noise,
* referred to INN, with the detector's impedance in place; the detector's noise is budgeted on its own.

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

* detector and replica outputs (DC 0.5 V) through their source impedance, with their hold capacitors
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

* controls: 0 / vdd levels with 2 ns edges (PWL set in .control for the settling run)
Vset SET1 0 0
Vspd SPD 0 0

XDUT VDDB 0 INN INP OUT OUT VCM1 VBN VBNC VBP VBPC SET1 SPD lw_bbamp
XG1 VDDA 0 OUT OUT2 VCM2 VBN VBNC VBP VBPC 0 lw_gain2
XS1 VDDD 0 OUT2 VCM2 0 0 VDDD 0 0 VDDD 0 D1 lw_slicer

* loop probe: series source from OUTL to FBL, shunt current into FBL
XLP VDDL 0 INNL INPL OUTL FBL VCM1 VBN VBNC VBP VBPC SET1 SPD lw_bbamp
Vp FBL OUTL dc 0 ac 0
Ip 0 FBL dc 0 ac 0
XG2 VDDA 0 OUTL OUT2L VCM2 VBN VBNC VBP VBPC 0 lw_gain2
XS2 VDDD 0 OUT2L VCM2 0 0 VDDD 0 0 VDDD 0 D2 lw_slicer

.control
set num_threads=1
* The configuration's reltol=1e-4 with gmin=1e-15 leaves Newton without a DC point here (pseudo-resistor
* and bias nodes of 1e13..1e16 ohm); these small-signal figures are unchanged by reltol=1e-3 on the
* operating point, which is printed (out_dc_mv, vcm*_mv) so that a wrong point shows.
option sparse reltol=1e-3
* ---- fast mode: operating point, current
op
let vhigh = v(vdd)
set vhs = $&vhigh
alter vspd dc = $vhs
op
* Where Newton still finds no DC point (ngspice then returns a transient point that is not a
* steady state), the stage output is far from VCM1: fall back to gmin=1e-12 and say so (op_gmin).
* Only hp_hz depends on gmin (it shunts the pseudo-resistors); it reads high under the fallback.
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
* ---- fast mode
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
* noise at 50 kHz, referred to INN (KLU breaks .noise: the sparse solver is set above)
noise v(out) vin lin 2 50k 51k
setplot previous
let noise_nv = inoise_spectrum[0]*1e9
print noise_nv
* ---- slow mode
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
* ---- SETTLE_1 high (switch closed, feedback factor near 1), SPEED_F high: the slow load must be held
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
