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
L 4 -130 120 130 120 {}
L 4 -130 -120 -130 120 {}
L 4 130 -120 130 120 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=VDDD dir=inout}
L 7 -150 -100 -130 -100 {}
T {VDDD} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=VSSD dir=inout}
L 7 -150 -80 -130 -80 {}
T {VSSD} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=IN dir=in}
L 7 -150 -60 -130 -60 {}
T {IN} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=REF dir=in}
L 7 -150 -40 -130 -40 {}
T {REF} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=CLK dir=in}
L 7 -150 -20 -130 -20 {}
T {CLK} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=TRIM5 dir=in}
L 7 -150 0 -130 0 {}
T {TRIM5} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=TRIM4 dir=in}
L 7 -150 20 -130 20 {}
T {TRIM4} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=TRIM3 dir=in}
L 7 -150 40 -130 40 {}
T {TRIM3} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=TRIM2 dir=in}
L 7 -150 60 -130 60 {}
T {TRIM2} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=TRIM1 dir=in}
L 7 -150 80 -130 80 {}
T {TRIM1} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=TRIM0 dir=in}
L 7 -150 100 -130 100 {}
T {TRIM0} -125 96 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=D dir=out}
L 7 130 0 150 0 {}
T {D} 125 -4 0 1 0.2 0.2 {}
T {@symname} -40 -140 0 0 0.25 0.25 {}
T {@name} -40 125 0 0 0.25 0.25 {}
