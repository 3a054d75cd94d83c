v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -90 130 -90 {}
L 4 -130 90 130 90 {}
L 4 -130 -90 -130 90 {}
L 4 130 -90 130 90 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=VDDA dir=inout}
L 7 -150 -70 -130 -70 {}
T {VDDA} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=VSSA dir=inout}
L 7 -150 -50 -130 -50 {}
T {VSSA} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=RFIN dir=in}
L 7 -150 -30 -130 -30 {}
T {RFIN} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=VG dir=in}
L 7 -150 -10 -130 -10 {}
T {VG} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=IBDET dir=in}
L 7 -150 10 -130 10 {}
T {IBDET} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=SETTLE_DET dir=in}
L 7 -150 30 -130 30 {}
T {SETTLE_DET} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=DET_OUT dir=out}
L 7 -150 50 -130 50 {}
T {DET_OUT} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=REP_OUT dir=out}
L 7 -150 70 -130 70 {}
T {REP_OUT} -125 66 0 0 0.2 0.2 {}
T {@symname} -60 -120 0 0 0.25 0.25 {}
T {@name} 135 -110 0 0 0.2 0.2 {}
