# Design failures met on the way

Each entry: what failed, its cause, its fix. Newest last.

## RF transient: the detector's shift depended on the time step (simulation set-up)
- What failed: a first transient of a weak-inversion follower (W 20 um, L 0.5 um, 0.4 uA, 1 pF coupling,
  1 GOhm gate bias, 6 mV peak at the pin) gave a DC shift of 278, 291, 352 and 673 uV with the largest step
  at T/20, T/50, T/100 and T/200 of the 433.92 MHz period, at reltol = 1e-4 (ngspice, tt, by hand).
- Cause: the gate sits behind about 1 GOhm; each step's Newton error (reltol x 1 V, about 100 uV) leaves a
  little charge on it, so the gate's own DC level crept up by 92 to 516 uV, more with more steps. The
  shift of the source against the gate stayed at 157 to 187 uV, near the theory's (a*Vs)^2/(4*V0).
- Fix: the RF benches run at reltol = 3e-6 (tighter than the limit of DR-10). The gate then moves
  8.5 uV and the shift is 198.9 uV, against 7.0 uV and 199.4 uV at reltol = 1e-7; at 1e-6 and a step
  forced to T/10, T/40 or left to ngspice's truncation-error control it was 197 to 201 uV, so the long
  decode benches leave the step to ngspice (no tmax). At reltol = 1e-5 the gate still crept 64 uV.

## Null bench with the whole calibration: too slow for 60 runs (bench design)
- What failed: the first null bench ran the whole macro with lw_cal in d_cosim through its calibration
  and three threshold triangles, 1.3 ms of transient. The listen deck, the same circuit over 0.9 ms,
  took 6.6 min at tt (schematic), so 20 seeds at three corners would have needed about 10 CPU-hours.
- Cause: every clock costs about 575 Newton iterations of the whole circuit (the StrongARM's edges at
  reltol 1e-4), and the calibration is 570 clocks long.
- Fix: the null bench is a command bench (leanwake/nullbench.py) that opens the SETTLE lines in the
  logic's order and waits, then searches the trim and bisects a detector-referred test source from the
  deck's own control script (stop, alter, resume), about 330 clocks in all; the logic's own search is
  checked by the logic bench.
