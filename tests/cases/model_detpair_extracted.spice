* lw_detpair, extracted by Magic
.subckt lw_detpair VDDA VSSA RFIN VG IBDET SETTLE_DET DET_OUT REP_OUT
X14 kd IBDET VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=8
X20 VDDA g1 DET_OUT DET_OUT sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=0.35
X22 REP_OUT g2 VDDA REP_OUT sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=0.35
X24 DET_OUT IBDET kd VSSA sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
X28 VDDA g2 REP_OUT REP_OUT sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=0.35
X32 DET_OUT g1 VDDA DET_OUT sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=0.35
X3 md md g1 VG sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
X6 RFIN VSSA VSSA sky130_fd_pr__res_high_po_5p73 l=4.08
X16 g1 RFIN sky130_fd_pr__cap_mim_m3_1 l=22 w=22
.ends lw_detpair
