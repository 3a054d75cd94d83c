"""Writes the start-up test records in this folder (generated files; run: python3 tests/cases/make_settle_cases.py).

settle_ok.txt: 0 to 1000 us in 1 us steps; READY rises at 700 us; out_a = 0.6 V + 50 mV exp(-t/20 us)
(within 1 mV of 0.6 V from 78.2 us on); out_b = 0.9 V - 0.2 V exp(-t/100 us) (within 2 mV of its last sample from 460.1 us).
settle_garbled.txt: the same with a word in place of a number.
"""
import math
from pathlib import Path

here = Path(__file__).parent
rows = []
for k in range(1001):
    t = k * 1e-6
    ready = 1.8 if t >= 700e-6 else 0.0
    a = 0.6 + 0.05 * math.exp(-t / 20e-6)
    b = 0.9 - 0.2 * math.exp(-t / 100e-6)
    rows.append(f"{t:.6e} {ready:.6e} {t:.6e} {a:.9e} {t:.6e} {b:.9e}")
(here / "settle_ok.txt").write_text("\n".join(rows) + "\n")
bad = list(rows)
bad[500] = bad[500].replace(bad[500].split()[3], "nan?", 1)
(here / "settle_garbled.txt").write_text("\n".join(bad) + "\n")
