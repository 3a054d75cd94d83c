bbamp_gain: lw_bbamp alone, closed-loop gain at 10 kHz and bandwidth in fast mode

Vsup vdd 0 {vdd}
Rsa vdd VDDA 10

* bias generators copied from lw_bias
XGB pg VBPC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=20 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XGA VBPC VBPC pg VDDA sky130_fd_pr__pfet_01v8_lvt L=20 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Ipc VBPC 0 25n
XPR p1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRC VBP VBPC p1 VDDA sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ipb VBP 0 100n
Icm VDDA VCM1 50n
XCM VCM1 VCM1 cm1 0 sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCMB cm1 VCM1 cm2 0 sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCMC cm2 VCM1 0 0 sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCV VCM1 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
Rbn VBN 0 1meg
Rbnc VBNC 0 1meg

* detector source impedance and hold capacitors
Vdc vdet 0 0.5
Vin vinn vdet dc 0 ac 1
Rdn vinn INN 83k
XCHN INN 0 sky130_fd_pr__cap_mim_m3_1 W=38 L=38 MF=1 m=1
Rdp vdet INP 83k
XCHP INP 0 sky130_fd_pr__cap_mim_m3_1 W=38 L=38 MF=1 m=1

* fast mode, settle switch open
Vset set1 0 0
Rset set1 SET1 1k
Vspd spd 0 {vdd}
Rspd spd SPD 1k

XDUT VDDA 0 INN INP OUT OUT VCM1 VBN VBNC VBP VBPC SET1 SPD lw_bbamp
* lw_gain2 input, 0.19 pF
XCL OUT 0 sky130_fd_pr__cap_mim_m3_1 W=9.6 L=9.6 MF=1 m=1

.control
set num_threads=1
* The pseudo-resistor nodes sit behind 1e13 ohm, so the operating point is solved at reltol=1e-3
* and again at gmin=1e-12 where Newton still finds none (OUT then far from VCM1).
option sparse reltol=1e-3
op
if abs(v(out) - v(vcm1)) > 0.05
  option gmin=1e-12
  op
end
let out_dc_mv = v(out)*1000
print out_dc_mv
* gain at 10 kHz and bandwidth
ac dec 20 10 10meg
let g = db(v(out))
meas ac gain_db find g at=10k
meas ac gpk max g
let glow = gpk - 3
meas ac fhi when g=glow fall=last
let bw_fast_khz = fhi/1000
print gain_db bw_fast_khz
.endc
.end
