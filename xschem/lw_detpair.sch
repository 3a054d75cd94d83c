v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lw_detpair: constant-current subthreshold source-follower detector and its identical replica} -400 -300 0 0 0.4 0.4 {}
T {M1 in weak inversion with body on source; its drain current is held by a cascoded sink, so Id0*I0(a*Vs/V0) = Ibias and DET_OUT rises by V0*ln I0(a*Vs/V0).} -400 -240 0 0 0.25 0.25 {}
T {IBDET: 50 nA sourced by lw_bias into the composite diode MRC/MRS; each sink copies it 1 : 9.6 (0.47 to 0.49 uA over corners). SETTLE_DET high shorts both gate pseudo-resistors to VG.} -400 -210 0 0 0.25 0.25 {}
T {Both sides identical: the replica Cc goes to VSSA instead of RFIN. Each follower (M1D, M1R) and each PMOS group (switch, dummy, pseudo-resistor) has its own well.} -400 -180 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=VDDA}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=VSSA}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=RFIN}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=VG}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=IBDET}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=SETTLE_DET}
C {devices/opin.sym} -400 240 0 0 {name=p6 lab=DET_OUT}
C {devices/opin.sym} -400 280 0 0 {name=p7 lab=REP_OUT}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=RT
L=4.08
model=res_high_po_5p73
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l_RT_P lab=RFIN}
C {devices/lab_pin.sym} 0 30 0 1 {name=l_RT_M lab=VSSA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_RT_B lab=VSSA}
T {300 ohm termination of the RF pin (res_high_po 5.73 um wide, L = 4.08 um)} 70 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MI1N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l_MI1N_D lab=SB}
C {devices/lab_pin.sym} 680 0 0 0 {name=l_MI1N_G lab=SETTLE_DET}
C {devices/lab_pin.sym} 720 30 0 1 {name=l_MI1N_S lab=VSSA}
C {devices/lab_pin.sym} 720 0 0 1 {name=l_MI1N_B lab=VSSA}
T {input inverter: minimum size, sees a 2 ns edge} 770 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MI1P
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l_MI1P_S lab=VDDA}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l_MI1P_G lab=SETTLE_DET}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l_MI1P_D lab=SB}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l_MI1P_B lab=VDDA}
T {input inverter PMOS, twice N for a mid-rail trip} 1470 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MI2N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l_MI2N_D lab=S}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l_MI2N_G lab=SB}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l_MI2N_S lab=VSSA}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l_MI2N_B lab=VSSA}
T {second inverter: complement for the dummies} 2170 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MI2P
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l_MI2P_S lab=VDDA}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l_MI2P_G lab=SB}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l_MI2P_D lab=S}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l_MI2P_B lab=VDDA}
T {second inverter PMOS} 2870 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 0 0 0 {name=MRC
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l_MRC_D lab=IBDET}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l_MRC_G lab=IBDET}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l_MRC_S lab=k0}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l_MRC_B lab=VSSA}
T {reference top: one finger of the sink cascode MC (W=1 L=1 at 50 nA, near the 60 nA a finger of MC carries)} 3570 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MRSA
L=16
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 1 {name=l_MRSA_D lab=k0}
C {devices/lab_pin.sym} -20 260 0 0 {name=l_MRSA_G lab=IBDET}
C {devices/lab_pin.sym} 20 290 0 1 {name=l_MRSA_S lab=mrs_1}
C {devices/lab_pin.sym} 20 260 0 1 {name=l_MRSA_B lab=VSSA}
T {reference bottom: 9 sink units in series at 50 nA, so one unit carries about 480 nA (series stacking runs about 7 % strong)} 70 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 260 0 0 {name=MRSB
L=16
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 230 0 1 {name=l_MRSB_D lab=mrs_1}
C {devices/lab_pin.sym} 680 260 0 0 {name=l_MRSB_G lab=IBDET}
C {devices/lab_pin.sym} 720 290 0 1 {name=l_MRSB_S lab=mrs_2}
C {devices/lab_pin.sym} 720 260 0 1 {name=l_MRSB_B lab=VSSA}
T {series unit 2 of 9 of MRS} 770 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 260 0 0 {name=MRSC
L=16
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l_MRSC_D lab=mrs_2}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l_MRSC_G lab=IBDET}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l_MRSC_S lab=mrs_3}
C {devices/lab_pin.sym} 1420 260 0 1 {name=l_MRSC_B lab=VSSA}
T {series unit 3 of 9 of MRS} 1470 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=MRSD
L=16
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l_MRSD_D lab=mrs_3}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l_MRSD_G lab=IBDET}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l_MRSD_S lab=mrs_4}
C {devices/lab_pin.sym} 2120 260 0 1 {name=l_MRSD_B lab=VSSA}
T {series unit 4 of 9 of MRS} 2170 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 260 0 0 {name=MRSE
L=16
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l_MRSE_D lab=mrs_4}
C {devices/lab_pin.sym} 2780 260 0 0 {name=l_MRSE_G lab=IBDET}
C {devices/lab_pin.sym} 2820 290 0 1 {name=l_MRSE_S lab=mrs_5}
C {devices/lab_pin.sym} 2820 260 0 1 {name=l_MRSE_B lab=VSSA}
T {series unit 5 of 9 of MRS} 2870 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 260 0 0 {name=MRSF
L=16
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 230 0 1 {name=l_MRSF_D lab=mrs_5}
C {devices/lab_pin.sym} 3480 260 0 0 {name=l_MRSF_G lab=IBDET}
C {devices/lab_pin.sym} 3520 290 0 1 {name=l_MRSF_S lab=mrs_6}
C {devices/lab_pin.sym} 3520 260 0 1 {name=l_MRSF_B lab=VSSA}
T {series unit 6 of 9 of MRS} 3570 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MRSG
L=16
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 490 0 1 {name=l_MRSG_D lab=mrs_6}
C {devices/lab_pin.sym} -20 520 0 0 {name=l_MRSG_G lab=IBDET}
C {devices/lab_pin.sym} 20 550 0 1 {name=l_MRSG_S lab=mrs_7}
C {devices/lab_pin.sym} 20 520 0 1 {name=l_MRSG_B lab=VSSA}
T {series unit 7 of 9 of MRS} 70 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 520 0 0 {name=MRSH
L=16
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 490 0 1 {name=l_MRSH_D lab=mrs_7}
C {devices/lab_pin.sym} 680 520 0 0 {name=l_MRSH_G lab=IBDET}
C {devices/lab_pin.sym} 720 550 0 1 {name=l_MRSH_S lab=mrs_8}
C {devices/lab_pin.sym} 720 520 0 1 {name=l_MRSH_B lab=VSSA}
T {TE770} 770 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MRSI
L=16
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l_MRSI_D lab=mrs_8}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l_MRSI_G lab=IBDET}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l_MRSI_S lab=VSSA}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l_MRSI_B lab=VSSA}
T {TE70} 70 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 520 0 0 {name=CCD model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 1400 490 0 1 {name=l_CCD_c0 lab=G1}
C {devices/lab_pin.sym} 1400 550 0 1 {name=l_CCD_c1 lab=RFIN}
T {Cc about 1 pF MIM (detector), bottom plate on RFIN; with Cgg about 19 fF the pin-to-gate gain a is about 0.98} 1470 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 520 0 0 {name=MPRDA
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 490 0 1 {name=l_MPRDA_S lab=G1}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l_MPRDA_G lab=MD}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l_MPRDA_D lab=MD}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l_MPRDA_B lab=VG}
T {pseudo-resistor half (gate and source on the middle node), regular-Vt PMOS: R about 1e12 ohm (fast_hot) and above; well on VG} 2170 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 520 0 0 {name=MPRDB
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 490 0 1 {name=l_MPRDB_S lab=VG}
C {devices/lab_pin.sym} 2780 520 0 0 {name=l_MPRDB_G lab=MD}
C {devices/lab_pin.sym} 2820 550 0 1 {name=l_MPRDB_D lab=MD}
C {devices/lab_pin.sym} 2820 520 0 1 {name=l_MPRDB_B lab=VG}
T {pseudo-resistor other half, back to back so the resistor rectifies no RF} 2870 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 520 0 0 {name=MSWD
L=0.35
W=0.84
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 490 0 1 {name=l_MSWD_S lab=VG}
C {devices/lab_pin.sym} 3480 520 0 0 {name=l_MSWD_G lab=SB}
C {devices/lab_pin.sym} 3520 550 0 1 {name=l_MSWD_D lab=G1}
C {devices/lab_pin.sym} 3520 520 0 1 {name=l_MSWD_B lab=VG}
T {settle switch, 2 fingers of 0.42/0.35, well on VG (no junction bias on the gate); on for SETTLE_DET high, Ron of tens of kohm} 3570 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MSMD
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 750 0 1 {name=l_MSMD_S lab=VG}
C {devices/lab_pin.sym} -20 780 0 0 {name=l_MSMD_G lab=SB}
C {devices/lab_pin.sym} 20 810 0 1 {name=l_MSMD_D lab=MD}
C {devices/lab_pin.sym} 20 780 0 1 {name=l_MSMD_B lab=VG}
T {middle-node reset: ties the pseudo-resistor middle to VG while SETTLE_DET is high, so both halves start from zero bias; minimum size} 70 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 780 0 0 {name=MDUD
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 750 0 1 {name=l_MDUD_S lab=G1}
C {devices/lab_pin.sym} 680 780 0 0 {name=l_MDUD_G lab=S}
C {devices/lab_pin.sym} 720 810 0 1 {name=l_MDUD_D lab=G1}
C {devices/lab_pin.sym} 720 780 0 1 {name=l_MDUD_B lab=VG}
T {dummy: one finger = half the switch, source and drain on the gate, driven in antiphase to take back the channel charge} 770 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 780 0 0 {name=M1D
L=0.35
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l_M1D_D lab=VDDA}
C {devices/lab_pin.sym} 1380 780 0 0 {name=l_M1D_G lab=G1}
C {devices/lab_pin.sym} 1420 810 0 1 {name=l_M1D_S lab=DET_OUT}
C {devices/lab_pin.sym} 1420 780 0 1 {name=l_M1D_B lab=DET_OUT}
T {detector follower M1: W=16 L=0.35 at 0.48 uA, where the noise of M1 and of the sink at DET_OUT falls as 1/Id; IC 0.02..0.04 (<= 0.05) over corners; body on source in its own deep-n-well p-well} 1470 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 780 0 0 {name=CHD model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 2100 750 0 1 {name=l_CHD_c0 lab=DET_OUT}
C {devices/lab_pin.sym} 2100 810 0 1 {name=l_CHD_c1 lab=VSSA}
T {hold capacitor about 3 pF MIM: with the bbamp Cin1 (about 2 pF) the output pole gm1/(2 pi C) sits near 350..420 kHz} 2170 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 780 0 0 {name=MCD
L=1
W=8
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 750 0 1 {name=l_MCD_D lab=DET_OUT}
C {devices/lab_pin.sym} 2780 780 0 0 {name=l_MCD_G lab=IBDET}
C {devices/lab_pin.sym} 2820 810 0 1 {name=l_MCD_S lab=KD}
C {devices/lab_pin.sym} 2820 780 0 1 {name=l_MCD_B lab=VSSA}
T {sink cascode (self-cascode top): wide lvt in weak inversion keeps MS at Vds - Vdsat >= 80 mV} 2870 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 780 0 0 {name=MSD
L=16
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 750 0 1 {name=l_MSD_D lab=KD}
C {devices/lab_pin.sym} 3480 780 0 0 {name=l_MSD_G lab=IBDET}
C {devices/lab_pin.sym} 3520 810 0 1 {name=l_MSD_S lab=VSSA}
C {devices/lab_pin.sym} 3520 780 0 1 {name=l_MSD_B lab=VSSA}
T {sink: W=0.42 L=16 in strong inversion (gm/Id about 4), gm_sink about gm1/6; the long gate keeps its 1/f noise and gm low, which at L=8 led the noise at DET_OUT} 3570 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1040 0 0 {name=CCR model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 1400 1010 0 1 {name=l_CCR_c0 lab=G2}
C {devices/lab_pin.sym} 1400 1070 0 1 {name=l_CCR_c1 lab=VSSA}
T {Cc about 1 pF MIM (replica), bottom plate on VSSA; with Cgg about 19 fF the pin-to-gate gain a is about 0.98} 1470 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1040 0 0 {name=MPRRA
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 1010 0 1 {name=l_MPRRA_S lab=G2}
C {devices/lab_pin.sym} 2080 1040 0 0 {name=l_MPRRA_G lab=MR}
C {devices/lab_pin.sym} 2120 1070 0 1 {name=l_MPRRA_D lab=MR}
C {devices/lab_pin.sym} 2120 1040 0 1 {name=l_MPRRA_B lab=VG}
T {pseudo-resistor half (gate and source on the middle node), regular-Vt PMOS: R about 1e12 ohm (fast_hot) and above; well on VG} 2170 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1040 0 0 {name=MPRRB
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1010 0 1 {name=l_MPRRB_S lab=VG}
C {devices/lab_pin.sym} 2780 1040 0 0 {name=l_MPRRB_G lab=MR}
C {devices/lab_pin.sym} 2820 1070 0 1 {name=l_MPRRB_D lab=MR}
C {devices/lab_pin.sym} 2820 1040 0 1 {name=l_MPRRB_B lab=VG}
T {pseudo-resistor other half, back to back so the resistor rectifies no RF} 2870 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 1040 0 0 {name=MSWR
L=0.35
W=0.84
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 1010 0 1 {name=l_MSWR_S lab=VG}
C {devices/lab_pin.sym} 3480 1040 0 0 {name=l_MSWR_G lab=SB}
C {devices/lab_pin.sym} 3520 1070 0 1 {name=l_MSWR_D lab=G2}
C {devices/lab_pin.sym} 3520 1040 0 1 {name=l_MSWR_B lab=VG}
T {settle switch, 2 fingers of 0.42/0.35, well on VG (no junction bias on the gate); on for SETTLE_DET high, Ron of tens of kohm} 3570 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MSMR
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l_MSMR_S lab=VG}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l_MSMR_G lab=SB}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l_MSMR_D lab=MR}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l_MSMR_B lab=VG}
T {middle-node reset: ties the pseudo-resistor middle to VG while SETTLE_DET is high, so both halves start from zero bias; minimum size} 70 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1300 0 0 {name=MDUR
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1270 0 1 {name=l_MDUR_S lab=G2}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l_MDUR_G lab=S}
C {devices/lab_pin.sym} 720 1330 0 1 {name=l_MDUR_D lab=G2}
C {devices/lab_pin.sym} 720 1300 0 1 {name=l_MDUR_B lab=VG}
T {dummy: one finger = half the switch, source and drain on the gate, driven in antiphase to take back the channel charge} 770 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1300 0 0 {name=M1R
L=0.35
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1270 0 1 {name=l_M1R_D lab=VDDA}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l_M1R_G lab=G2}
C {devices/lab_pin.sym} 1420 1330 0 1 {name=l_M1R_S lab=REP_OUT}
C {devices/lab_pin.sym} 1420 1300 0 1 {name=l_M1R_B lab=REP_OUT}
T {replica follower M1: W=16 L=0.35 at 0.48 uA, where the noise of M1 and of the sink at DET_OUT falls as 1/Id; IC 0.02..0.04 (<= 0.05) over corners; body on source in its own deep-n-well p-well} 1470 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1300 0 0 {name=CHR model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 2100 1270 0 1 {name=l_CHR_c0 lab=REP_OUT}
C {devices/lab_pin.sym} 2100 1330 0 1 {name=l_CHR_c1 lab=VSSA}
T {hold capacitor about 3 pF MIM: with the bbamp Cin1 (about 2 pF) the output pole gm1/(2 pi C) sits near 350..420 kHz} 2170 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1300 0 0 {name=MCR
L=1
W=8
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1270 0 1 {name=l_MCR_D lab=REP_OUT}
C {devices/lab_pin.sym} 2780 1300 0 0 {name=l_MCR_G lab=IBDET}
C {devices/lab_pin.sym} 2820 1330 0 1 {name=l_MCR_S lab=KR}
C {devices/lab_pin.sym} 2820 1300 0 1 {name=l_MCR_B lab=VSSA}
T {sink cascode (self-cascode top): wide lvt in weak inversion keeps MS at Vds - Vdsat >= 80 mV} 2870 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1300 0 0 {name=MSR
L=16
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 1270 0 1 {name=l_MSR_D lab=KR}
C {devices/lab_pin.sym} 3480 1300 0 0 {name=l_MSR_G lab=IBDET}
C {devices/lab_pin.sym} 3520 1330 0 1 {name=l_MSR_S lab=VSSA}
C {devices/lab_pin.sym} 3520 1300 0 1 {name=l_MSR_B lab=VSSA}
T {sink: W=0.42 L=16 in strong inversion (gm/Id about 4), gm_sink about gm1/6; the long gate keeps its 1/f noise and gm low, which at L=8 led the noise at DET_OUT} 3570 1340 0 0 0.15 0.15 {}
