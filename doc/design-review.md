# leanwake — review table

One line for each fault found in the plan (DR-n, from the plan's design review) and for each case of
the second review of the plan (SR-n), with the test or run that shows it handled and that run's latest
result. "Not yet" marks what belongs to a later stage; such items also stand in signoff/pending.
Figures are from the schematic (transistors with junction areas and estimated wire loads), unless
a line says model or logic bench.

## Plan review (DR-1 … DR-13)

| DR | fault | test or run | latest result |
|---|---|---|---|
| DR-1 | PMOS input pairs without headroom at slow_cold | lvt PMOS pair in lw_bbamp, NMOS pair in lw_gain2; headroom_mv (least Vds - Vdsat of tails and cascodes, from .op) in bbamp_loop, gain2_loop and det_op | met at tt, slow_cold, fast_hot (signoff sim, schematic): det_op 88 / 92 / 84 mV, bbamp_loop 56 / 55 / 57 mV, gain2_loop 122 / 124 / 124 mV; lw_bias units 73 to 139 mV in .op runs at the five corners including ss/70 C and ff/1.62 V/70 C. The amplifiers at ff/1.62 V/70 C: not run |
| DR-2 | a blocker arriving after READY saturates the chain | lw_cal's overload watch (ones for more than 32 clocks: re-settle, NULL kept, OVERLOAD); logic bench cases; decode_blocker (R2) at every corner | logic bench: passes (a run of ones past 32 clocks re-settles, NULL kept, OVERLOAD raised). decode_blocker: not measured: CI stops it at 10 min a corner (it needs about 75 min, DR-7), and a run at tt outside CI, sharing the machine, had not finished after 100 min; listed in signoff/pending |
| DR-3 | a SPEED change re-ran the search on a live input | lw_cal keeps NULL and TRIM and gates DOUT for the new speed's settling; logic bench toggles SPEED mid-search and after READY | speed_toggle at tt (schematic, lw_cal in d_cosim): NULL 27 before and after; READY low for 802.5 us (640 slow-mode clocks); DOUT at most 0 V meanwhile. Logic bench: passes |
| DR-4 | one SETTLE line released everything at once | three lines released in order after the stage before has settled; dummy-compensated switches; null bench prints drift_uv (the threshold 500 us later) | null bench in CI (20 seeds a corner, schematic): the threshold 530 us after the first moves -1 to +1 uV at tt and slow_cold, -7 to +8 uV at fast_hot (1 uV resolution) |
| DR-5 | noise decides the last bits of the search | 7 votes a bit and a counting phase of 384 decisions whose last 256 codes are averaged; logic bench with decisions drawn with 6 codes rms of noise | logic bench: 12 calibrations with 6 codes rms of noise land at most 0.74 code from the null, 0.43 code rms (limit 2 codes = 10 uV) |
| DR-6 | kickback and switch charge made an offset the trim missed | both slicer inputs behind matched kit R-MIM networks; trim span; slicer_trim's threshold-against-code curve; null bench (NULL, untrimmed_uv, CAL_FAIL) | slicer_trim in CI (schematic): threshold at code 0 at most -30.9 mV, at code 63 at least 92.2 mV over the three corners; at tt -38.5, -0.30 and +119.1 mV at codes 0, 18, 63, a 2.47 mV step, zero imbalance at code 18.1; no hysteresis (0.04 mV resolution). null bench in CI (20 seeds a corner): NULL between 15 and 28, never at a rail; residual at most 2.5 / 6.25 / 3.5 uV, untrimmed up to 29 / 59 / 36 uV (tt / slow_cold / fast_hot) |
| DR-7 | the RF decode benches could not finish in CI | carrier only over the burst, RF-free calibration, only DOUT, READY and supply currents saved; the timed 5 us RF slice (rf_slice) | rf_slice, 5 us of carrier (schematic, reltol 3e-6): 130 s at tt, 127 s at slow_cold, 119 s at fast_hot, about 49,000 points each. That is about 25 s a us: decode_6mv (40 us of carrier) took 33 min at tt; decode_blocker (160 us) would take about 75 min a corner, so CI stops it at 10 min and it stays pending |
| DR-8 | the sensitivity budget was worked at 27 C | .noise at every corner (det_op noise_nv, bbamp_loop noise_nv); the model's sens_fast_mv | det_op noise_nv 86.6 / 78.9 / 98.8 nV/rtHz (tt / slow_cold / fast_hot), above the 56 budgeted for M1 and the sinks; bbamp_loop noise_nv 60.1 / 55.5 / 67.2 against 60. The model (sens_fast_mv) is not built yet |
| DR-9 | the listening power missed the logic | listen bench (R6) with every supply pin and IBIAS; the logic's share once it is simulated as kit cells | listen at tt (schematic): 7.33 uW without the logic, which d_cosim does not power; the logic as kit cells: not yet |
| DR-10 | simulator error against uV figures | gmin 1e-15, vntol 0.1 uV in every bench; det_blocker_fine repeats det_blocker with the step halved, reltol /10 and gmin x10 | det_blocker_fine at tt (schematic, with a 2 pF stand-in load then): conversion gains 216.57 / 213.44 uV against det_blocker's 216.67 / 213.50 uV, within 0.05 %. Found on the way: at reltol 1e-4 the detector gate creeps (docs/failures.md), so the RF benches run at 3e-6 or tighter |
| DR-11 | the planted circuit fault could not fail its row | the bbamp's SETTLE_1 switch never closing fails startup.ready_us | bbamp_settle_open fault, startup at tt (schematic): ready_us 1100 (out1 and out2 never come to their idle levels) against 731 without it; the row's limit is 1000 |
| DR-12 | the bbamp could ring while SETTLE_1 is closed | the slow load held while SETTLE_1 is closed, inside lw_bbamp; bbamp_loop prints pm_settle_deg (own row: at least 45 deg) | bbamp_loop in CI: pm_settle_deg at least 78.9 deg over the three corners, row at least 45: met |
| DR-13 | the exponential model overstates the shift at IC 0.1 | IC of M1 at most 0.05 at every corner: det_op prints ic; the model's Id/gm and gm/gm' | det_op ic 0.023 / 0.029 / 0.017 (tt / slow_cold / fast_hot), row at most 0.05: met |

## Second review of the plan (SR-1 … SR-5)

| SR | case | what was done | latest result |
|---|---|---|---|
| SR-1 | the overload watch tripped on strong wanted signals (a 10 mV burst stretches a double run to about 18 clocks) | the watch trips after 32 clocks of ones (320 in slow mode); the logic bench feeds runs of 16 and 23 ones and requires no trip | logic bench: runs of 16 and 23 ones do not trip the watch; passes. Decode cases with 10 and 36 mV wanted bursts: not built (listed) |
| SR-2 | a blocker leaving leaves the chain stuck low, indistinguishable from idle | after 1024 zeros (10240 slow) lw_cal holds DOUT and sets TRIM 16 codes below NULL for 9 decisions; fewer than half ones means stuck low, and the chain is re-settled; logic bench: an idle chain passes, a stuck one is re-settled | logic bench: passes. A transistor run of a blocker leaving: not built (listed) |
| SR-3 | baseline wander over a long packet | the longest packet is stated (32 bits: 6.4 ms in slow mode); each stage's high-pass corner must be at most 2.5 Hz (time constant at least ten slow packets); bbamp_loop and gain2_loop print hp_hz | bbamp_loop hp_hz 0.15 / 9.2 / 17.2 Hz, gain2_loop 0.44 / 0.034 / 52 Hz (tt / slow_cold / fast_hot): unmet at the hot corner, listed in signoff/pending |
| SR-4 | opening SETTLE_2 freezes chain noise into the null | not built: the two-step release of SETTLE_2 needs a second control line into lw_gain2 | still open, listed in signoff/pending |
| SR-5 | the two-code counting phase cannot repair a search misled by noise | the counting phase moves the code by one for every 8 net decisions on one side over 384 decisions and averages the last 256 codes; logic bench cases with 6 codes rms of noise | logic bench: 0.43 code rms, 0.74 worst over 12 noisy calibrations; passes |
