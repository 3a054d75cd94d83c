v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bbamp_net: lw_bbamp input and feedback network, gain Cin1/Cf1 = 40. The non-inverting side copies the inverting one (Cf1 to VCM1), so switch charge and leakage reach both inputs alike. Each input's only DC path is the drain diode of its settle switch at zero bias (n-well on the driven side): the high-pass is 1.4 Hz at ff, 70 C and lower elsewhere.} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -800 0 0 0 {name=p0 lab=VDDA}
C {devices/iopin.sym} -800 40 0 0 {name=p1 lab=VSSA}
C {devices/ipin.sym} -800 80 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -800 120 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -800 160 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} -800 200 0 0 {name=p5 lab=VCM1}
C {devices/iopin.sym} -800 240 0 0 {name=p6 lab=INM_O}
C {devices/iopin.sym} -800 280 0 0 {name=p7 lab=INP_O}
C {devices/ipin.sym} -800 320 0 0 {name=p8 lab=SET}
C {devices/ipin.sym} -800 360 0 0 {name=p9 lab=SETB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CIN1N model=cap_mim_m3_1 W=5 L=5 MF=42 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=INM_O}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=INN}
T {Cin1: 42 unit caps of 5 x 5 um (2.26 pF), same units as Cf1; two units over 40 make up the switch capacitance across Cf1. Bottom plates on INN, the driven side, so their substrate capacitance stays off the virtual ground, where it would raise the noise gain} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CF1N model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l3 sig_type=std_logic lab=INM_O}
C {devices/lab_pin.sym} 600 30 0 1 {name=l4 sig_type=std_logic lab=OUT}
T {Cf1: one 5 x 5 um unit, 54 fF} 660 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CIN1P model=cap_mim_m3_1 W=5 L=5 MF=42 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l5 sig_type=std_logic lab=INP_O}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l6 sig_type=std_logic lab=INP}
T {Cin1 on the non-inverting side: matches CIN1N} 1260 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CF1P model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l7 sig_type=std_logic lab=INP_O}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l8 sig_type=std_logic lab=VCM1}
T {Cf1 on the non-inverting side, to VCM1: matches CF1N} 1860 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MSN
L=0.35
W=0.84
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
C {devices/lab_pin.sym} 1220 330 0 1 {name=l25 sig_type=std_logic lab=INM_O}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l26 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l27 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l28 sig_type=std_logic lab=OUT}
T {settle switch: lvt PMOS, n-well on the driven side so the input node has no biased junction (no leakage into 1e14 ohm); Ron 30..110 kohm} 1260 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=MSP
L=0.35
W=0.84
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
C {devices/lab_pin.sym} 1820 330 0 1 {name=l29 sig_type=std_logic lab=INP_O}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l30 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l31 sig_type=std_logic lab=VCM1}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l32 sig_type=std_logic lab=VCM1}
T {settle switch: lvt PMOS, n-well on the driven side so the input node has no biased junction (no leakage into 1e14 ohm); Ron 30..110 kohm} 1860 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 300 0 0 {name=MDN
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
C {devices/lab_pin.sym} 2420 330 0 1 {name=l33 sig_type=std_logic lab=INM_O}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l34 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l35 sig_type=std_logic lab=INM_O}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l36 sig_type=std_logic lab=VCM1}
T {dummy: half the switch, source and drain on the input node, driven in antiphase, takes up the channel charge; n-well on VCM1, so its two diodes stay out of the feedback path (with the well on OUT they set a 3.4 Hz high-pass at ff, 70 C)} 2460 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 300 0 0 {name=MDP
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
C {devices/lab_pin.sym} 3020 330 0 1 {name=l37 sig_type=std_logic lab=INP_O}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l38 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 3020 270 0 1 {name=l39 sig_type=std_logic lab=INP_O}
C {devices/lab_pin.sym} 3020 300 0 1 {name=l40 sig_type=std_logic lab=VCM1}
T {dummy: half the switch, source and drain on the input node, driven in antiphase, takes up the channel charge} 3060 340 0 0 0.15 0.15 {}
