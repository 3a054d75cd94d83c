detpair_conv: lw_detpair alone, DET_OUT - REP_OUT with a 6 mV peak carrier at 433.92 MHz
* The bench stands in for lw_bias: VG from 1.0 V through 100 kohm with a 1 pF decoupling MIM (lw_bias
* gives 0.90 to 1.11 V over the corners), IBDET from a 50 nA source into the pair's reference diode.
* Each output drives a 2 pF kit MIM to VSSA, the stand-in for the Cin1 of lw_bbamp used by det_op.
* Figure vd6_uv: DET_OUT - REP_OUT averaged over 3.8..4 us with a 6 mV peak carrier on RFIN (EMF 12 mV
* behind 300 ohm), so it holds the conversion and the pair's static offset together.
* Solver: reltol = 1e-6 and tmax = T/40 of the carrier; the gates sit behind about 1e12 ohm and would
* integrate the Newton error of a looser reltol as charge.

Vdd vdd 0 {vdd}
Rdd vdd vdda 10
Vvg vgs 0 1.0
Rvg vgs vg 100k
XCvg vg 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
Ibd vdda ibdet 50n
* SETTLE_DET high at the DC point, so every pseudo-resistor node starts tied to VG; released at 5..7 ns.
Vset set 0 pwl(0 {vdd} 5n {vdd} 7n 0)
Vrf rfs 0 dc 0 sin(0 12m 433.92e6 20n)
Rs rfs rfin 300
Xd vdda 0 rfin vg ibdet set det_out rep_out lw_detpair
XLD det_out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
XLR rep_out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1

.control
set num_threads=1
option reltol=1e-6
tran 0.2n 4u 0 0.0576n
let vd = v(det_out)-v(rep_out)
meas tran vdk avg vd from=3.8u to=4u
meas tran vok avg v(det_out) from=3.8u to=4u
if vok < 0.3
  echo "detpair_conv: DET_OUT left its operating point ($&vok V)"
  quit 1
end
let vd6_uv = vdk*1e6
let vdet_v = vok
echo "vdet_v = $&vdet_v"
echo "vd6_uv = $&vd6_uv"
.endc
.end
