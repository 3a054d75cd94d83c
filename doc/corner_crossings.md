# Corner crossings

The three sign-off corners move process, supply and temperature together. The crossings below pair them
in the other ways that the ranges allow. They were run once outside CI with each block's shortest bench
(`make crossings`, configurations in `signoff/crossings/`, 2026-12-23). In `bbamp_loop`, lw_detpair and
lw_bbamp are extracted. `det_op` and `bbamp_op` read device parameters at the operating point and run on
the schematic, because the capacitance-only extraction does not change the DC point. `gain2_loop` and
`slicer_trim` simulate the schematics of their blocks, which have no layout. The det_op rows were run
again after the detector's sinks went to L 16 um and its followers to 0.48 uA (`signoff sim
signoff/crossings/leanwake_crossings_op.toml det_op`, one corner a run). The bbamp_op and bbamp_loop rows
were run again in the same way on 2026-12-24, after lw_bbamp's tail went to 2.0 uA with its load sources
at 50 nA and its load bank was resized.

| crossing | process | supply | temperature | res, cap |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 70 C | high |
| ff_low_hot | ff | 1.62 V | 70 C | low |
| ss_passives_low | ss | 1.62 V | 0 C | low |
| ff_passives_high | ff | 1.98 V | 70 C | high |

## Results

| bench, figure | limit | ss_hot | ff_low_hot | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| det_op, ic | at most 0.05 | 0.025 | 0.023 | 0.036 | 0.022 |
| det_op, sink_ratio | at most 0.333 | 0.157 | 0.179 | 0.151 | 0.178 |
| det_op, headroom_mv | at least 50 | 75.3 | 78.9 | 83.6 | 79.0 |
| bbamp_op, headroom_mv | at least 50 | 64.8 | 61.5 | 65.6 | 61.1 |
| bbamp_loop, pm_fast_deg | at least 55 | 102.2 | 100.4 | 98.9 | 102.7 |
| bbamp_loop, pm_slow_deg | at least 55 | 92.4 | 93.4 | 91.1 | 93.4 |
| bbamp_loop, pm_settle_deg | at least 45 | 82.3 | 82.7 | 79.2 | 84.9 |
| bbamp_loop, bw_fast_khz | 80 to 120 | 86.7 | 104.7 | 117.6 | 83.1 |
| bbamp_loop, bw_slow_khz | 8 to 12 | 8.67 | 10.18 | 11.71 | 8.25 |
| bbamp_loop, noise_nv | at most 60 | 54.8 | 57.7 | 48.7 | 56.0 |
| bbamp_loop, hp_hz | at most 2.5 | 0.99 | 1.28 | 0.0035 | 0.98 |
| gain2_loop, pm_deg | at least 55 | 103.7 | 98.7 | 99.5 | 104.6 |
| gain2_loop, bw_khz | at least 300 | 310.8 | 411.8 | 486.4 | 310.5 |
| gain2_loop, headroom_mv | at least 50 | 108.4 | 123.5 | 123.6 | 123.5 |
| gain2_loop, hp_hz | at most 2.5 | **7.5** | **11.0** | 0.033 | **7.6** |
| slicer_trim, thr_c0_mv | at most -25 | -37.3 | -42.3 | -31.1 | -45.3 |
| slicer_trim, thr_c63_mv | at least 66 | 113.4 | 128.7 | 92.2 | 143.5 |
| slicer_trim, idd_ua | at most 1.0 | 0.20 | 0.34 | 0.19 | 0.55 |
| slicer_trim, tdec_ns | at most 100 | 8.2 | 6.0 | 8.3 | 6.3 |
| slicer_trim, hyst_mv | -0.2 to 0.2 | 0.00 | 0.00 | 0.00 | 0.00 |
| slicer_trim, hist_mv | -0.2 to 0.2 | -0.03 | 0.00 | 0.00 | -0.05 |

Every block works at every crossing. One row is missed, and it is already missed at fast_hot and listed
in `signoff/pending` under the same cause. The high-pass corner of gain2 is 7.5 to 11.0 Hz at 70 C,
against 2.5 Hz, because the drain junctions of the settle switch leak about 1e-12 S at 70 C, more than
Cf2 of 15.5 fF allows (row gain2_highpass).

The fast-mode bandwidth of the bbamp spans 83 to 118 kHz across the crossings, inside its 80 to 120 kHz
window, and the slow-mode bandwidth spans 8.25 to 11.7 kHz. Both spans are about 1.42 to 1 against the
window's 1.5 to 1, so the margins are 2 to 4 % at each end. The low ends are at ff_passives_high, where
the capacitors are large and the weak-inversion pair is hot, and the high ends at ss_passives_low.
