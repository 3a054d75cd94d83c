v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -120 130 -120 {}
L 4 -130 140 130 140 {}
L 4 -130 -120 -130 140 {}
L 4 130 -120 130 140 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=VDDA dir=inout}
L 7 -150 -100 -130 -100 {}
T {VDDA} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=VSSA dir=inout}
L 7 -150 -80 -130 -80 {}
T {VSSA} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=IN dir=in}
L 7 -150 -60 -130 -60 {}
T {IN} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=OUT dir=out}
L 7 -150 -40 -130 -40 {}
T {OUT} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=VCM2 dir=in}
L 7 -150 -20 -130 -20 {}
T {VCM2} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VBN dir=in}
L 7 -150 0 -130 0 {}
T {VBN} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VBNC dir=in}
L 7 -150 20 -130 20 {}
T {VBNC} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=VBP dir=in}
L 7 -150 40 -130 40 {}
T {VBP} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=VBPC dir=in}
L 7 -150 60 -130 60 {}
T {VBPC} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=SETTLE_2 dir=in}
L 7 -150 80 -130 80 {}
T {SETTLE_2} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=SETTLE_2R dir=in}
L 7 -150 100 -130 100 {}
T {SETTLE_2R} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=SETTLE_1 dir=in}
L 7 -150 120 -130 120 {}
T {SETTLE_1} -125 116 0 0 0.2 0.2 {}
T {@symname} -60 150 0 0 0.25 0.25 {}
T {@name} 60 -140 0 0 0.2 0.2 {}
