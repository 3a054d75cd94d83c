v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain2_net: lw_gain2 input and feedback network, gain Cin2/Cf2 = 10. The input's only DC path is the drain diodes of the settle and release switches and their dummies at zero bias (n-wells on OUT). While SETTLE_2R is high after SETTLE_2 opens, MR closes a second path through Ri, so that the charge frozen on Cf2 is OUT1's noise low-passed near 5 kHz. While SETTLE_1 is high, MRM holds Ri's middle node and n-well at OUT, so that a release after a power-up starts as one after a warm re-settle.} 0 -300 0 0 0.4 0.4 {}
T {MS, MD, MRD and MR are drawn as one strip in the n-well on OUT, in the order OUT, MS, INM_O, MD, INM_O, MRD, INM_O, MR, ri_a. Every INM_O diffusion then lies between two gates, and its field edges are split between the two devices in ad and pd (pd includes the device's own gate edge). The three INM_O diffusions have 2.58 um of field edge against 3.42 um for the separate switch and dummy.} 0 -200 0 0 0.25 0.25 {}
C {devices/iopin.sym} -800 0 0 0 {name=p0 lab=VDDA}
C {devices/iopin.sym} -800 40 0 0 {name=p1 lab=VSSA}
C {devices/ipin.sym} -800 80 0 0 {name=p2 lab=IN}
C {devices/ipin.sym} -800 120 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -800 160 0 0 {name=p4 lab=INM_O}
C {devices/ipin.sym} -800 200 0 0 {name=p5 lab=SET}
C {devices/ipin.sym} -800 240 0 0 {name=p6 lab=SETB}
C {devices/ipin.sym} -800 280 0 0 {name=p7 lab=SETR}
C {devices/ipin.sym} -800 320 0 0 {name=p8 lab=SETRB}
C {devices/ipin.sym} -800 360 0 0 {name=p9 lab=VBN}
C {devices/ipin.sym} -800 400 0 0 {name=p10 lab=SETM}
C {devices/ipin.sym} -800 440 0 0 {name=p11 lab=SETMB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CIN2 model=cap_mim_m3_1 W=2.75 L=2.75 MF=11 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=INM_O}
T {Cin2: 11 units of 2.75 x 2.75 um (0.19 pF, under the 0.2 pF that the bbamp fast load allows); one unit over 10 makes up the switch capacitance across Cf2} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CF2 model=cap_mim_m3_1 W=2.75 L=2.62 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l3 sig_type=std_logic lab=INM_O}
C {devices/lab_pin.sym} 600 30 0 1 {name=l4 sig_type=std_logic lab=OUT}
T {Cf2: 2.75 x 2.62 um, one unit less the capacitance that MR and its dummy add across it, so that the gain stays 10} 660 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MS
L=0.35
W=0.84
nf=1
mult=1
ad=0.2436
pd=1.34
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l13 sig_type=std_logic lab=INM_O}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l14 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l15 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l16 sig_type=std_logic lab=OUT}
T {settle switch: lvt PMOS, n-well on OUT so the input node has no biased junction; with MD, MRD and MR in one strip the input node's drain diodes are about 1.2e12 ohm at ff, 70 C (high-pass 8.1 Hz)} 2460 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=MD
L=0.35
W=0.42
nf=1
mult=1
ad=0
pd=0.92
as=0.1218
ps=0.71
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l17 sig_type=std_logic lab=INM_O}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l18 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l19 sig_type=std_logic lab=INM_O}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l20 sig_type=std_logic lab=OUT}
T {dummy: half the switch, driven in antiphase} 3060 40 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 300 0 0 {name=CW1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 270 0 1 {name=l21 sig_type=std_logic lab=INM_O}
C {devices/lab_pin.sym} 0 330 0 1 {name=l22 sig_type=std_logic lab=VSSA}
T {estimated wire load} 60 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=MR
L=0.35
W=0.84
nf=1
mult=1
ad=0.2436
pd=1.34
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 330 0 1 {name=l21 sig_type=std_logic lab=INM_O}
C {devices/lab_pin.sym} 580 300 0 0 {name=l22 sig_type=std_logic lab=SETRB}
C {devices/lab_pin.sym} 620 270 0 1 {name=l23 sig_type=std_logic lab=ri_a}
C {devices/lab_pin.sym} 620 300 0 1 {name=l24 sig_type=std_logic lab=OUT}
T {release switch: the size of MS, so that a half-size dummy is a legal device; n-well on OUT; its drain is the strip's last INM_O diffusion} 660 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MRD
L=0.35
W=0.42
nf=1
mult=1
ad=0
pd=0.71
as=0
ps=0.92
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l25 sig_type=std_logic lab=INM_O}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l26 sig_type=std_logic lab=SETR}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l27 sig_type=std_logic lab=INM_O}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l28 sig_type=std_logic lab=OUT}
T {dummy of MR: half its size, driven in antiphase; both its diffusions are counted with MD and MR} 1260 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MRA1
L=8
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
C {devices/lab_pin.sym} 20 630 0 1 {name=l29 sig_type=std_logic lab=ri_a}
C {devices/lab_pin.sym} -20 600 0 0 {name=l30 sig_type=std_logic lab=ri_g}
C {devices/lab_pin.sym} 20 570 0 1 {name=l31 sig_type=std_logic lab=ri_a1}
C {devices/lab_pin.sym} 20 600 0 1 {name=l32 sig_type=std_logic lab=ri_m}
T {Ri, half on MR's side, unit 1 of 8: lvt W 0.42 L 8, the replica's unit, n-well on the middle node; the halves mirror each other about that node, so that Ri conducts alike both ways (TS-4)} 60 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=MRA2
L=8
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
C {devices/lab_pin.sym} 620 630 0 1 {name=l33 sig_type=std_logic lab=ri_a1}
C {devices/lab_pin.sym} 580 600 0 0 {name=l34 sig_type=std_logic lab=ri_g}
C {devices/lab_pin.sym} 620 570 0 1 {name=l35 sig_type=std_logic lab=ri_a2}
C {devices/lab_pin.sym} 620 600 0 1 {name=l36 sig_type=std_logic lab=ri_m}
T {Ri, half A, series unit 2 of 8} 660 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MRA3
L=8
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
C {devices/lab_pin.sym} 1220 630 0 1 {name=l37 sig_type=std_logic lab=ri_a2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l38 sig_type=std_logic lab=ri_g}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l39 sig_type=std_logic lab=ri_a3}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l40 sig_type=std_logic lab=ri_m}
T {Ri, half A, series unit 3 of 8} 1260 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=MRA4
L=8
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
C {devices/lab_pin.sym} 1820 630 0 1 {name=l41 sig_type=std_logic lab=ri_a3}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l42 sig_type=std_logic lab=ri_g}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l43 sig_type=std_logic lab=ri_a4}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l44 sig_type=std_logic lab=ri_m}
T {Ri, half A, series unit 4 of 8} 1860 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 600 0 0 {name=MRA5
L=8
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
C {devices/lab_pin.sym} 2420 630 0 1 {name=l45 sig_type=std_logic lab=ri_a4}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l46 sig_type=std_logic lab=ri_g}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l47 sig_type=std_logic lab=ri_a5}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l48 sig_type=std_logic lab=ri_m}
T {Ri, half A, series unit 5 of 8} 2460 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 600 0 0 {name=MRA6
L=8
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
C {devices/lab_pin.sym} 3020 630 0 1 {name=l49 sig_type=std_logic lab=ri_a5}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l50 sig_type=std_logic lab=ri_g}
C {devices/lab_pin.sym} 3020 570 0 1 {name=l51 sig_type=std_logic lab=ri_a6}
C {devices/lab_pin.sym} 3020 600 0 1 {name=l52 sig_type=std_logic lab=ri_m}
T {Ri, half A, series unit 6 of 8} 3060 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MRA7
L=8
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
C {devices/lab_pin.sym} 20 930 0 1 {name=l53 sig_type=std_logic lab=ri_a6}
C {devices/lab_pin.sym} -20 900 0 0 {name=l54 sig_type=std_logic lab=ri_g}
C {devices/lab_pin.sym} 20 870 0 1 {name=l55 sig_type=std_logic lab=ri_a7}
C {devices/lab_pin.sym} 20 900 0 1 {name=l56 sig_type=std_logic lab=ri_m}
T {Ri, half A, series unit 7 of 8} 60 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 900 0 0 {name=MRA8
L=8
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
C {devices/lab_pin.sym} 620 930 0 1 {name=l57 sig_type=std_logic lab=ri_a7}
C {devices/lab_pin.sym} 580 900 0 0 {name=l58 sig_type=std_logic lab=ri_g}
C {devices/lab_pin.sym} 620 870 0 1 {name=l59 sig_type=std_logic lab=ri_m}
C {devices/lab_pin.sym} 620 900 0 1 {name=l60 sig_type=std_logic lab=ri_m}
T {Ri, half A, series unit 8 of 8} 660 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=MRB1
L=8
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
C {devices/lab_pin.sym} 1220 930 0 1 {name=l61 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l62 sig_type=std_logic lab=ri_g}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l63 sig_type=std_logic lab=ri_b1}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l64 sig_type=std_logic lab=ri_m}
T {Ri, half on OUT's side, unit 1 of 8: mirror image of the other half} 1260 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 900 0 0 {name=MRB2
L=8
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
C {devices/lab_pin.sym} 1820 930 0 1 {name=l65 sig_type=std_logic lab=ri_b1}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l66 sig_type=std_logic lab=ri_g}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l67 sig_type=std_logic lab=ri_b2}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l68 sig_type=std_logic lab=ri_m}
T {Ri, half B, series unit 2 of 8} 1860 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 900 0 0 {name=MRB3
L=8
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
C {devices/lab_pin.sym} 2420 930 0 1 {name=l69 sig_type=std_logic lab=ri_b2}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l70 sig_type=std_logic lab=ri_g}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l71 sig_type=std_logic lab=ri_b3}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l72 sig_type=std_logic lab=ri_m}
T {Ri, half B, series unit 3 of 8} 2460 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 900 0 0 {name=MRB4
L=8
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
C {devices/lab_pin.sym} 3020 930 0 1 {name=l73 sig_type=std_logic lab=ri_b3}
C {devices/lab_pin.sym} 2980 900 0 0 {name=l74 sig_type=std_logic lab=ri_g}
C {devices/lab_pin.sym} 3020 870 0 1 {name=l75 sig_type=std_logic lab=ri_b4}
C {devices/lab_pin.sym} 3020 900 0 1 {name=l76 sig_type=std_logic lab=ri_m}
T {Ri, half B, series unit 4 of 8} 3060 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MRB5
L=8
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
C {devices/lab_pin.sym} 20 1230 0 1 {name=l77 sig_type=std_logic lab=ri_b4}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l78 sig_type=std_logic lab=ri_g}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l79 sig_type=std_logic lab=ri_b5}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l80 sig_type=std_logic lab=ri_m}
T {Ri, half B, series unit 5 of 8} 60 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1200 0 0 {name=MRB6
L=8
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
C {devices/lab_pin.sym} 620 1230 0 1 {name=l81 sig_type=std_logic lab=ri_b5}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l82 sig_type=std_logic lab=ri_g}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l83 sig_type=std_logic lab=ri_b6}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l84 sig_type=std_logic lab=ri_m}
T {Ri, half B, series unit 6 of 8} 660 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=MRB7
L=8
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
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l85 sig_type=std_logic lab=ri_b6}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l86 sig_type=std_logic lab=ri_g}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l87 sig_type=std_logic lab=ri_b7}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l88 sig_type=std_logic lab=ri_m}
T {Ri, half B, series unit 7 of 8} 1260 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1200 0 0 {name=MRB8
L=8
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
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l89 sig_type=std_logic lab=ri_b7}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l90 sig_type=std_logic lab=ri_g}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l91 sig_type=std_logic lab=ri_m}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l92 sig_type=std_logic lab=ri_m}
T {Ri, half B, series unit 8 of 8} 1860 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1200 0 0 {name=MRBIAS
L=8
W=0.42
nf=1
mult=14
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l93 sig_type=std_logic lab=ri_g}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l94 sig_type=std_logic lab=ri_g}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l95 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l96 sig_type=std_logic lab=OUT}
T {Ri's bias replica: 14 units in parallel, diode from OUT; every Ri unit sees its Vsg and carries 1/14 of the sink's current, so Ri is near 2 x 8 x 14 UT / I (3.5 Gohm at DC); 14 sets the corner with MR closed near 5 kHz, where the halves' gate capacitance already shorts half of Ri} 2460 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=MRSINK1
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
C {devices/lab_pin.sym} 3020 1230 0 1 {name=l97 sig_type=std_logic lab=ri_k1}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l98 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 3020 1170 0 1 {name=l99 sig_type=std_logic lab=ri_g}
C {devices/lab_pin.sym} 3020 1200 0 1 {name=l100 sig_type=std_logic lab=VSSA}
T {replica sink: 4 units W 0.42 L 16 in series at VBN, about 2 nA (4 nW)} 3060 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MRSINK2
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
C {devices/lab_pin.sym} 20 1530 0 1 {name=l101 sig_type=std_logic lab=ri_k2}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l102 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l103 sig_type=std_logic lab=ri_k1}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l104 sig_type=std_logic lab=VSSA}
T {replica sink, series unit 2 of 4} 60 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MRSINK3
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
C {devices/lab_pin.sym} 620 1530 0 1 {name=l105 sig_type=std_logic lab=ri_k3}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l106 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l107 sig_type=std_logic lab=ri_k2}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l108 sig_type=std_logic lab=VSSA}
T {replica sink, series unit 3 of 4} 660 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MRSINK4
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
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l109 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l110 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l111 sig_type=std_logic lab=ri_k3}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l112 sig_type=std_logic lab=VSSA}
T {replica sink, series unit 4 of 4} 1260 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=MRM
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
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l113 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l114 sig_type=std_logic lab=SETM}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l115 sig_type=std_logic lab=ri_m}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l116 sig_type=std_logic lab=VSSA}
T {reset of Ri's middle node: closed while SETTLE_1 is high, so that every release starts with ri_m at OUT's level, where after a power-up the halves' weak-inversion channels alone took over 500 us to charge it. It opens 17 clocks before SETTLE_2 (161 in slow mode), so that it does not sample OUT's step as MS opens. Minimum-length NMOS: the least capacitance left on ri_m, which moves Ri's release; W 0.84 so that a half-size dummy is a legal device} 1860 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=MRMD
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
C {devices/lab_pin.sym} 2420 1530 0 1 {name=l117 sig_type=std_logic lab=ri_m}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l118 sig_type=std_logic lab=SETMB}
C {devices/lab_pin.sym} 2420 1470 0 1 {name=l119 sig_type=std_logic lab=ri_m}
C {devices/lab_pin.sym} 2420 1500 0 1 {name=l120 sig_type=std_logic lab=VSSA}
T {dummy of MRM: half its size, turned on by SETMB just after MRM opens, so that it takes back MRM's channel charge} 2460 1540 0 0 0.15 0.15 {}
