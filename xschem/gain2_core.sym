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
L 4 -130 260 130 260 {}
L 4 -130 -120 -130 260 {}
L 4 130 -120 130 260 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=VDDA dir=inout}
L 7 -150 -100 -130 -100 {}
T {VDDA} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=VSSA dir=inout}
L 7 -150 -80 -130 -80 {}
T {VSSA} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=INM dir=in}
L 7 -150 -60 -130 -60 {}
T {INM} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=INP dir=in}
L 7 -150 -40 -130 -40 {}
T {INP} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=OUT dir=out}
L 7 -150 -20 -130 -20 {}
T {OUT} -125 -24 0 0 0.2 0.2 {}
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
B 5 -152.5 117.5 -147.5 122.5 {name=SET dir=out}
L 7 -150 120 -130 120 {}
T {SET} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=SETB dir=out}
L 7 -150 140 -130 140 {}
T {SETB} -125 136 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=SETR dir=out}
L 7 -150 160 -130 160 {}
T {SETR} -125 156 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=SETRB dir=out}
L 7 -150 180 -130 180 {}
T {SETRB} -125 176 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=SETTLE_1 dir=in}
L 7 -150 200 -130 200 {}
T {SETTLE_1} -125 196 0 0 0.2 0.2 {}
B 5 -152.5 217.5 -147.5 222.5 {name=SETM dir=out}
L 7 -150 220 -130 220 {}
T {SETM} -125 216 0 0 0.2 0.2 {}
B 5 -152.5 237.5 -147.5 242.5 {name=SETMB dir=out}
L 7 -150 240 -130 240 {}
T {SETMB} -125 236 0 0 0.2 0.2 {}
T {@symname} -60 270 0 0 0.25 0.25 {}
T {@name} 60 -140 0 0 0.2 0.2 {}
