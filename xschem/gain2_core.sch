v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain2_core: lw_gain2 OTA (nfet_01v8 pair at VCM2, folded into a PMOS self-cascoded mirror) and its settle control. OUT falls when INM rises.} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -800 0 0 0 {name=p0 lab=VDDA}
C {devices/iopin.sym} -800 40 0 0 {name=p1 lab=VSSA}
C {devices/ipin.sym} -800 80 0 0 {name=p2 lab=INM}
C {devices/ipin.sym} -800 120 0 0 {name=p3 lab=INP}
C {devices/opin.sym} -800 160 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} -800 200 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} -800 240 0 0 {name=p6 lab=VBNC}
C {devices/ipin.sym} -800 280 0 0 {name=p7 lab=VBP}
C {devices/ipin.sym} -800 320 0 0 {name=p8 lab=VBPC}
C {devices/ipin.sym} -800 360 0 0 {name=p9 lab=SETTLE_2}
C {devices/ipin.sym} -800 400 0 0 {name=p10 lab=SETTLE_2R}
C {devices/opin.sym} -800 440 0 0 {name=p11 lab=SET}
C {devices/opin.sym} -800 480 0 0 {name=p12 lab=SETB}
C {devices/opin.sym} -800 520 0 0 {name=p13 lab=SETR}
C {devices/opin.sym} -800 560 0 0 {name=p14 lab=SETRB}
C {devices/ipin.sym} -800 600 0 0 {name=p15 lab=SETTLE_1}
C {devices/opin.sym} -800 640 0 0 {name=p16 lab=SETM}
C {devices/opin.sym} -800 680 0 0 {name=p17 lab=SETMB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT
L=4
W=2
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {tail sink: 5 contract units (W=2 L=4), 500 nA; no cascode, the pair source sits at 0.3 V at slow_cold; mult keeps the W=2 model bin} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M1
L=1
W=8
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 sig_type=std_logic lab=fr}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=INM}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {input pair, inverting side: weak inversion for gm (bandwidth into the slicer), small for a low input capacitance} 660 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M2
L=1
W=8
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l9 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=VSSA}
T {input pair, VCM2 side: matches M1} 1260 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MP1
L=10
W=1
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
C {devices/lab_pin.sym} 1820 30 0 1 {name=l13 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {folding source and mirror: long, strong inversion, self-biased from the left branch} 1860 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MP2
L=10
W=1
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
C {devices/lab_pin.sym} 2420 30 0 1 {name=l17 sig_type=std_logic lab=fr}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l18 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {folding source, output side: matches MP1} 2460 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=MP1C
L=0.5
W=10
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
C {devices/lab_pin.sym} 3020 30 0 1 {name=l21 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l22 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l23 sig_type=std_logic lab=fl}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {self-biased cascode (gate on the mirror node): wide and short, leaves the folding source its Vds} 3060 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MP2C
L=0.5
W=10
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
C {devices/lab_pin.sym} 20 330 0 1 {name=l25 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 20 270 0 1 {name=l27 sig_type=std_logic lab=fr}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {output cascode: matches MP1C} 60 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MN1C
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
C {devices/lab_pin.sym} 620 270 0 1 {name=l29 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 580 300 0 0 {name=l30 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 620 330 0 1 {name=l31 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 620 300 0 1 {name=l32 sig_type=std_logic lab=VSSA}
T {left branch cascode: one contract cascode unit} 660 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN1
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
C {devices/lab_pin.sym} 1220 270 0 1 {name=l33 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l35 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l36 sig_type=std_logic lab=VSSA}
T {left branch sink: one contract unit, 100 nA} 1260 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MN2C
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
C {devices/lab_pin.sym} 1820 270 0 1 {name=l37 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l38 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l39 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l40 sig_type=std_logic lab=VSSA}
T {output cascode: one contract cascode unit} 1860 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MN2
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
C {devices/lab_pin.sym} 2420 270 0 1 {name=l41 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l43 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l44 sig_type=std_logic lab=VSSA}
T {output branch sink: one contract unit, 100 nA} 2460 340 0 0 0.15 0.15 {}
C {devices/capa.sym} 3000 300 0 0 {name=CW1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 270 0 1 {name=l45 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 3000 330 0 1 {name=l46 sig_type=std_logic lab=VSSA}
T {estimated wire load} 3060 340 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 600 0 0 {name=CW2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 570 0 1 {name=l47 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 0 630 0 1 {name=l48 sig_type=std_logic lab=VSSA}
T {estimated wire load} 60 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MI1P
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
C {devices/lab_pin.sym} 620 630 0 1 {name=l49 sig_type=std_logic lab=sb0}
C {devices/lab_pin.sym} 580 600 0 0 {name=l50 sig_type=std_logic lab=SETTLE_2}
C {devices/lab_pin.sym} 620 570 0 1 {name=l51 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 620 600 0 1 {name=l52 sig_type=std_logic lab=VDDA}
T {minimum inverter: static CMOS, no bias current} 660 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MI1N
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
C {devices/lab_pin.sym} 1220 570 0 1 {name=l53 sig_type=std_logic lab=sb0}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l54 sig_type=std_logic lab=SETTLE_2}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l55 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l56 sig_type=std_logic lab=VSSA}
T {minimum inverter: static CMOS, no bias current} 1260 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MI2P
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
C {devices/lab_pin.sym} 1820 630 0 1 {name=l57 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l58 sig_type=std_logic lab=sb0}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l59 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l60 sig_type=std_logic lab=VDDA}
T {minimum inverter: static CMOS, no bias current} 1860 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MI2N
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
C {devices/lab_pin.sym} 2420 570 0 1 {name=l61 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l62 sig_type=std_logic lab=sb0}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l63 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l64 sig_type=std_logic lab=VSSA}
T {minimum inverter: static CMOS, no bias current} 2460 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 600 0 0 {name=MI3P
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
C {devices/lab_pin.sym} 3020 630 0 1 {name=l65 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l66 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 3020 570 0 1 {name=l67 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3020 600 0 1 {name=l68 sig_type=std_logic lab=VDDA}
T {minimum inverter: static CMOS, no bias current} 3060 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MI3N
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
C {devices/lab_pin.sym} 20 870 0 1 {name=l69 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} -20 900 0 0 {name=l70 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 20 930 0 1 {name=l71 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 900 0 1 {name=l72 sig_type=std_logic lab=VSSA}
T {minimum inverter: static CMOS, no bias current} 60 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MI4P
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
C {devices/lab_pin.sym} 620 930 0 1 {name=l73 sig_type=std_logic lab=rb0}
C {devices/lab_pin.sym} 580 900 0 0 {name=l74 sig_type=std_logic lab=SETTLE_2R}
C {devices/lab_pin.sym} 620 870 0 1 {name=l75 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 620 900 0 1 {name=l76 sig_type=std_logic lab=VDDA}
T {minimum inverter: static CMOS, no bias current} 660 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MI4N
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
C {devices/lab_pin.sym} 1220 930 0 1 {name=l77 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l78 sig_type=std_logic lab=SETTLE_2R}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l79 sig_type=std_logic lab=rb0}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l80 sig_type=std_logic lab=VSSA}
T {minimum inverter: static CMOS, no bias current} 1260 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MI5P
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
C {devices/lab_pin.sym} 1820 930 0 1 {name=l81 sig_type=std_logic lab=SETR}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l82 sig_type=std_logic lab=rb0}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l83 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l84 sig_type=std_logic lab=VDDA}
T {minimum inverter: static CMOS, no bias current} 1860 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MI5N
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
C {devices/lab_pin.sym} 2420 930 0 1 {name=l85 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l86 sig_type=std_logic lab=rb0}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l87 sig_type=std_logic lab=SETR}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l88 sig_type=std_logic lab=VSSA}
T {minimum inverter: static CMOS, no bias current} 2460 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 900 0 0 {name=MI6P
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
C {devices/lab_pin.sym} 3020 930 0 1 {name=l89 sig_type=std_logic lab=SETRB}
C {devices/lab_pin.sym} 2980 900 0 0 {name=l90 sig_type=std_logic lab=SETR}
C {devices/lab_pin.sym} 3020 870 0 1 {name=l91 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3020 900 0 1 {name=l92 sig_type=std_logic lab=VDDA}
T {minimum inverter: static CMOS, no bias current} 3060 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MI6N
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
C {devices/lab_pin.sym} 20 1230 0 1 {name=l93 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l94 sig_type=std_logic lab=SETR}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l95 sig_type=std_logic lab=SETRB}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l96 sig_type=std_logic lab=VSSA}
T {minimum inverter: static CMOS, no bias current} 60 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MI7P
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
C {devices/lab_pin.sym} 620 1170 0 1 {name=l97 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l98 sig_type=std_logic lab=SETTLE_1}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l99 sig_type=std_logic lab=sm0}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l100 sig_type=std_logic lab=VDDA}
T {minimum inverter: static CMOS, no bias current} 660 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MI7N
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
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l101 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l102 sig_type=std_logic lab=SETTLE_1}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l103 sig_type=std_logic lab=sm0}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l104 sig_type=std_logic lab=VSSA}
T {minimum inverter: static CMOS, no bias current} 1260 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MI8P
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
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l105 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l106 sig_type=std_logic lab=sm0}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l107 sig_type=std_logic lab=SETM}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l108 sig_type=std_logic lab=VDDA}
T {minimum inverter: static CMOS, no bias current} 1860 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MI8N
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
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l109 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l110 sig_type=std_logic lab=sm0}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l111 sig_type=std_logic lab=SETM}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l112 sig_type=std_logic lab=VSSA}
T {minimum inverter: static CMOS, no bias current} 2460 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1200 0 0 {name=MI9P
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
C {devices/lab_pin.sym} 3020 1170 0 1 {name=l113 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l114 sig_type=std_logic lab=SETM}
C {devices/lab_pin.sym} 3020 1230 0 1 {name=l115 sig_type=std_logic lab=SETMB}
C {devices/lab_pin.sym} 3020 1200 0 1 {name=l116 sig_type=std_logic lab=VDDA}
T {minimum inverter: static CMOS, no bias current} 3060 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MI9N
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
C {devices/lab_pin.sym} 20 1530 0 1 {name=l117 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l118 sig_type=std_logic lab=SETM}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l119 sig_type=std_logic lab=SETMB}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l120 sig_type=std_logic lab=VSSA}
T {minimum inverter: static CMOS, no bias current} 60 1540 0 0 0.15 0.15 {}
