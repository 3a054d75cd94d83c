detpair_conv: lw_detpair alone, DET_OUT - REP_OUT with a 6 mV peak carrier at 433.92 MHz

* stand-in for lw_bias, which gives VG of 0.90 to 1.11 V over the corners
Vdd vdd 0 {vdd}
Rdd vdd vdda 10
Vvg vgs 0 1.0
Rvg vgs vg 100k
XCvg vg 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
Ibd vdda ibdet 50n
* SETTLE_DET high at the DC point, so every pseudo-resistor node starts tied to VG. It is released
* at 5 to 7 ns.
Vset set 0 pwl(0 {vdd} 5n {vdd} 7n 0)
Vrf rfs 0 dc 0 sin(0 12m 433.92e6 20n)
Rs rfs rfin 300
Xd vdda 0 rfin vg ibdet set det_out rep_out lw_detpair
* 2 pF stand-ins for the Cin1 of lw_bbamp, as in det_op
XLD det_out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
XLR rep_out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1

.control
set num_threads=1
* Use reltol 1e-6 and tmax T/40. The gates sit behind about 1e12 ohm and would integrate the
* Newton error of a looser reltol as charge.
option reltol=1e-6
tran 0.2n 4u 0 0.0576n
let vd = v(det_out)-v(rep_out)
meas tran vdk avg vd from=3.8u to=4u
meas tran vok avg v(det_out) from=3.8u to=4u
if vok < 0.3
  echo "detpair_conv: DET_OUT left its operating point ($&vok V)"
  quit 1
end
* vd6_uv holds the conversion and the pair's static offset together.
let vd6_uv = vdk*1e6
let vdet_v = vok
echo "vdet_v = $&vdet_v"
echo "vd6_uv = $&vd6_uv"
.endc
.end
