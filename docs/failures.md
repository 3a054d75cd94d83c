# Design failures met on the way

Each entry: what failed, its cause, its fix. Newest last.

## RF transient: the detector's shift depended on the time step (simulation set-up)
- What failed: a first transient of a weak-inversion follower (W 20 um, L 0.5 um, 0.4 uA, 1 pF coupling,
  1 GOhm gate bias, 6 mV peak at the pin) gave a DC shift of 278, 291, 352 and 673 uV with the largest step
  at T/20, T/50, T/100 and T/200 of the 433.92 MHz period, at reltol = 1e-4 (ngspice, tt, by hand).
- Cause: the gate sits behind about 1 GOhm; each step's Newton error (reltol x 1 V, about 100 uV) leaves a
  little charge on it, so the gate's own DC level crept up by 92 to 516 uV, more with more steps. The
  shift of the source against the gate stayed at 157 to 187 uV, near the theory's (a*Vs)^2/(4*V0).
- Fix: the RF benches run at reltol = 1e-6 (tighter than the limit of DR-10). The gate then moves 6 uV,
  and the shift is 197 to 201 uV whether the step is forced to T/10, T/40 or left to ngspice's own
  truncation-error control, which the long decode benches therefore use (no tmax).
