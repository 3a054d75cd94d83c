"""Writes the DOUT test streams in this folder (generated files; run: python3 tests/cases/make_dout_cases.py).

dout_1001.txt: READY high from 10 us; the burst starts at 50 us; DOUT carries the Manchester chips of
1001 (1 -> 10, 0 -> 01, 10 us a chip) 3.1 us late, changing only on the 1.25 us clock, as the slicer's
stream does; 0 V and 1.8 V levels. dout_garbled.txt: the same with one line cut short.
dout_two_bursts.txt: the same stream to 250 us with a second burst at 170 us whose third bit has its
edge swapped (1011 received), so the first burst decodes with no error and the second with one.
"""
from pathlib import Path

here = Path(__file__).parent
chips = [1, 0, 0, 1, 0, 1, 1, 0]
rows = []
for k in range(0, 161):
    t = k * 1.25e-6
    ready = 1.8 if t >= 10e-6 else 0.0
    shifted = t - 50e-6 - 3.1e-6
    index = int(shifted // 10e-6) if shifted >= 0 else -1
    dout = 1.8 * chips[index] if 0 <= index < len(chips) else 0.0
    rows.append(f"{t:.6e} {dout:.6e} {t:.6e} {ready:.6e}")
(here / "dout_1001.txt").write_text("\n".join(rows) + "\n")
garbled = rows[:40] + [rows[40].rsplit(" ", 2)[0]] + rows[41:]
(here / "dout_garbled.txt").write_text("\n".join(garbled) + "\n")

second = [1, 0, 0, 1, 1, 0, 1, 0]
rows = []
for k in range(0, 201):
    t = k * 1.25e-6
    ready = 1.8 if t >= 10e-6 else 0.0
    dout = 0.0
    for start, sent in ((50e-6, chips), (170e-6, second)):
        shifted = t - start - 3.1e-6
        index = int(shifted // 10e-6) if shifted >= 0 else -1
        if 0 <= index < len(sent):
            dout = 1.8 * sent[index]
    rows.append(f"{t:.6e} {dout:.6e} {t:.6e} {ready:.6e}")
(here / "dout_two_bursts.txt").write_text("\n".join(rows) + "\n")
