# leanwake — review table

One line for each fault found in the plan (DR-n, from the plan's design review) and for each case of
the second review of the plan (SR-n), with the test or run that shows it handled and that run's latest
result. "Not yet" marks what belongs to a later stage; such items also stand in signoff/pending.
Figures are from the schematic (transistors with junction areas and estimated wire loads), unless
a line says model or logic bench.

## Plan review (DR-1 … DR-13)

| DR | fault | test or run | latest result |
|---|---|---|---|
| DR-1 | PMOS input pairs without headroom at slow_cold | lvt PMOS pair in lw_bbamp, NMOS pair in lw_gain2; headroom_mv (least Vds - Vdsat of tails and cascodes, from .op) in bbamp_loop, gain2_loop and det_op | @DR1@ |
| DR-2 | a blocker arriving after READY saturates the chain | lw_cal's overload watch (ones for more than 32 clocks: re-settle, NULL kept, OVERLOAD); logic bench cases; decode_blocker (R2) at every corner | @DR2@ |
| DR-3 | a SPEED change re-ran the search on a live input | lw_cal keeps NULL and TRIM and gates DOUT for the new speed's settling; logic bench toggles SPEED mid-search and after READY | @DR3@ |
| DR-4 | one SETTLE line released everything at once | three lines released in order after the stage before has settled; dummy-compensated switches; null bench prints drift_uv (the threshold 500 us later) | @DR4@ |
| DR-5 | noise decides the last bits of the search | 7 votes a bit and a counting phase of 384 decisions whose last 256 codes are averaged; logic bench with decisions drawn with 6 codes rms of noise | @DR5@ |
| DR-6 | kickback and switch charge made an offset the trim missed | both slicer inputs behind matched kit R-MIM networks; trim span; slicer_trim's threshold-against-code curve; null bench (NULL, untrimmed_uv, CAL_FAIL) | @DR6@ |
| DR-7 | the RF decode benches could not finish in CI | carrier only over the burst, RF-free calibration, only DOUT, READY and supply currents saved; the timed 5 us RF slice (rf_slice) | @DR7@ |
| DR-8 | the sensitivity budget was worked at 27 C | .noise at every corner (det_op noise_nv, bbamp_loop noise_nv); the model's sens_fast_mv | @DR8@ |
| DR-9 | the listening power missed the logic | listen bench (R6) with every supply pin and IBIAS; the logic's share once it is simulated as kit cells | @DR9@ |
| DR-10 | simulator error against uV figures | gmin 1e-15, vntol 0.1 uV in every bench; det_blocker_fine repeats det_blocker with the step halved, reltol /10 and gmin x10 | @DR10@ |
| DR-11 | the planted circuit fault could not fail its row | the bbamp's SETTLE_1 switch never closing fails startup.ready_us | @DR11@ |
| DR-12 | the bbamp could ring while SETTLE_1 is closed | the slow load held while SETTLE_1 is closed, inside lw_bbamp; bbamp_loop prints pm_settle_deg (own row: at least 45 deg) | @DR12@ |
| DR-13 | the exponential model overstates the shift at IC 0.1 | IC of M1 at most 0.05 at every corner: det_op prints ic; the model's Id/gm and gm/gm' | @DR13@ |

## Second review of the plan (SR-1 … SR-5)

| SR | case | what was done | latest result |
|---|---|---|---|
| SR-1 | the overload watch tripped on strong wanted signals (a 10 mV burst stretches a double run to about 18 clocks) | the watch trips after 32 clocks of ones (320 in slow mode); the logic bench feeds runs of 16 and 23 ones and requires no trip | @SR1@ |
| SR-2 | a blocker leaving leaves the chain stuck low, indistinguishable from idle | after 1024 zeros (10240 slow) lw_cal holds DOUT and sets TRIM 16 codes below NULL for 9 decisions; fewer than half ones means stuck low, and the chain is re-settled; logic bench: an idle chain passes, a stuck one is re-settled | @SR2@ |
| SR-3 | baseline wander over a long packet | the longest packet is stated (32 bits: 6.4 ms in slow mode); each stage's high-pass corner must be at most 2.5 Hz (time constant at least ten slow packets); bbamp_loop and gain2_loop print hp_hz | @SR3@ |
| SR-4 | opening SETTLE_2 freezes chain noise into the null | not built: the two-step release of SETTLE_2 needs a second control line into lw_gain2 | @SR4@ |
| SR-5 | the two-code counting phase cannot repair a search misled by noise | the counting phase moves the code by one for every 8 net decisions on one side over 384 decisions and averages the last 256 codes; logic bench cases with 6 codes rms of noise | @SR5@ |
