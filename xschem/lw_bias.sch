v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lw_bias: IBIAS reference, wide-swing cascoded NMOS and PMOS bias lines, VG, VCM1, VCM2 and the IBDET feed of the detector pair} -400 -300 0 0 0.4 0.4 {}
T {Contract: nfet W=2 L=4 on VBN under a W=2 L=1 cascode on VBNC sinks 100 nA; pfet_01v8_lvt W=2 L=4 on VBP under W=2 L=1 on VBPC sources 100 nA.} -400 -240 0 0 0.25 0.25 {}
T {Branch currents: IBIAS 100 nA, VBP reference 100 nA, VBNC and VBPC generators 25 nA each, VG/VCM1 50 nA, VCM2 25 nA, IBDET 50 nA out: about 0.38 uA with IBIAS.} -400 -210 0 0 0.25 0.25 {}
T {Ratios below 1 come from series stacks of the exact unit (2 in series = 50 nA, 4 = 25 nA), so every mirror uses the unit geometry.} -400 -180 0 0 0.25 0.25 {}
T {Start-up: MST conducts only while IBIAS rises above VBNC (no current in the loop); it then lifts VBNC and the IBIAS cascode takes the current.} -400 -150 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=VDDA}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=VSSA}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=IBIAS}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=VBN}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=VBNC}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=VBP}
C {devices/opin.sym} -400 240 0 0 {name=p6 lab=VBPC}
C {devices/opin.sym} -400 280 0 0 {name=p7 lab=VG}
C {devices/opin.sym} -400 320 0 0 {name=p8 lab=VCM1}
C {devices/opin.sym} -400 360 0 0 {name=p9 lab=VCM2}
C {devices/opin.sym} -400 400 0 0 {name=p10 lab=IBDET}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R0
L=8.5
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l_R0_P lab=IBIAS}
C {devices/lab_pin.sym} 0 30 0 1 {name=l_R0_M lab=VBN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_R0_B lab=VSSA}
T {about 10 kohm: joins the IBIAS pin to the VBN gate line; keeps the pin capacitance off the line} 70 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MNC0
L=1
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
C {devices/lab_pin.sym} 720 -30 0 1 {name=l_MNC0_D lab=IBIAS}
C {devices/lab_pin.sym} 680 0 0 0 {name=l_MNC0_G lab=VBNC}
C {devices/lab_pin.sym} 720 30 0 1 {name=l_MNC0_S lab=n0}
C {devices/lab_pin.sym} 720 0 0 1 {name=l_MNC0_B lab=VSSA}
T {reference cascode, the unit cascode W=2 L=1: its drain (IBIAS) is the diode node of the wide-swing mirror} 770 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN0
L=4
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
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l_MN0_D lab=n0}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l_MN0_G lab=VBN}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l_MN0_S lab=VSSA}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l_MN0_B lab=VSSA}
T {reference unit W=2 L=4 at IBIAS = 100 nA; its Vds is set by VBNC exactly as in every copy} 1470 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MST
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l_MST_D lab=IBIAS}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l_MST_G lab=IBIAS}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l_MST_S lab=VBNC}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l_MST_B lab=VSSA}
T {start-up: off in operation (Vgs = VBN - VBNC, about -0.18 V); minimum width, leaks fA} 2170 40 0 0 0.15 0.15 {}
C {devices/capa.sym} 2800 0 0 0 {name=CW1
m=1
value=2f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 2800 -30 0 1 {name=l_CW1_p lab=VBN}
C {devices/lab_pin.sym} 2800 30 0 1 {name=l_CW1_m lab=VSSA}
T {estimated wire load} 2870 40 0 0 0.15 0.15 {}
C {devices/capa.sym} 3500 0 0 0 {name=CW2
m=1
value=2f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 3500 -30 0 1 {name=l_CW2_p lab=VBNC}
C {devices/lab_pin.sym} 3500 30 0 1 {name=l_CW2_m lab=VSSA}
T {estimated wire load} 3570 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MN1
L=4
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
C {devices/lab_pin.sym} 20 230 0 1 {name=l_MN1_D lab=n1}
C {devices/lab_pin.sym} -20 260 0 0 {name=l_MN1_G lab=VBN}
C {devices/lab_pin.sym} 20 290 0 1 {name=l_MN1_S lab=VSSA}
C {devices/lab_pin.sym} 20 260 0 1 {name=l_MN1_B lab=VSSA}
T {unit copy: sinks the 100 nA that defines VBP} 70 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 260 0 0 {name=MNC1
L=1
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
C {devices/lab_pin.sym} 720 230 0 1 {name=l_MNC1_D lab=VBP}
C {devices/lab_pin.sym} 680 260 0 0 {name=l_MNC1_G lab=VBNC}
C {devices/lab_pin.sym} 720 290 0 1 {name=l_MNC1_S lab=n1}
C {devices/lab_pin.sym} 720 260 0 1 {name=l_MNC1_B lab=VSSA}
T {unit cascode} 770 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 260 0 0 {name=MPC1
L=1
W=2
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
C {devices/lab_pin.sym} 1420 230 0 1 {name=l_MPC1_S lab=p1}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l_MPC1_G lab=VBPC}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l_MPC1_D lab=VBP}
C {devices/lab_pin.sym} 1420 260 0 1 {name=l_MPC1_B lab=VDDA}
T {PMOS reference cascode, the unit W=2 L=1: VBP is taken at its drain (wide-swing mirror)} 1470 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 260 0 0 {name=MP1
L=4
W=2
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
C {devices/lab_pin.sym} 2120 230 0 1 {name=l_MP1_S lab=VDDA}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l_MP1_G lab=VBP}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l_MP1_D lab=p1}
C {devices/lab_pin.sym} 2120 260 0 1 {name=l_MP1_B lab=VDDA}
T {PMOS reference unit W=2 L=4 at 100 nA: defines VBP for the macro} 2170 300 0 0 0.15 0.15 {}
C {devices/capa.sym} 2800 260 0 0 {name=CW3
m=1
value=2f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 2800 230 0 1 {name=l_CW3_p lab=VBP}
C {devices/lab_pin.sym} 2800 290 0 1 {name=l_CW3_m lab=VSSA}
T {estimated wire load} 2870 300 0 0 0.15 0.15 {}
C {devices/capa.sym} 3500 260 0 0 {name=CW4
m=1
value=2f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 3500 230 0 1 {name=l_CW4_p lab=VBPC}
C {devices/lab_pin.sym} 3500 290 0 1 {name=l_CW4_m lab=VSSA}
T {estimated wire load} 3570 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MP2A
L=4
W=2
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
C {devices/lab_pin.sym} 20 490 0 1 {name=l_MP2A_S lab=p2}
C {devices/lab_pin.sym} -20 520 0 0 {name=l_MP2A_G lab=VBP}
C {devices/lab_pin.sym} 20 550 0 1 {name=l_MP2A_D lab=mp2_1}
C {devices/lab_pin.sym} 20 520 0 1 {name=l_MP2A_B lab=VDDA}
T {4 units in series: 25 nA into the VBNC generator} 70 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 520 0 0 {name=MP2B
L=4
W=2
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
C {devices/lab_pin.sym} 720 490 0 1 {name=l_MP2B_S lab=mp2_1}
C {devices/lab_pin.sym} 680 520 0 0 {name=l_MP2B_G lab=VBP}
C {devices/lab_pin.sym} 720 550 0 1 {name=l_MP2B_D lab=mp2_2}
C {devices/lab_pin.sym} 720 520 0 1 {name=l_MP2B_B lab=VDDA}
T {series unit 2 of 4 of MP2} 770 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 520 0 0 {name=MP2C
L=4
W=2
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
C {devices/lab_pin.sym} 1420 490 0 1 {name=l_MP2C_S lab=mp2_2}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l_MP2C_G lab=VBP}
C {devices/lab_pin.sym} 1420 550 0 1 {name=l_MP2C_D lab=mp2_3}
C {devices/lab_pin.sym} 1420 520 0 1 {name=l_MP2C_B lab=VDDA}
T {series unit 3 of 4 of MP2} 1470 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 520 0 0 {name=MP2D
L=4
W=2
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
C {devices/lab_pin.sym} 2120 490 0 1 {name=l_MP2D_S lab=mp2_3}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l_MP2D_G lab=VBP}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l_MP2D_D lab=VDDA}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l_MP2D_B lab=VDDA}
T {series unit 4 of 4 of MP2} 2170 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 520 0 0 {name=MPC2
L=1
W=2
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
C {devices/lab_pin.sym} 2820 490 0 1 {name=l_MPC2_S lab=p2}
C {devices/lab_pin.sym} 2780 520 0 0 {name=l_MPC2_G lab=VBPC}
C {devices/lab_pin.sym} 2820 550 0 1 {name=l_MPC2_D lab=VBNC}
C {devices/lab_pin.sym} 2820 520 0 1 {name=l_MPC2_B lab=VDDA}
T {unit cascode of the 25 nA source} 2870 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 520 0 0 {name=MGA
L=20
W=0.55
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
C {devices/lab_pin.sym} 3520 490 0 1 {name=l_MGA_D lab=VBNC}
C {devices/lab_pin.sym} 3480 520 0 0 {name=l_MGA_G lab=VBNC}
C {devices/lab_pin.sym} 3520 550 0 1 {name=l_MGA_S lab=mg_1}
C {devices/lab_pin.sym} 3520 520 0 1 {name=l_MGA_B lab=VSSA}
T {VBNC generator: diode of 4 x W=0.55 L=20 in strong inversion at 25 nA; sets the units near Vds = 0.22 V, Vds - Vdsat 120..140 mV over corners} 3570 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MGB
L=20
W=0.55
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
C {devices/lab_pin.sym} 20 750 0 1 {name=l_MGB_D lab=mg_1}
C {devices/lab_pin.sym} -20 780 0 0 {name=l_MGB_G lab=VBNC}
C {devices/lab_pin.sym} 20 810 0 1 {name=l_MGB_S lab=mg_2}
C {devices/lab_pin.sym} 20 780 0 1 {name=l_MGB_B lab=VSSA}
T {series unit 2 of 4 of MG} 70 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 780 0 0 {name=MGC
L=20
W=0.55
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
C {devices/lab_pin.sym} 720 750 0 1 {name=l_MGC_D lab=mg_2}
C {devices/lab_pin.sym} 680 780 0 0 {name=l_MGC_G lab=VBNC}
C {devices/lab_pin.sym} 720 810 0 1 {name=l_MGC_S lab=mg_3}
C {devices/lab_pin.sym} 720 780 0 1 {name=l_MGC_B lab=VSSA}
T {series unit 3 of 4 of MG} 770 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 780 0 0 {name=MGD
L=20
W=0.55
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
C {devices/lab_pin.sym} 1420 750 0 1 {name=l_MGD_D lab=mg_3}
C {devices/lab_pin.sym} 1380 780 0 0 {name=l_MGD_G lab=VBNC}
C {devices/lab_pin.sym} 1420 810 0 1 {name=l_MGD_S lab=VSSA}
C {devices/lab_pin.sym} 1420 780 0 1 {name=l_MGD_B lab=VSSA}
T {series unit 4 of 4 of MG} 1470 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 780 0 0 {name=MN3A
L=4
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
C {devices/lab_pin.sym} 2120 750 0 1 {name=l_MN3A_D lab=n3}
C {devices/lab_pin.sym} 2080 780 0 0 {name=l_MN3A_G lab=VBN}
C {devices/lab_pin.sym} 2120 810 0 1 {name=l_MN3A_S lab=mn3_1}
C {devices/lab_pin.sym} 2120 780 0 1 {name=l_MN3A_B lab=VSSA}
T {4 units in series: 25 nA out of the VBPC generator} 2170 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 780 0 0 {name=MN3B
L=4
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
C {devices/lab_pin.sym} 2820 750 0 1 {name=l_MN3B_D lab=mn3_1}
C {devices/lab_pin.sym} 2780 780 0 0 {name=l_MN3B_G lab=VBN}
C {devices/lab_pin.sym} 2820 810 0 1 {name=l_MN3B_S lab=mn3_2}
C {devices/lab_pin.sym} 2820 780 0 1 {name=l_MN3B_B lab=VSSA}
T {series unit 2 of 4 of MN3} 2870 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 780 0 0 {name=MN3C
L=4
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
C {devices/lab_pin.sym} 3520 750 0 1 {name=l_MN3C_D lab=mn3_2}
C {devices/lab_pin.sym} 3480 780 0 0 {name=l_MN3C_G lab=VBN}
C {devices/lab_pin.sym} 3520 810 0 1 {name=l_MN3C_S lab=mn3_3}
C {devices/lab_pin.sym} 3520 780 0 1 {name=l_MN3C_B lab=VSSA}
T {series unit 3 of 4 of MN3} 3570 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MN3D
L=4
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
C {devices/lab_pin.sym} 20 1010 0 1 {name=l_MN3D_D lab=mn3_3}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l_MN3D_G lab=VBN}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l_MN3D_S lab=VSSA}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l_MN3D_B lab=VSSA}
T {series unit 4 of 4 of MN3} 70 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1040 0 0 {name=MNC3
L=1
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
C {devices/lab_pin.sym} 720 1010 0 1 {name=l_MNC3_D lab=VBPC}
C {devices/lab_pin.sym} 680 1040 0 0 {name=l_MNC3_G lab=VBNC}
C {devices/lab_pin.sym} 720 1070 0 1 {name=l_MNC3_S lab=n3}
C {devices/lab_pin.sym} 720 1040 0 1 {name=l_MNC3_B lab=VSSA}
T {unit cascode of the 25 nA sink} 770 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1040 0 0 {name=MGPA
L=20
W=1.5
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
C {devices/lab_pin.sym} 1420 1010 0 1 {name=l_MGPA_S lab=VBPC}
C {devices/lab_pin.sym} 1380 1040 0 0 {name=l_MGPA_G lab=VBPC}
C {devices/lab_pin.sym} 1420 1070 0 1 {name=l_MGPA_D lab=mgp_1}
C {devices/lab_pin.sym} 1420 1040 0 1 {name=l_MGPA_B lab=VDDA}
T {VBPC generator: diode of 2 x W=1.5 L=20 at 25 nA; PMOS units keep Vsd - Vdsat >= 73 mV and the reference cascode MPC1 >= 59 mV over corners} 1470 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1040 0 0 {name=MGPB
L=20
W=1.5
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
C {devices/lab_pin.sym} 2120 1010 0 1 {name=l_MGPB_S lab=mgp_1}
C {devices/lab_pin.sym} 2080 1040 0 0 {name=l_MGPB_G lab=VBPC}
C {devices/lab_pin.sym} 2120 1070 0 1 {name=l_MGPB_D lab=VDDA}
C {devices/lab_pin.sym} 2120 1040 0 1 {name=l_MGPB_B lab=VDDA}
T {series unit 2 of 2 of MGP} 2170 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1040 0 0 {name=MP4A
L=4
W=2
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
C {devices/lab_pin.sym} 2820 1010 0 1 {name=l_MP4A_S lab=p4}
C {devices/lab_pin.sym} 2780 1040 0 0 {name=l_MP4A_G lab=VBP}
C {devices/lab_pin.sym} 2820 1070 0 1 {name=l_MP4A_D lab=mp4_1}
C {devices/lab_pin.sym} 2820 1040 0 1 {name=l_MP4A_B lab=VDDA}
T {2 units in series: 50 nA for VG and VCM1} 2870 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 1040 0 0 {name=MP4B
L=4
W=2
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
C {devices/lab_pin.sym} 3520 1010 0 1 {name=l_MP4B_S lab=mp4_1}
C {devices/lab_pin.sym} 3480 1040 0 0 {name=l_MP4B_G lab=VBP}
C {devices/lab_pin.sym} 3520 1070 0 1 {name=l_MP4B_D lab=VDDA}
C {devices/lab_pin.sym} 3520 1040 0 1 {name=l_MP4B_B lab=VDDA}
T {series unit 2 of 2 of MP4} 3570 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MPC4
L=1
W=2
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
C {devices/lab_pin.sym} 20 1270 0 1 {name=l_MPC4_S lab=p4}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l_MPC4_G lab=VBPC}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l_MPC4_D lab=VG}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l_MPC4_B lab=VDDA}
T {unit cascode} 70 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1300 0 0 {name=MF1
L=0.35
W=2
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
C {devices/lab_pin.sym} 720 1270 0 1 {name=l_MF1_D lab=VG}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l_MF1_G lab=VG}
C {devices/lab_pin.sym} 720 1330 0 1 {name=l_MF1_S lab=VCM1}
C {devices/lab_pin.sym} 720 1300 0 1 {name=l_MF1_B lab=VCM1}
T {copy of the detector follower at its current density (W/8 at I/8), body on source (own deep-n-well p-well): VG - VCM1 = Vgs of M1, so DET_OUT sits near VCM1 at every corner} 770 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1300 0 0 {name=MF2
L=20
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
C {devices/lab_pin.sym} 1420 1270 0 1 {name=l_MF2_D lab=VCM1}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l_MF2_G lab=VCM1}
C {devices/lab_pin.sym} 1420 1330 0 1 {name=l_MF2_S lab=mf2_1}
C {devices/lab_pin.sym} 1420 1300 0 1 {name=l_MF2_B lab=VSSA}
T {VCM1 diode: 3 units of W=1 L=20 in series at 50 nA, strong inversion: 0.68..0.74 V over corners, high enough that the bbamp output cascode keeps 60 mV over narrow (quiet) folding sinks} 1470 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1300 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 2100 1270 0 1 {name=l_C1_c0 lab=VG}
C {devices/lab_pin.sym} 2100 1330 0 1 {name=l_C1_c1 lab=VSSA}
T {VG decoupling, about 1 pF MIM: takes the settle-switch kicks of the detector pair} 2170 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1300 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 2800 1270 0 1 {name=l_C2_c0 lab=VCM1}
C {devices/lab_pin.sym} 2800 1330 0 1 {name=l_C2_c1 lab=VSSA}
T {VCM1 decoupling, about 1 pF MIM} 2870 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 1300 0 0 {name=MP5A
L=4
W=2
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
C {devices/lab_pin.sym} 3520 1270 0 1 {name=l_MP5A_S lab=p5}
C {devices/lab_pin.sym} 3480 1300 0 0 {name=l_MP5A_G lab=VBP}
C {devices/lab_pin.sym} 3520 1330 0 1 {name=l_MP5A_D lab=mp5_1}
C {devices/lab_pin.sym} 3520 1300 0 1 {name=l_MP5A_B lab=VDDA}
T {4 units in series: 25 nA for VCM2} 3570 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1560 0 0 {name=MP5B
L=4
W=2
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
C {devices/lab_pin.sym} 20 1530 0 1 {name=l_MP5B_S lab=mp5_1}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l_MP5B_G lab=VBP}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l_MP5B_D lab=mp5_2}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l_MP5B_B lab=VDDA}
T {series unit 2 of 4 of MP5} 70 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1560 0 0 {name=MP5C
L=4
W=2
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
C {devices/lab_pin.sym} 720 1530 0 1 {name=l_MP5C_S lab=mp5_2}
C {devices/lab_pin.sym} 680 1560 0 0 {name=l_MP5C_G lab=VBP}
C {devices/lab_pin.sym} 720 1590 0 1 {name=l_MP5C_D lab=mp5_3}
C {devices/lab_pin.sym} 720 1560 0 1 {name=l_MP5C_B lab=VDDA}
T {series unit 3 of 4 of MP5} 770 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1560 0 0 {name=MP5D
L=4
W=2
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
C {devices/lab_pin.sym} 1420 1530 0 1 {name=l_MP5D_S lab=mp5_3}
C {devices/lab_pin.sym} 1380 1560 0 0 {name=l_MP5D_G lab=VBP}
C {devices/lab_pin.sym} 1420 1590 0 1 {name=l_MP5D_D lab=VDDA}
C {devices/lab_pin.sym} 1420 1560 0 1 {name=l_MP5D_B lab=VDDA}
T {series unit 4 of 4 of MP5} 1470 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1560 0 0 {name=MPC5
L=1
W=2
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
C {devices/lab_pin.sym} 2120 1530 0 1 {name=l_MPC5_S lab=p5}
C {devices/lab_pin.sym} 2080 1560 0 0 {name=l_MPC5_G lab=VBPC}
C {devices/lab_pin.sym} 2120 1590 0 1 {name=l_MPC5_D lab=VCM2}
C {devices/lab_pin.sym} 2120 1560 0 1 {name=l_MPC5_B lab=VDDA}
T {unit cascode} 2170 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1560 0 0 {name=MVA
L=20
W=0.55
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
C {devices/lab_pin.sym} 2820 1530 0 1 {name=l_MVA_D lab=VCM2}
C {devices/lab_pin.sym} 2780 1560 0 0 {name=l_MVA_G lab=VCM2}
C {devices/lab_pin.sym} 2820 1590 0 1 {name=l_MVA_S lab=mv_1}
C {devices/lab_pin.sym} 2820 1560 0 1 {name=l_MVA_B lab=VSSA}
T {VCM2 diode: 14 x W=0.55 L=20 in series at 25 nA, deep strong inversion near the zero-tempco point: 0.88..0.96 V over corners} 2870 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1560 0 0 {name=MVB
L=20
W=0.55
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
C {devices/lab_pin.sym} 3520 1530 0 1 {name=l_MVB_D lab=mv_1}
C {devices/lab_pin.sym} 3480 1560 0 0 {name=l_MVB_G lab=VCM2}
C {devices/lab_pin.sym} 3520 1590 0 1 {name=l_MVB_S lab=mv_2}
C {devices/lab_pin.sym} 3520 1560 0 1 {name=l_MVB_B lab=VSSA}
T {series unit 2 of 14 of MV} 3570 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MVC
L=20
W=0.55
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
C {devices/lab_pin.sym} 20 1790 0 1 {name=l_MVC_D lab=mv_2}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l_MVC_G lab=VCM2}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l_MVC_S lab=mv_3}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l_MVC_B lab=VSSA}
T {series unit 3 of 14 of MV} 70 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1820 0 0 {name=MVD
L=20
W=0.55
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
C {devices/lab_pin.sym} 720 1790 0 1 {name=l_MVD_D lab=mv_3}
C {devices/lab_pin.sym} 680 1820 0 0 {name=l_MVD_G lab=VCM2}
C {devices/lab_pin.sym} 720 1850 0 1 {name=l_MVD_S lab=mv_4}
C {devices/lab_pin.sym} 720 1820 0 1 {name=l_MVD_B lab=VSSA}
T {series unit 4 of 14 of MV} 770 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1820 0 0 {name=MVE
L=20
W=0.55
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
C {devices/lab_pin.sym} 1420 1790 0 1 {name=l_MVE_D lab=mv_4}
C {devices/lab_pin.sym} 1380 1820 0 0 {name=l_MVE_G lab=VCM2}
C {devices/lab_pin.sym} 1420 1850 0 1 {name=l_MVE_S lab=mv_5}
C {devices/lab_pin.sym} 1420 1820 0 1 {name=l_MVE_B lab=VSSA}
T {series unit 5 of 14 of MV} 1470 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1820 0 0 {name=MVF
L=20
W=0.55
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
C {devices/lab_pin.sym} 2120 1790 0 1 {name=l_MVF_D lab=mv_5}
C {devices/lab_pin.sym} 2080 1820 0 0 {name=l_MVF_G lab=VCM2}
C {devices/lab_pin.sym} 2120 1850 0 1 {name=l_MVF_S lab=mv_6}
C {devices/lab_pin.sym} 2120 1820 0 1 {name=l_MVF_B lab=VSSA}
T {series unit 6 of 14 of MV} 2170 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1820 0 0 {name=MVG
L=20
W=0.55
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
C {devices/lab_pin.sym} 2820 1790 0 1 {name=l_MVG_D lab=mv_6}
C {devices/lab_pin.sym} 2780 1820 0 0 {name=l_MVG_G lab=VCM2}
C {devices/lab_pin.sym} 2820 1850 0 1 {name=l_MVG_S lab=mv_7}
C {devices/lab_pin.sym} 2820 1820 0 1 {name=l_MVG_B lab=VSSA}
T {series unit 7 of 14 of MV} 2870 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1820 0 0 {name=MVH
L=20
W=0.55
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
C {devices/lab_pin.sym} 3520 1790 0 1 {name=l_MVH_D lab=mv_7}
C {devices/lab_pin.sym} 3480 1820 0 0 {name=l_MVH_G lab=VCM2}
C {devices/lab_pin.sym} 3520 1850 0 1 {name=l_MVH_S lab=mv_8}
C {devices/lab_pin.sym} 3520 1820 0 1 {name=l_MVH_B lab=VSSA}
T {series unit 8 of 14 of MV} 3570 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MVI
L=20
W=0.55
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
C {devices/lab_pin.sym} 20 2050 0 1 {name=l_MVI_D lab=mv_8}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l_MVI_G lab=VCM2}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l_MVI_S lab=mv_9}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l_MVI_B lab=VSSA}
T {series unit 9 of 14 of MV} 70 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2080 0 0 {name=MVJ
L=20
W=0.55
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
C {devices/lab_pin.sym} 720 2050 0 1 {name=l_MVJ_D lab=mv_9}
C {devices/lab_pin.sym} 680 2080 0 0 {name=l_MVJ_G lab=VCM2}
C {devices/lab_pin.sym} 720 2110 0 1 {name=l_MVJ_S lab=mv_10}
C {devices/lab_pin.sym} 720 2080 0 1 {name=l_MVJ_B lab=VSSA}
T {series unit 10 of 14 of MV} 770 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2080 0 0 {name=MVK
L=20
W=0.55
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
C {devices/lab_pin.sym} 1420 2050 0 1 {name=l_MVK_D lab=mv_10}
C {devices/lab_pin.sym} 1380 2080 0 0 {name=l_MVK_G lab=VCM2}
C {devices/lab_pin.sym} 1420 2110 0 1 {name=l_MVK_S lab=mv_11}
C {devices/lab_pin.sym} 1420 2080 0 1 {name=l_MVK_B lab=VSSA}
T {series unit 11 of 14 of MV} 1470 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2080 0 0 {name=MVL
L=20
W=0.55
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
C {devices/lab_pin.sym} 2120 2050 0 1 {name=l_MVL_D lab=mv_11}
C {devices/lab_pin.sym} 2080 2080 0 0 {name=l_MVL_G lab=VCM2}
C {devices/lab_pin.sym} 2120 2110 0 1 {name=l_MVL_S lab=mv_12}
C {devices/lab_pin.sym} 2120 2080 0 1 {name=l_MVL_B lab=VSSA}
T {series unit 12 of 14 of MV} 2170 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2080 0 0 {name=MVM
L=20
W=0.55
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
C {devices/lab_pin.sym} 2820 2050 0 1 {name=l_MVM_D lab=mv_12}
C {devices/lab_pin.sym} 2780 2080 0 0 {name=l_MVM_G lab=VCM2}
C {devices/lab_pin.sym} 2820 2110 0 1 {name=l_MVM_S lab=mv_13}
C {devices/lab_pin.sym} 2820 2080 0 1 {name=l_MVM_B lab=VSSA}
T {series unit 13 of 14 of MV} 2870 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 2080 0 0 {name=MVN
L=20
W=0.55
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
C {devices/lab_pin.sym} 3520 2050 0 1 {name=l_MVN_D lab=mv_13}
C {devices/lab_pin.sym} 3480 2080 0 0 {name=l_MVN_G lab=VCM2}
C {devices/lab_pin.sym} 3520 2110 0 1 {name=l_MVN_S lab=VSSA}
C {devices/lab_pin.sym} 3520 2080 0 1 {name=l_MVN_B lab=VSSA}
T {series unit 14 of 14 of MV} 3570 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2340 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X
}
C {devices/lab_pin.sym} 0 2310 0 1 {name=l_C3_c0 lab=VCM2}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l_C3_c1 lab=VSSA}
T {VCM2 decoupling, about 1 pF MIM} 70 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2340 0 0 {name=MP6A
L=4
W=2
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
C {devices/lab_pin.sym} 720 2310 0 1 {name=l_MP6A_S lab=p6}
C {devices/lab_pin.sym} 680 2340 0 0 {name=l_MP6A_G lab=VBP}
C {devices/lab_pin.sym} 720 2370 0 1 {name=l_MP6A_D lab=mp6_1}
C {devices/lab_pin.sym} 720 2340 0 1 {name=l_MP6A_B lab=VDDA}
T {2 units in series: 50 nA IBDET into the detector pair} 770 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2340 0 0 {name=MP6B
L=4
W=2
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
C {devices/lab_pin.sym} 1420 2310 0 1 {name=l_MP6B_S lab=mp6_1}
C {devices/lab_pin.sym} 1380 2340 0 0 {name=l_MP6B_G lab=VBP}
C {devices/lab_pin.sym} 1420 2370 0 1 {name=l_MP6B_D lab=VDDA}
C {devices/lab_pin.sym} 1420 2340 0 1 {name=l_MP6B_B lab=VDDA}
T {series unit 2 of 2 of MP6} 1470 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 2340 0 0 {name=MPC6
L=1
W=2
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
C {devices/lab_pin.sym} 2120 2310 0 1 {name=l_MPC6_S lab=p6}
C {devices/lab_pin.sym} 2080 2340 0 0 {name=l_MPC6_G lab=VBPC}
C {devices/lab_pin.sym} 2120 2370 0 1 {name=l_MPC6_D lab=IBDET}
C {devices/lab_pin.sym} 2120 2340 0 1 {name=l_MPC6_B lab=VDDA}
T {unit cascode of the IBDET source; IBDET sits near 0.8 V} 2170 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MF2B
L=20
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
C {devices/lab_pin.sym} 20 2570 0 1 {name=l_MF2B_D lab=mf2_1}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l_MF2B_G lab=VCM1}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l_MF2B_S lab=mf2_2}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l_MF2B_B lab=VSSA}
T {series unit 2 of 3 of MF2} 70 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2600 0 0 {name=MF2C
L=20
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
C {devices/lab_pin.sym} 720 2570 0 1 {name=l_MF2C_D lab=mf2_2}
C {devices/lab_pin.sym} 680 2600 0 0 {name=l_MF2C_G lab=VCM1}
C {devices/lab_pin.sym} 720 2630 0 1 {name=l_MF2C_S lab=VSSA}
C {devices/lab_pin.sym} 720 2600 0 1 {name=l_MF2C_B lab=VSSA}
T {series unit 3 of 3 of MF2} 770 2640 0 0 0.15 0.15 {}
