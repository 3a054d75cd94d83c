v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lw_gain2: capacitively coupled folded-cascode amplifier, OUT = VCM2 - 10 (IN - its DC level) in band; VCM2 on the non-inverting input. VBP and VBPC are not used: the folding sources are self-biased. SETTLE_2R is high whenever SETTLE_2 is and opens after it (second release step). SETTLE_1 opens before SETTLE_2 and resets Ri's middle node while it is high.} 0 -300 0 0 0.4 0.4 {}
T {Bandwidth: the stage alone reaches 3.2 MHz closed-loop (gain2_loop with no slicer); its load is lw_slicer's IN network. A 0.98 pF network held it to 70 kHz. More gm is not on offer: the pair already runs in weak inversion with 500 nA of the 0.71 uA, and 300 kHz with that load would need about four times the current. The network capacitance was cut instead (in lw_slicer: 77 fF behind 1.5 Mohm, with kick neutralisers so that the smaller capacitance does not let the kick through): 370..414 kHz over the corners (gain2_loop).} 0 -200 0 0 0.25 0.25 {}
C {devices/iopin.sym} -800 0 0 0 {name=p0 lab=VDDA}
C {devices/iopin.sym} -800 40 0 0 {name=p1 lab=VSSA}
C {devices/ipin.sym} -800 80 0 0 {name=p2 lab=IN}
C {devices/opin.sym} -800 120 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -800 160 0 0 {name=p4 lab=VCM2}
C {devices/ipin.sym} -800 200 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} -800 240 0 0 {name=p6 lab=VBNC}
C {devices/ipin.sym} -800 280 0 0 {name=p7 lab=VBP}
C {devices/ipin.sym} -800 320 0 0 {name=p8 lab=VBPC}
C {devices/ipin.sym} -800 360 0 0 {name=p9 lab=SETTLE_2}
C {devices/ipin.sym} -800 400 0 0 {name=p10 lab=SETTLE_2R}
C {devices/ipin.sym} -800 440 0 0 {name=p11 lab=SETTLE_1}
C {gain2_core.sym} 0 0 0 0 {name=XCORE}
C {devices/lab_pin.sym} -150 -100 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -150 -80 0 0 {name=l2 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -150 -60 0 0 {name=l3 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} -150 -40 0 0 {name=l4 sig_type=std_logic lab=VCM2}
C {devices/lab_pin.sym} -150 -20 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -150 0 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -150 20 0 0 {name=l7 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} -150 40 0 0 {name=l8 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -150 60 0 0 {name=l9 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} -150 80 0 0 {name=l10 sig_type=std_logic lab=SETTLE_2}
C {devices/lab_pin.sym} -150 100 0 0 {name=l20 sig_type=std_logic lab=SETTLE_2R}
C {devices/lab_pin.sym} -150 120 0 0 {name=l11 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} -150 140 0 0 {name=l12 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} -150 160 0 0 {name=l21 sig_type=std_logic lab=setr}
C {devices/lab_pin.sym} -150 180 0 0 {name=l22 sig_type=std_logic lab=setrb}
C {devices/lab_pin.sym} -150 200 0 0 {name=l26 sig_type=std_logic lab=SETTLE_1}
C {devices/lab_pin.sym} -150 220 0 0 {name=l27 sig_type=std_logic lab=setm}
C {devices/lab_pin.sym} -150 240 0 0 {name=l28 sig_type=std_logic lab=setmb}
T {OTA and settle control} 160 210 0 0 0.15 0.15 {}
C {gain2_net.sym} 600 0 0 0 {name=XNET}
C {devices/lab_pin.sym} 450 -100 0 0 {name=l13 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 450 -80 0 0 {name=l14 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 450 -60 0 0 {name=l15 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 450 -40 0 0 {name=l16 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 450 -20 0 0 {name=l17 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 450 0 0 0 {name=l18 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 450 20 0 0 {name=l19 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 450 40 0 0 {name=l23 sig_type=std_logic lab=setr}
C {devices/lab_pin.sym} 450 60 0 0 {name=l24 sig_type=std_logic lab=setrb}
C {devices/lab_pin.sym} 450 80 0 0 {name=l25 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 450 100 0 0 {name=l29 sig_type=std_logic lab=setm}
C {devices/lab_pin.sym} 450 120 0 0 {name=l30 sig_type=std_logic lab=setmb}
T {input and feedback network} 760 140 0 0 0.15 0.15 {}
