bbamp_op: lw_bbamp operating point in fast mode, headroom of its tail and cascodes, supply current

* supplies and bias, XDUT fed through Vmb
Vsup vdd 0 {vdd}
Rsa vdd VDDA 10
Rsd vdd VDDD 10
Rsb vdd vdb 10
Vmb vdb VDDB 0
Ibias VDDA IBIAS 100n
XB VDDA 0 IBIAS VBN VBNC VBP VBPC VG VCM1 VCM2 IBDET lw_bias
VIBD IBDET 0 0

* detector and replica outputs
Vdc vdet 0 0.5
Rdn vdet INN 83k
XCHN INN 0 sky130_fd_pr__cap_mim_m3_1 W=38 L=38 MF=1 m=1
Rdp vdet INP 83k
XCHP INP 0 sky130_fd_pr__cap_mim_m3_1 W=38 L=38 MF=1 m=1

* fast mode, settle switch open
Vset SET1 0 0
Vspd SPD 0 {vdd}

* FB tied to OUT, lw_gain2 and slicer as load
XDUT VDDB 0 INN INP OUT OUT VCM1 VBN VBNC VBP VBPC SET1 SPD lw_bbamp
XG1 VDDA 0 OUT OUT2 VCM2 VBN VBNC VBP VBPC 0 0 0 lw_gain2
XS1 VDDD 0 OUT2 VCM2 0 0 VDDD 0 0 VDDD 0 D1 lw_slicer

.control
set num_threads=1
* The pseudo-resistor nodes sit behind 1e13 ohm, so the operating point is solved at reltol=1e-3
* and again at gmin=1e-12 where Newton still finds none. gmin shunts only the pseudo-resistors and
* leaves the bias figures unchanged.
option sparse reltol=1e-3
op
let op_gmin = 1e-15
if abs(v(out) - v(vcm1)) > 0.05
  option gmin=1e-12
  op
  let op_gmin = 1e-12
end
let out_dc_mv = v(out)*1000
let vcm1_mv = v(vcm1)*1000
print op_gmin out_dc_mv vcm1_mv
if abs(v(out) - v(vcm1)) > 0.05
  echo "bbamp_op: no operating point with OUT near VCM1"
  quit 1
end

let idd_ua = i(vmb)*1e6

* least Vds - Vdsat of tail, pair, loads and cascodes
let hmin = 10
let h = abs(@m.xdut.xcore.xmt.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xdut.xcore.xmtc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmtc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if h < hmin
  let hmin = h
end
let h = abs(@m.xdut.xcore.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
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
let headroom_mv = hmin*1000
print idd_ua headroom_mv
.endc
.end
