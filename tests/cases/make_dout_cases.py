"""Writes the DOUT test streams in this folder (generated files; run: python3 tests/cases/make_dout_cases.py).

dout_1001.txt: READY high from 10 us; the burst starts at 50 us; DOUT carries the Manchester chips of
1001 (1 -> 10, 0 -> 01, 10 us a chip) 3.1 us late, changing only on the 1.25 us clock, as the slicer's
stream does; 0 V and 1.8 V levels. dout_garbled.txt: the same with one line cut short.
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
