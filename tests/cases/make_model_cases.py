"""Writes the model bench's test records in this folder (generated files; run: python3 tests/cases/make_model_cases.py).

model_noise_ok.txt: an ngspice ASCII noise plot of 5 points (1 Hz to 10 kHz, a decade apart) with the
chain's total and four per-device vectors: a detector follower xd.x20 (40 nV/rtHz white at OUT2 and its
flicker part, 400 nV/rtHz at 1 Hz falling as 1/sqrt(f)), a sink xd.x14 (30 nV/rtHz, no flicker), and the
bbamp device xbb.xcore.xm1 (20 nV/rtHz); every vector is the device's total, its .1overf the flicker part.
model_noise_garbled.txt: the same with a word in place of a number.
model_noise_short.txt: the same with its last point cut off.
model_detpair_extracted.spice, model_detpair_schematic.spice: lw_detpair's followers and sinks as Magic
extracts them (one device a finger, drain and source in either order) and as xschem writes them.
"""
from pathlib import Path

here = Path(__file__).parent
frequency = [1.0, 10.0, 100.0, 1e3, 1e4]
vectors = ["frequency", "inoise_spectrum", "onoise_spectrum",
           "onoise.m.xd.x20.msky130_fd_pr__nfet_01v8_lvt", "onoise.m.xd.x20.msky130_fd_pr__nfet_01v8_lvt.1overf",
           "onoise.m.xd.x20.msky130_fd_pr__nfet_01v8_lvt.id",
           "onoise.m.xd.x14.msky130_fd_pr__nfet_01v8",
           "onoise.m.xbb.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt",
           "onoise_r.xd.x6.x0.rbody", "onoise_r.xd.x6.x0.rbody_thermal"]
rows = []
for f in frequency:
    flicker = 400e-9 / f ** 0.5
    follower = (40e-9 ** 2 + flicker ** 2) ** 0.5
    total = (follower ** 2 + 30e-9 ** 2 + 20e-9 ** 2) ** 0.5
    rows.append([f, total / 400, total, follower, flicker, 40e-9, 30e-9, 20e-9, 0.0, 0.0])
head = ["Title: model bench test plot", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
        f"No. Variables: {len(vectors)}", f"No. Points: {len(rows)}", "Variables:"]
head += [f"\t{k}\t{name}\t{'frequency' if k == 0 else 'voltage-density'}" for k, name in enumerate(vectors)]


def values(table):
    lines = []
    for k, row in enumerate(table):
        lines.append(f" {k}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return lines


(here / "model_noise_ok.txt").write_text("\n".join(head + ["Values:"] + values(rows)) + "\n")
bad = values(rows)
bad[13] = "\tabout"
(here / "model_noise_garbled.txt").write_text("\n".join(head + ["Values:"] + bad) + "\n")
(here / "model_noise_short.txt").write_text("\n".join(head + ["Values:"] + values(rows)[:-len(vectors)]) + "\n")

(here / "model_detpair_extracted.spice").write_text("""* lw_detpair, extracted by Magic
.subckt lw_detpair VDDA VSSA RFIN VG IBDET SETTLE_DET DET_OUT REP_OUT
X14 kd IBDET VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=8
X20 VDDA g1 DET_OUT DET_OUT sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=0.35
X22 REP_OUT g2 VDDA REP_OUT sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=0.35
X24 DET_OUT IBDET kd VSSA sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
X28 VDDA g2 REP_OUT REP_OUT sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=0.35
X32 DET_OUT g1 VDDA DET_OUT sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=0.35
X3 md md g1 VG sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
X6 RFIN VSSA VSSA sky130_fd_pr__res_high_po_5p73 l=4.08
X16 g1 RFIN sky130_fd_pr__cap_mim_m3_1 l=22 w=22
.ends lw_detpair
""")
(here / "model_detpair_schematic.spice").write_text("""** sch_path: xschem/lw_detpair.sch
.subckt lw_detpair VDDA VSSA RFIN VG IBDET SETTLE_DET DET_OUT REP_OUT
XM1D VDDA G1 DET_OUT DET_OUT sky130_fd_pr__nfet_01v8_lvt L=0.35 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' sa=0 sb=0 sd=0 mult=1 m=1
XM1R VDDA G2 REP_OUT REP_OUT sky130_fd_pr__nfet_01v8_lvt L=0.35 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' sa=0 sb=0 sd=0 mult=1 m=1
XMSD KD IBDET VSSA VSSA sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 mult=1 m=1
.ends
""")
