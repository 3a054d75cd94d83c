v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain2_net: lw_gain2 input and feedback network, gain Cin2/Cf2 = 10. The input's only DC path is the drain diodes of the settle switch and its dummy at zero bias (n-wells on OUT).} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -800 0 0 0 {name=p0 lab=VDDA}
C {devices/iopin.sym} -800 40 0 0 {name=p1 lab=VSSA}
C {devices/ipin.sym} -800 80 0 0 {name=p2 lab=IN}
C {devices/ipin.sym} -800 120 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -800 160 0 0 {name=p4 lab=INM_O}
C {devices/ipin.sym} -800 200 0 0 {name=p5 lab=SET}
C {devices/ipin.sym} -800 240 0 0 {name=p6 lab=SETB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CIN2 model=cap_mim_m3_1 W=2.75 L=2.75 MF=11 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=INM_O}
T {Cin2: 11 units of 2.75 x 2.75 um (0.19 pF, under the 0.2 pF that the bbamp fast load allows); one unit over 10 makes up the switch capacitance across Cf2} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CF2 model=cap_mim_m3_1 W=2.75 L=2.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l3 sig_type=std_logic lab=INM_O}
C {devices/lab_pin.sym} 600 30 0 1 {name=l4 sig_type=std_logic lab=OUT}
T {Cf2: one unit, 17 fF} 660 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MS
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
C {devices/lab_pin.sym} 2420 30 0 1 {name=l13 sig_type=std_logic lab=INM_O}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l14 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l15 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l16 sig_type=std_logic lab=OUT}
T {settle switch: lvt PMOS, n-well on OUT so the input node has no biased junction; with the dummy its drain diodes are about 1e12 ohm at ff, 70 C (high-pass 10.6 Hz)} 2460 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=MD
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
