v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lw_slicer: clock buffer, R-MIM input networks, StrongARM with 6-bit complementary MOS-capacitor threshold trim on the integration nodes P/Q, NAND SR latch. D = 1 when IN - REF is above the threshold; the threshold rises with TRIM.} 0 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=VDDD}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=VSSD}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=IN}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=REF}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=CLK}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=TRIM5}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=TRIM4}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=TRIM3}
C {devices/ipin.sym} -400 320 0 0 {name=p8 lab=TRIM2}
C {devices/ipin.sym} -400 360 0 0 {name=p9 lab=TRIM1}
C {devices/ipin.sym} -400 400 0 0 {name=p10 lab=TRIM0}
C {devices/opin.sym} -400 440 0 0 {name=p11 lab=D}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCK1N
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MCK1N_D lab=ckb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MCK1N_G lab=CLK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MCK1N_S lab=VSSD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MCK1N_B lab=VSSD}
T {minimum: sees CLK through 50 ohm with 2 ns edges; little crowbar charge} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MCK1P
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l_MCK1P_S lab=VDDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_MCK1P_G lab=CLK}
C {devices/lab_pin.sym} 620 30 0 1 {name=l_MCK1P_D lab=ckb}
C {devices/lab_pin.sym} 620 0 0 1 {name=l_MCK1P_B lab=VDDD}
T {twice N for a mid-rail trip point} 660 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MCK2N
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l_MCK2N_D lab=ck}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_MCK2N_G lab=ckb}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l_MCK2N_S lab=VSSD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l_MCK2N_B lab=VSSD}
T {drives tail and four reset gates (about 10 fF) in under 1 ns} 1260 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MCK2P
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l_MCK2P_S lab=VDDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l_MCK2P_G lab=ckb}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l_MCK2P_D lab=ck}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l_MCK2P_B lab=VDDD}
T {twice N for equal edges} 1860 40 0 0 0.15 0.15 {}
C {devices/capa.sym} 2400 0 0 0 {name=CW1
m=1
value=2f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l_CW1_p lab=ck}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l_CW1_m lab=VSSD}
T {estimated wire load} 2460 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 0 0 0 {name=RIN
L=270
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3000 -30 0 1 {name=l_RIN_P lab=IN}
C {devices/lab_pin.sym} 3000 30 0 1 {name=l_RIN_M lab=INI}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l_RIN_B lab=VSSD}
T {298 kohm: with CIN a 0.29 us pole, so a step settles between decisions; kickback lands on CIN as on CREF} 3060 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 0 0 0 {name=RREF
L=270
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3600 -30 0 1 {name=l_RREF_P lab=REF}
C {devices/lab_pin.sym} 3600 30 0 1 {name=l_RREF_M lab=REFI}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l_RREF_B lab=VSSD}
T {identical to RIN so kickback is common-mode} 3660 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 0 0 0 {name=CIN
model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 4200 -30 0 1 {name=l_CIN_c0 lab=INI}
C {devices/lab_pin.sym} 4200 30 0 1 {name=l_CIN_c1 lab=VSSD}
T {0.98 pF: the pair's gate kick (about 7 fC) moves INI by about 7 mV, the same as REFI (common-mode)} 4260 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=CREF
model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 0 230 0 1 {name=l_CREF_c0 lab=REFI}
C {devices/lab_pin.sym} 0 290 0 1 {name=l_CREF_c1 lab=VSSD}
T {identical to CIN} 60 300 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 260 0 0 {name=CW2
m=1
value=2f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 600 230 0 1 {name=l_CW2_p lab=INI}
C {devices/lab_pin.sym} 600 290 0 1 {name=l_CW2_m lab=VSSD}
T {estimated wire load} 660 300 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 260 0 0 {name=CW3
m=1
value=2f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l_CW3_p lab=REFI}
C {devices/lab_pin.sym} 1200 290 0 1 {name=l_CW3_m lab=VSSD}
T {estimated wire load} 1260 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=MTAIL
L=0.15
W=2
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
C {devices/lab_pin.sym} 1820 230 0 1 {name=l_MTAIL_D lab=tail}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l_MTAIL_G lab=ck}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l_MTAIL_S lab=VSSD}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l_MTAIL_B lab=VSSD}
T {switch, in triode while CLK is high: under 10 mV drop at the pair current, so the pair keeps its overdrive} 1860 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 260 0 0 {name=M1
L=2
W=1.5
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
C {devices/lab_pin.sym} 2420 230 0 1 {name=l_M1_D lab=P}
C {devices/lab_pin.sym} 2380 260 0 0 {name=l_M1_G lab=INI}
C {devices/lab_pin.sym} 2420 290 0 1 {name=l_M1_S lab=tail}
C {devices/lab_pin.sym} 2420 260 0 1 {name=l_M1_B lab=VSSD}
T {pair: W/L 0.75 keeps about 9 uA a side so P/Q integrate for about 10 ns (trim drivers settle in 0.1 ns); Vgs-Vth 0.23 V at ss/0 C with REF 0.85 V; 3 um2 for offset} 2460 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 260 0 0 {name=M2
L=2
W=1.5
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
C {devices/lab_pin.sym} 3020 230 0 1 {name=l_M2_D lab=Q}
C {devices/lab_pin.sym} 2980 260 0 0 {name=l_M2_G lab=REFI}
C {devices/lab_pin.sym} 3020 290 0 1 {name=l_M2_S lab=tail}
C {devices/lab_pin.sym} 3020 260 0 1 {name=l_M2_B lab=VSSD}
T {matched to M1} 3060 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 260 0 0 {name=M3
L=0.3
W=1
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
C {devices/lab_pin.sym} 3620 230 0 1 {name=l_M3_D lab=X}
C {devices/lab_pin.sym} 3580 260 0 0 {name=l_M3_G lab=Y}
C {devices/lab_pin.sym} 3620 290 0 1 {name=l_M3_S lab=P}
C {devices/lab_pin.sym} 3620 260 0 1 {name=l_M3_B lab=VSSD}
T {latch NMOS: turns on once P/Q fall by its Vth (body effect), ending the integration; offset divided by the phase-1 gain} 3660 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 260 0 0 {name=M4
L=0.3
W=1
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
C {devices/lab_pin.sym} 4220 230 0 1 {name=l_M4_D lab=Y}
C {devices/lab_pin.sym} 4180 260 0 0 {name=l_M4_G lab=X}
C {devices/lab_pin.sym} 4220 290 0 1 {name=l_M4_S lab=Q}
C {devices/lab_pin.sym} 4220 260 0 1 {name=l_M4_B lab=VSSD}
T {matched to M3} 4260 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M5
L=0.3
W=1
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
C {devices/lab_pin.sym} 20 490 0 1 {name=l_M5_S lab=VDDD}
C {devices/lab_pin.sym} -20 520 0 0 {name=l_M5_G lab=Y}
C {devices/lab_pin.sym} 20 550 0 1 {name=l_M5_D lab=X}
C {devices/lab_pin.sym} 20 520 0 1 {name=l_M5_B lab=VDDD}
T {latch PMOS: regenerates X/Y to the rails; regular Vth still resolves within 10 ns at slow_cold} 60 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=M6
L=0.3
W=1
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
C {devices/lab_pin.sym} 620 490 0 1 {name=l_M6_S lab=VDDD}
C {devices/lab_pin.sym} 580 520 0 0 {name=l_M6_G lab=X}
C {devices/lab_pin.sym} 620 550 0 1 {name=l_M6_D lab=Y}
C {devices/lab_pin.sym} 620 520 0 1 {name=l_M6_B lab=VDDD}
T {matched to M5} 660 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=MRP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l_MRP_S lab=VDDD}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l_MRP_G lab=ck}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l_MRP_D lab=P}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l_MRP_B lab=VDDD}
T {reset to VDDD while CLK is low: minimum, 625 ns is ample} 1260 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 520 0 0 {name=MRQ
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l_MRQ_S lab=VDDD}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l_MRQ_G lab=ck}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l_MRQ_D lab=Q}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l_MRQ_B lab=VDDD}
T {reset to VDDD while CLK is low: minimum, 625 ns is ample} 1860 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 520 0 0 {name=MRX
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 490 0 1 {name=l_MRX_S lab=VDDD}
C {devices/lab_pin.sym} 2380 520 0 0 {name=l_MRX_G lab=ck}
C {devices/lab_pin.sym} 2420 550 0 1 {name=l_MRX_D lab=X}
C {devices/lab_pin.sym} 2420 520 0 1 {name=l_MRX_B lab=VDDD}
T {reset to VDDD while CLK is low: minimum, 625 ns is ample} 2460 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 520 0 0 {name=MRY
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 490 0 1 {name=l_MRY_S lab=VDDD}
C {devices/lab_pin.sym} 2980 520 0 0 {name=l_MRY_G lab=ck}
C {devices/lab_pin.sym} 3020 550 0 1 {name=l_MRY_D lab=Y}
C {devices/lab_pin.sym} 3020 520 0 1 {name=l_MRY_B lab=VDDD}
T {reset to VDDD while CLK is low: minimum, 625 ns is ample} 3060 560 0 0 0.15 0.15 {}
C {devices/capa.sym} 3600 520 0 0 {name=CW4
m=1
value=2f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 3600 490 0 1 {name=l_CW4_p lab=P}
C {devices/lab_pin.sym} 3600 550 0 1 {name=l_CW4_m lab=VSSD}
T {estimated wire load} 3660 560 0 0 0.15 0.15 {}
C {devices/capa.sym} 4200 520 0 0 {name=CW5
m=1
value=2f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 4200 490 0 1 {name=l_CW5_p lab=Q}
C {devices/lab_pin.sym} 4200 550 0 1 {name=l_CW5_m lab=VSSD}
T {estimated wire load} 4260 560 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 780 0 0 {name=CW6
m=1
value=2f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 0 750 0 1 {name=l_CW6_p lab=X}
C {devices/lab_pin.sym} 0 810 0 1 {name=l_CW6_m lab=VSSD}
T {estimated wire load} 60 820 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 780 0 0 {name=CW7
m=1
value=2f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 600 750 0 1 {name=l_CW7_p lab=Y}
C {devices/lab_pin.sym} 600 810 0 1 {name=l_CW7_m lab=VSSD}
T {estimated wire load} 660 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=MFIX
L=0.15
W=0.42
nf=1
mult=27
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l_MFIX_D lab=VSSD}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l_MFIX_G lab=P}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l_MFIX_S lab=VSSD}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l_MFIX_B lab=VSSD}
T {27 trim units always on at P: puts zero imbalance near code 18} 1260 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 780 0 0 {name=MFIXR
L=0.15
W=0.42
nf=1
mult=27
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l_MFIXR_D lab=VDDD}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l_MFIXR_G lab=Q}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l_MFIXR_S lab=VDDD}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l_MFIXR_B lab=VSSD}
T {27 trim units always off at Q: the fixed part differs by 27 unit steps and the unit counts match} 1860 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 780 0 0 {name=MTI5
L=0.15
W=0.42
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 750 0 1 {name=l_MTI5_D lab=tb5}
C {devices/lab_pin.sym} 2380 780 0 0 {name=l_MTI5_G lab=P}
C {devices/lab_pin.sym} 2420 810 0 1 {name=l_MTI5_S lab=tb5}
C {devices/lab_pin.sym} 2420 780 0 1 {name=l_MTI5_B lab=VSSD}
T {32 unit(s) W=0.42 L=0.15 as m copies (nf with 0.42 um fingers leaves the model bin): gate on P, 0.63 fF with the channel held at 0 (TRIM5=1), 0.31 fF at VDDD} 2460 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 780 0 0 {name=MTR5
L=0.15
W=0.42
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 750 0 1 {name=l_MTR5_D lab=t5}
C {devices/lab_pin.sym} 2980 780 0 0 {name=l_MTR5_G lab=Q}
C {devices/lab_pin.sym} 3020 810 0 1 {name=l_MTR5_S lab=t5}
C {devices/lab_pin.sym} 3020 780 0 1 {name=l_MTR5_B lab=VSSD}
T {32 unit(s) as MTI5, gate on Q, on when TRIM5=0: the code moves load from Q to P, total load fixed} 3060 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 780 0 0 {name=MDA5N
L=0.15
W=3.36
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
C {devices/lab_pin.sym} 3620 750 0 1 {name=l_MDA5N_D lab=tb5}
C {devices/lab_pin.sym} 3580 780 0 0 {name=l_MDA5N_G lab=TRIM5}
C {devices/lab_pin.sym} 3620 810 0 1 {name=l_MDA5N_S lab=VSSD}
C {devices/lab_pin.sym} 3620 780 0 1 {name=l_MDA5N_B lab=VSSD}
T {holds the units' channel against P/Q swing: width grows with the bit so R_on*C is the same for bits 2..5} 3660 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 780 0 0 {name=MDA5P
L=0.15
W=3.36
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
C {devices/lab_pin.sym} 4220 750 0 1 {name=l_MDA5P_S lab=VDDD}
C {devices/lab_pin.sym} 4180 780 0 0 {name=l_MDA5P_G lab=TRIM5}
C {devices/lab_pin.sym} 4220 810 0 1 {name=l_MDA5P_D lab=tb5}
C {devices/lab_pin.sym} 4220 780 0 1 {name=l_MDA5P_B lab=VDDD}
T {holds the units' channel against P/Q swing: width grows with the bit so R_on*C is the same for bits 2..5} 4260 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MDB5N
L=0.15
W=3.36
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
C {devices/lab_pin.sym} 20 1010 0 1 {name=l_MDB5N_D lab=t5}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l_MDB5N_G lab=tb5}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l_MDB5N_S lab=VSSD}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l_MDB5N_B lab=VSSD}
T {holds the units' channel against P/Q swing: width grows with the bit so R_on*C is the same for bits 2..5} 60 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1040 0 0 {name=MDB5P
L=0.15
W=3.36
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
C {devices/lab_pin.sym} 620 1010 0 1 {name=l_MDB5P_S lab=VDDD}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l_MDB5P_G lab=tb5}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l_MDB5P_D lab=t5}
C {devices/lab_pin.sym} 620 1040 0 1 {name=l_MDB5P_B lab=VDDD}
T {holds the units' channel against P/Q swing: width grows with the bit so R_on*C is the same for bits 2..5} 660 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1040 0 0 {name=MTI4
L=0.15
W=0.42
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l_MTI4_D lab=tb4}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l_MTI4_G lab=P}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l_MTI4_S lab=tb4}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l_MTI4_B lab=VSSD}
T {16 unit(s) W=0.42 L=0.15 as m copies (nf with 0.42 um fingers leaves the model bin): gate on P, 0.63 fF with the channel held at 0 (TRIM4=1), 0.31 fF at VDDD} 1260 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1040 0 0 {name=MTR4
L=0.15
W=0.42
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l_MTR4_D lab=t4}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l_MTR4_G lab=Q}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l_MTR4_S lab=t4}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l_MTR4_B lab=VSSD}
T {16 unit(s) as MTI4, gate on Q, on when TRIM4=0: the code moves load from Q to P, total load fixed} 1860 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1040 0 0 {name=MDA4N
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 2420 1010 0 1 {name=l_MDA4N_D lab=tb4}
C {devices/lab_pin.sym} 2380 1040 0 0 {name=l_MDA4N_G lab=TRIM4}
C {devices/lab_pin.sym} 2420 1070 0 1 {name=l_MDA4N_S lab=VSSD}
C {devices/lab_pin.sym} 2420 1040 0 1 {name=l_MDA4N_B lab=VSSD}
T {holds the units' channel against P/Q swing: width grows with the bit so R_on*C is the same for bits 2..5} 2460 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1040 0 0 {name=MDA4P
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 3020 1010 0 1 {name=l_MDA4P_S lab=VDDD}
C {devices/lab_pin.sym} 2980 1040 0 0 {name=l_MDA4P_G lab=TRIM4}
C {devices/lab_pin.sym} 3020 1070 0 1 {name=l_MDA4P_D lab=tb4}
C {devices/lab_pin.sym} 3020 1040 0 1 {name=l_MDA4P_B lab=VDDD}
T {holds the units' channel against P/Q swing: width grows with the bit so R_on*C is the same for bits 2..5} 3060 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1040 0 0 {name=MDB4N
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 3620 1010 0 1 {name=l_MDB4N_D lab=t4}
C {devices/lab_pin.sym} 3580 1040 0 0 {name=l_MDB4N_G lab=tb4}
C {devices/lab_pin.sym} 3620 1070 0 1 {name=l_MDB4N_S lab=VSSD}
C {devices/lab_pin.sym} 3620 1040 0 1 {name=l_MDB4N_B lab=VSSD}
T {holds the units' channel against P/Q swing: width grows with the bit so R_on*C is the same for bits 2..5} 3660 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1040 0 0 {name=MDB4P
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 4220 1010 0 1 {name=l_MDB4P_S lab=VDDD}
C {devices/lab_pin.sym} 4180 1040 0 0 {name=l_MDB4P_G lab=tb4}
C {devices/lab_pin.sym} 4220 1070 0 1 {name=l_MDB4P_D lab=t4}
C {devices/lab_pin.sym} 4220 1040 0 1 {name=l_MDB4P_B lab=VDDD}
T {holds the units' channel against P/Q swing: width grows with the bit so R_on*C is the same for bits 2..5} 4260 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MTI3
L=0.15
W=0.42
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l_MTI3_D lab=tb3}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l_MTI3_G lab=P}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l_MTI3_S lab=tb3}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l_MTI3_B lab=VSSD}
T {8 unit(s) W=0.42 L=0.15 as m copies (nf with 0.42 um fingers leaves the model bin): gate on P, 0.63 fF with the channel held at 0 (TRIM3=1), 0.31 fF at VDDD} 60 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=MTR3
L=0.15
W=0.42
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l_MTR3_D lab=t3}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l_MTR3_G lab=Q}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l_MTR3_S lab=t3}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l_MTR3_B lab=VSSD}
T {8 unit(s) as MTI3, gate on Q, on when TRIM3=0: the code moves load from Q to P, total load fixed} 660 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MDA3N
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l_MDA3N_D lab=tb3}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l_MDA3N_G lab=TRIM3}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l_MDA3N_S lab=VSSD}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l_MDA3N_B lab=VSSD}
T {holds the units' channel against P/Q swing: width grows with the bit so R_on*C is the same for bits 2..5} 1260 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1300 0 0 {name=MDA3P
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
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l_MDA3P_S lab=VDDD}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l_MDA3P_G lab=TRIM3}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l_MDA3P_D lab=tb3}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l_MDA3P_B lab=VDDD}
T {holds the units' channel against P/Q swing: width grows with the bit so R_on*C is the same for bits 2..5} 1860 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1300 0 0 {name=MDB3N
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1270 0 1 {name=l_MDB3N_D lab=t3}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l_MDB3N_G lab=tb3}
C {devices/lab_pin.sym} 2420 1330 0 1 {name=l_MDB3N_S lab=VSSD}
C {devices/lab_pin.sym} 2420 1300 0 1 {name=l_MDB3N_B lab=VSSD}
T {holds the units' channel against P/Q swing: width grows with the bit so R_on*C is the same for bits 2..5} 2460 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1300 0 0 {name=MDB3P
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
C {devices/lab_pin.sym} 3020 1270 0 1 {name=l_MDB3P_S lab=VDDD}
C {devices/lab_pin.sym} 2980 1300 0 0 {name=l_MDB3P_G lab=tb3}
C {devices/lab_pin.sym} 3020 1330 0 1 {name=l_MDB3P_D lab=t3}
C {devices/lab_pin.sym} 3020 1300 0 1 {name=l_MDB3P_B lab=VDDD}
T {holds the units' channel against P/Q swing: width grows with the bit so R_on*C is the same for bits 2..5} 3060 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1300 0 0 {name=MTI2
L=0.15
W=0.42
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 1270 0 1 {name=l_MTI2_D lab=tb2}
C {devices/lab_pin.sym} 3580 1300 0 0 {name=l_MTI2_G lab=P}
C {devices/lab_pin.sym} 3620 1330 0 1 {name=l_MTI2_S lab=tb2}
C {devices/lab_pin.sym} 3620 1300 0 1 {name=l_MTI2_B lab=VSSD}
T {4 unit(s) W=0.42 L=0.15 as m copies (nf with 0.42 um fingers leaves the model bin): gate on P, 0.63 fF with the channel held at 0 (TRIM2=1), 0.31 fF at VDDD} 3660 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1300 0 0 {name=MTR2
L=0.15
W=0.42
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 1270 0 1 {name=l_MTR2_D lab=t2}
C {devices/lab_pin.sym} 4180 1300 0 0 {name=l_MTR2_G lab=Q}
C {devices/lab_pin.sym} 4220 1330 0 1 {name=l_MTR2_S lab=t2}
C {devices/lab_pin.sym} 4220 1300 0 1 {name=l_MTR2_B lab=VSSD}
T {4 unit(s) as MTI2, gate on Q, on when TRIM2=0: the code moves load from Q to P, total load fixed} 4260 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MDA2N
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
C {devices/lab_pin.sym} 20 1530 0 1 {name=l_MDA2N_D lab=tb2}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l_MDA2N_G lab=TRIM2}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l_MDA2N_S lab=VSSD}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l_MDA2N_B lab=VSSD}
T {holds the units' channel against P/Q swing: width grows with the bit so R_on*C is the same for bits 2..5} 60 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1560 0 0 {name=MDA2P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l_MDA2P_S lab=VDDD}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l_MDA2P_G lab=TRIM2}
C {devices/lab_pin.sym} 620 1590 0 1 {name=l_MDA2P_D lab=tb2}
C {devices/lab_pin.sym} 620 1560 0 1 {name=l_MDA2P_B lab=VDDD}
T {holds the units' channel against P/Q swing: width grows with the bit so R_on*C is the same for bits 2..5} 660 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1560 0 0 {name=MDB2N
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
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l_MDB2N_D lab=t2}
C {devices/lab_pin.sym} 1180 1560 0 0 {name=l_MDB2N_G lab=tb2}
C {devices/lab_pin.sym} 1220 1590 0 1 {name=l_MDB2N_S lab=VSSD}
C {devices/lab_pin.sym} 1220 1560 0 1 {name=l_MDB2N_B lab=VSSD}
T {holds the units' channel against P/Q swing: width grows with the bit so R_on*C is the same for bits 2..5} 1260 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1560 0 0 {name=MDB2P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l_MDB2P_S lab=VDDD}
C {devices/lab_pin.sym} 1780 1560 0 0 {name=l_MDB2P_G lab=tb2}
C {devices/lab_pin.sym} 1820 1590 0 1 {name=l_MDB2P_D lab=t2}
C {devices/lab_pin.sym} 1820 1560 0 1 {name=l_MDB2P_B lab=VDDD}
T {holds the units' channel against P/Q swing: width grows with the bit so R_on*C is the same for bits 2..5} 1860 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1560 0 0 {name=MTI1
L=0.15
W=0.42
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1530 0 1 {name=l_MTI1_D lab=tb1}
C {devices/lab_pin.sym} 2380 1560 0 0 {name=l_MTI1_G lab=P}
C {devices/lab_pin.sym} 2420 1590 0 1 {name=l_MTI1_S lab=tb1}
C {devices/lab_pin.sym} 2420 1560 0 1 {name=l_MTI1_B lab=VSSD}
T {2 unit(s) W=0.42 L=0.15 as m copies (nf with 0.42 um fingers leaves the model bin): gate on P, 0.63 fF with the channel held at 0 (TRIM1=1), 0.31 fF at VDDD} 2460 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1560 0 0 {name=MTR1
L=0.15
W=0.42
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 1530 0 1 {name=l_MTR1_D lab=t1}
C {devices/lab_pin.sym} 2980 1560 0 0 {name=l_MTR1_G lab=Q}
C {devices/lab_pin.sym} 3020 1590 0 1 {name=l_MTR1_S lab=t1}
C {devices/lab_pin.sym} 3020 1560 0 1 {name=l_MTR1_B lab=VSSD}
T {2 unit(s) as MTI1, gate on Q, on when TRIM1=0: the code moves load from Q to P, total load fixed} 3060 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1560 0 0 {name=MDA1N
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
C {devices/lab_pin.sym} 3620 1530 0 1 {name=l_MDA1N_D lab=tb1}
C {devices/lab_pin.sym} 3580 1560 0 0 {name=l_MDA1N_G lab=TRIM1}
C {devices/lab_pin.sym} 3620 1590 0 1 {name=l_MDA1N_S lab=VSSD}
C {devices/lab_pin.sym} 3620 1560 0 1 {name=l_MDA1N_B lab=VSSD}
T {holds the units' channel against P/Q swing: width grows with the bit so R_on*C is the same for bits 2..5} 3660 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1560 0 0 {name=MDA1P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 1530 0 1 {name=l_MDA1P_S lab=VDDD}
C {devices/lab_pin.sym} 4180 1560 0 0 {name=l_MDA1P_G lab=TRIM1}
C {devices/lab_pin.sym} 4220 1590 0 1 {name=l_MDA1P_D lab=tb1}
C {devices/lab_pin.sym} 4220 1560 0 1 {name=l_MDA1P_B lab=VDDD}
T {holds the units' channel against P/Q swing: width grows with the bit so R_on*C is the same for bits 2..5} 4260 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MDB1N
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
C {devices/lab_pin.sym} 20 1790 0 1 {name=l_MDB1N_D lab=t1}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l_MDB1N_G lab=tb1}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l_MDB1N_S lab=VSSD}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l_MDB1N_B lab=VSSD}
T {holds the units' channel against P/Q swing: width grows with the bit so R_on*C is the same for bits 2..5} 60 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1820 0 0 {name=MDB1P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1790 0 1 {name=l_MDB1P_S lab=VDDD}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l_MDB1P_G lab=tb1}
C {devices/lab_pin.sym} 620 1850 0 1 {name=l_MDB1P_D lab=t1}
C {devices/lab_pin.sym} 620 1820 0 1 {name=l_MDB1P_B lab=VDDD}
T {holds the units' channel against P/Q swing: width grows with the bit so R_on*C is the same for bits 2..5} 660 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1820 0 0 {name=MTI0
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
C {devices/lab_pin.sym} 1220 1790 0 1 {name=l_MTI0_D lab=tb0}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=l_MTI0_G lab=P}
C {devices/lab_pin.sym} 1220 1850 0 1 {name=l_MTI0_S lab=tb0}
C {devices/lab_pin.sym} 1220 1820 0 1 {name=l_MTI0_B lab=VSSD}
T {1 unit(s) W=0.42 L=0.15 as m copies (nf with 0.42 um fingers leaves the model bin): gate on P, 0.63 fF with the channel held at 0 (TRIM0=1), 0.31 fF at VDDD} 1260 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1820 0 0 {name=MTR0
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
C {devices/lab_pin.sym} 1820 1790 0 1 {name=l_MTR0_D lab=t0}
C {devices/lab_pin.sym} 1780 1820 0 0 {name=l_MTR0_G lab=Q}
C {devices/lab_pin.sym} 1820 1850 0 1 {name=l_MTR0_S lab=t0}
C {devices/lab_pin.sym} 1820 1820 0 1 {name=l_MTR0_B lab=VSSD}
T {1 unit(s) as MTI0, gate on Q, on when TRIM0=0: the code moves load from Q to P, total load fixed} 1860 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1820 0 0 {name=MDA0N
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
C {devices/lab_pin.sym} 2420 1790 0 1 {name=l_MDA0N_D lab=tb0}
C {devices/lab_pin.sym} 2380 1820 0 0 {name=l_MDA0N_G lab=TRIM0}
C {devices/lab_pin.sym} 2420 1850 0 1 {name=l_MDA0N_S lab=VSSD}
C {devices/lab_pin.sym} 2420 1820 0 1 {name=l_MDA0N_B lab=VSSD}
T {holds the units' channel against P/Q swing: width grows with the bit so R_on*C is the same for bits 2..5} 2460 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1820 0 0 {name=MDA0P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 1790 0 1 {name=l_MDA0P_S lab=VDDD}
C {devices/lab_pin.sym} 2980 1820 0 0 {name=l_MDA0P_G lab=TRIM0}
C {devices/lab_pin.sym} 3020 1850 0 1 {name=l_MDA0P_D lab=tb0}
C {devices/lab_pin.sym} 3020 1820 0 1 {name=l_MDA0P_B lab=VDDD}
T {holds the units' channel against P/Q swing: width grows with the bit so R_on*C is the same for bits 2..5} 3060 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1820 0 0 {name=MDB0N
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
C {devices/lab_pin.sym} 3620 1790 0 1 {name=l_MDB0N_D lab=t0}
C {devices/lab_pin.sym} 3580 1820 0 0 {name=l_MDB0N_G lab=tb0}
C {devices/lab_pin.sym} 3620 1850 0 1 {name=l_MDB0N_S lab=VSSD}
C {devices/lab_pin.sym} 3620 1820 0 1 {name=l_MDB0N_B lab=VSSD}
T {holds the units' channel against P/Q swing: width grows with the bit so R_on*C is the same for bits 2..5} 3660 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1820 0 0 {name=MDB0P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 1790 0 1 {name=l_MDB0P_S lab=VDDD}
C {devices/lab_pin.sym} 4180 1820 0 0 {name=l_MDB0P_G lab=tb0}
C {devices/lab_pin.sym} 4220 1850 0 1 {name=l_MDB0P_D lab=t0}
C {devices/lab_pin.sym} 4220 1820 0 1 {name=l_MDB0P_B lab=VDDD}
T {holds the units' channel against P/Q swing: width grows with the bit so R_on*C is the same for bits 2..5} 4260 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MLN1A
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
C {devices/lab_pin.sym} 20 2050 0 1 {name=l_MLN1A_D lab=lq}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l_MLN1A_G lab=X}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l_MLN1A_S lab=ln1}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l_MLN1A_B lab=VSSD}
T {NAND: minimum, loads X/Y equally} 60 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2080 0 0 {name=MLN1B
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
C {devices/lab_pin.sym} 620 2050 0 1 {name=l_MLN1B_D lab=ln1}
C {devices/lab_pin.sym} 580 2080 0 0 {name=l_MLN1B_G lab=lqb}
C {devices/lab_pin.sym} 620 2110 0 1 {name=l_MLN1B_S lab=VSSD}
C {devices/lab_pin.sym} 620 2080 0 1 {name=l_MLN1B_B lab=VSSD}
T {NAND: minimum} 660 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2080 0 0 {name=MLP1A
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 2050 0 1 {name=l_MLP1A_S lab=VDDD}
C {devices/lab_pin.sym} 1180 2080 0 0 {name=l_MLP1A_G lab=X}
C {devices/lab_pin.sym} 1220 2110 0 1 {name=l_MLP1A_D lab=lq}
C {devices/lab_pin.sym} 1220 2080 0 1 {name=l_MLP1A_B lab=VDDD}
T {NAND: minimum} 1260 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2080 0 0 {name=MLP1B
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 2050 0 1 {name=l_MLP1B_S lab=VDDD}
C {devices/lab_pin.sym} 1780 2080 0 0 {name=l_MLP1B_G lab=lqb}
C {devices/lab_pin.sym} 1820 2110 0 1 {name=l_MLP1B_D lab=lq}
C {devices/lab_pin.sym} 1820 2080 0 1 {name=l_MLP1B_B lab=VDDD}
T {NAND: minimum} 1860 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2080 0 0 {name=MLN2A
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
C {devices/lab_pin.sym} 2420 2050 0 1 {name=l_MLN2A_D lab=lqb}
C {devices/lab_pin.sym} 2380 2080 0 0 {name=l_MLN2A_G lab=Y}
C {devices/lab_pin.sym} 2420 2110 0 1 {name=l_MLN2A_S lab=ln2}
C {devices/lab_pin.sym} 2420 2080 0 1 {name=l_MLN2A_B lab=VSSD}
T {NAND: minimum, loads X/Y equally} 2460 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2080 0 0 {name=MLN2B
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
C {devices/lab_pin.sym} 3020 2050 0 1 {name=l_MLN2B_D lab=ln2}
C {devices/lab_pin.sym} 2980 2080 0 0 {name=l_MLN2B_G lab=lq}
C {devices/lab_pin.sym} 3020 2110 0 1 {name=l_MLN2B_S lab=VSSD}
C {devices/lab_pin.sym} 3020 2080 0 1 {name=l_MLN2B_B lab=VSSD}
T {NAND: minimum} 3060 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 2080 0 0 {name=MLP2A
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 2050 0 1 {name=l_MLP2A_S lab=VDDD}
C {devices/lab_pin.sym} 3580 2080 0 0 {name=l_MLP2A_G lab=Y}
C {devices/lab_pin.sym} 3620 2110 0 1 {name=l_MLP2A_D lab=lqb}
C {devices/lab_pin.sym} 3620 2080 0 1 {name=l_MLP2A_B lab=VDDD}
T {NAND: minimum} 3660 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 2080 0 0 {name=MLP2B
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 2050 0 1 {name=l_MLP2B_S lab=VDDD}
C {devices/lab_pin.sym} 4180 2080 0 0 {name=l_MLP2B_G lab=lq}
C {devices/lab_pin.sym} 4220 2110 0 1 {name=l_MLP2B_D lab=lqb}
C {devices/lab_pin.sym} 4220 2080 0 1 {name=l_MLP2B_B lab=VDDD}
T {NAND: minimum} 4260 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=MO1N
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
C {devices/lab_pin.sym} 20 2310 0 1 {name=l_MO1N_D lab=db}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l_MO1N_G lab=lq}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l_MO1N_S lab=VSSD}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l_MO1N_B lab=VSSD}
T {buffers the latch from the load} 60 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2340 0 0 {name=MO1P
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
C {devices/lab_pin.sym} 620 2310 0 1 {name=l_MO1P_S lab=VDDD}
C {devices/lab_pin.sym} 580 2340 0 0 {name=l_MO1P_G lab=lq}
C {devices/lab_pin.sym} 620 2370 0 1 {name=l_MO1P_D lab=db}
C {devices/lab_pin.sym} 620 2340 0 1 {name=l_MO1P_B lab=VDDD}
T {twice N} 660 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2340 0 0 {name=MO2N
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 2310 0 1 {name=l_MO2N_D lab=D}
C {devices/lab_pin.sym} 1180 2340 0 0 {name=l_MO2N_G lab=db}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l_MO2N_S lab=VSSD}
C {devices/lab_pin.sym} 1220 2340 0 1 {name=l_MO2N_B lab=VSSD}
T {drives the logic input and wiring} 1260 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2340 0 0 {name=MO2P
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1820 2310 0 1 {name=l_MO2P_S lab=VDDD}
C {devices/lab_pin.sym} 1780 2340 0 0 {name=l_MO2P_G lab=db}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l_MO2P_D lab=D}
C {devices/lab_pin.sym} 1820 2340 0 1 {name=l_MO2P_B lab=VDDD}
T {twice N} 1860 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2340 0 0 {name=MO3N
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
C {devices/lab_pin.sym} 2420 2310 0 1 {name=l_MO3N_D lab=dbx}
C {devices/lab_pin.sym} 2380 2340 0 0 {name=l_MO3N_G lab=lqb}
C {devices/lab_pin.sym} 2420 2370 0 1 {name=l_MO3N_S lab=VSSD}
C {devices/lab_pin.sym} 2420 2340 0 1 {name=l_MO3N_B lab=VSSD}
T {dummy: loads lqb as MO1 loads lq} 2460 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2340 0 0 {name=MO3P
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
C {devices/lab_pin.sym} 3020 2310 0 1 {name=l_MO3P_S lab=VDDD}
C {devices/lab_pin.sym} 2980 2340 0 0 {name=l_MO3P_G lab=lqb}
C {devices/lab_pin.sym} 3020 2370 0 1 {name=l_MO3P_D lab=dbx}
C {devices/lab_pin.sym} 3020 2340 0 1 {name=l_MO3P_B lab=VDDD}
T {twice N} 3060 2380 0 0 0.15 0.15 {}
