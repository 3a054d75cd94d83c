# Corner crossings

The three sign-off corners move process, supply and temperature together. The crossings below pair them
in the other ways that the ranges allow. They were run once outside CI with each block's shortest bench
(`make crossings`, configurations in `signoff/crossings/`, 2026-12-23). In `bbamp_loop`, lw_detpair and
lw_bbamp are extracted. `det_op` and `bbamp_op` read device parameters at the operating point and run on
the schematic, because the capacitance-only extraction does not change the DC point. `gain2_loop` and
`slicer_trim` simulate the schematics of their blocks, which have no layout. The det_op rows were run
again after the detector's sinks went to L 16 um and its followers to 0.48 uA (`signoff sim
signoff/crossings/leanwake_crossings_op.toml det_op`, one corner a run), and `bbamp_loop` was not.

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
| bbamp_op, headroom_mv | at least 50 | 65.2 | 60.3 | 66.8 | 60.2 |
| bbamp_loop, pm_fast_deg | at least 55 | 102.5 | 101.0 | 99.3 | 103.1 |
| bbamp_loop, pm_slow_deg | at least 55 | 92.9 | 93.8 | 91.4 | 93.8 |
| bbamp_loop, pm_settle_deg | at least 45 | 83.3 | 83.6 | 80.6 | 85.5 |
| bbamp_loop, bw_fast_khz | 80 to 120 | 86.1 | 105.8 | 115.3 | 84.1 |
| bbamp_loop, bw_slow_khz | 8 to 12 | 8.50 | 10.21 | 11.31 | 8.27 |
| bbamp_loop, noise_nv | at most 60 | 58.4 | **61.3** | 52.0 | 59.5 |
| bbamp_loop, hp_hz | at most 2.5 | 0.98 | 1.27 | 0.0035 | 0.97 |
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

Every block works at every crossing. Two rows are missed, and both are already missed at fast_hot and
listed in `signoff/pending` under the same cause.

- The high-pass corner of gain2 is 7.5 to 11.0 Hz at 70 C, against 2.5 Hz. The drain junctions of the
  settle switch leak about 1e-12 S at 70 C, more than Cf2 of 15.5 fF allows (row gain2_highpass).
- The noise of the bbamp at ff, 1.62 V and 70 C is 61.3 nV/rtHz against 60, the same 1.3 nV over as at
  fast_hot (row bbamp_noise).

The fast-mode bandwidth of the bbamp spans 84 to 115 kHz across the crossings, inside its 80 to 120 kHz
window, and the slow-mode bandwidth spans 8.3 to 11.3 kHz. The narrowest margins are at ss_hot and
ff_passives_high, where the resistors are high and the capacitors large.
