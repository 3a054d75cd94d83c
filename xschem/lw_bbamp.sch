v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lw_bbamp: capacitively coupled folded-cascode amplifier, OUT = VCM1 - 40 (INN - INP) in band; 100 kHz with SPEED_F = 1, 10 kHz with SPEED_F = 0; slow load held while SETTLE_1 is high. VBN and VBNC are not used: the folding sinks are self-biased.} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -800 0 0 0 {name=p0 lab=VDDA}
C {devices/iopin.sym} -800 40 0 0 {name=p1 lab=VSSA}
C {devices/ipin.sym} -800 80 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -800 120 0 0 {name=p3 lab=INP}
C {devices/opin.sym} -800 160 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} -800 200 0 0 {name=p5 lab=FB}
C {devices/ipin.sym} -800 240 0 0 {name=p6 lab=VCM1}
C {devices/ipin.sym} -800 280 0 0 {name=p7 lab=VBN}
C {devices/ipin.sym} -800 320 0 0 {name=p8 lab=VBNC}
C {devices/ipin.sym} -800 360 0 0 {name=p9 lab=VBP}
C {devices/ipin.sym} -800 400 0 0 {name=p10 lab=VBPC}
C {devices/ipin.sym} -800 440 0 0 {name=p11 lab=SETTLE_1}
C {devices/ipin.sym} -800 480 0 0 {name=p12 lab=SPEED_F}
C {bbamp_core.sym} 0 0 0 0 {name=XCORE}
C {devices/lab_pin.sym} -150 -100 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -150 -80 0 0 {name=l2 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -150 -60 0 0 {name=l3 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} -150 -40 0 0 {name=l4 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -150 -20 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -150 0 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -150 20 0 0 {name=l7 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} -150 40 0 0 {name=l8 sig_type=std_logic lab=SETTLE_1}
C {devices/lab_pin.sym} -150 60 0 0 {name=l9 sig_type=std_logic lab=SPEED_F}
C {devices/lab_pin.sym} -150 80 0 0 {name=l10 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} -150 100 0 0 {name=l11 sig_type=std_logic lab=setb}
T {OTA, load bank and control} 160 130 0 0 0.15 0.15 {}
C {bbamp_net.sym} 600 0 0 0 {name=XNET}
C {devices/lab_pin.sym} 450 -100 0 0 {name=l12 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 450 -80 0 0 {name=l13 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 450 -60 0 0 {name=l14 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 450 -40 0 0 {name=l15 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 450 -20 0 0 {name=l16 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 450 0 0 0 {name=l17 sig_type=std_logic lab=VCM1}
C {devices/lab_pin.sym} 450 20 0 0 {name=l18 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 450 40 0 0 {name=l19 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 450 60 0 0 {name=l20 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 450 80 0 0 {name=l21 sig_type=std_logic lab=setb}
T {input and feedback network} 760 130 0 0 0.15 0.15 {}
T {FB is a sense connection: the feedback network's output end has its own pin, tied to OUT at the level above like a Kelvin tap, so a loop probe can open the loop between OUT and FB} 160 170 0 0 0.15 0.15 {}
