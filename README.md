# leanwake

leanwake is a 433.92 MHz OOK wake-up receiver macro for SKY130 (sky130A). It listens continuously on
less than 12 uW and turns signals down to 5 mV peak at its 300 ohm pin into a Manchester chip stream for
the main radio, with a CW blocker present. Its detector is a constant-current subthreshold source
follower with an identical replica: because Id0 * I0(Vb/V0) = Ibias, the output noise stays fixed and a
blocker lowers the conversion gain only by 1 - (I1/I0)^2 ("Envelope detector sensitivity and blocking
characteristics", sections II and II-A; "Sensitivity analysis for AM detectors", sections II and III).

Status: the whole receiver in transistors, with the detector pair (lw_detpair) and the baseband amplifier
(lw_bbamp) drawn in Magic and simulated from their extracted netlists, and the calibration logic in
co-simulation. The sign-off verdict is SIGNOFF OPEN: the rows not yet met or not yet built stand in
signoff/pending, which CI prints.

## Block diagram

```
RFIN ─┬─ 300 Ω kit poly ─ VSSA
      └─ Cc (MIM) ─ M1 (NMOS follower, weak inversion, body = source) ─ det_out ─ Chold (MIM)
                     │ pseudo-R from VG (shorted while SETTLE_DET)   │ 0.48 uA cascoded sink
   replica: the same with Cc to VSSA ───────────────────────────────── rep_out
   det_out, rep_out ─ Cin1 ─► lw_bbamp (x40, 100 kHz | 10 kHz by SPEED, ref VCM1) ─ out1 (FB sensed there)
   out1 ─ Cin2 ─► lw_gain2 (x10, ref VCM2) ─ out2
   bbamp and gain2: the settle switch across Cf closes with SETTLE_1 / SETTLE_2; open, its drain junction
   at zero bias is the feedback's only DC path (the pseudo-resistor)
   gain2: a second path across Cf2 (a switch and two 8-unit weak-inversion halves, about 2 Gohm) stays
   closed 80 clocks after SETTLE_2 opens (SETTLE_2R), so that only averaged noise is stored; the halves'
   middle node is held at out2 while SETTLE_1 is closed, so that a release after a power-up starts as one
   after a re-settle
   out2, VCM2 ─ matched R-MIM ─► lw_slicer (StrongARM, SR latch, 6-bit MOS-cap trim, 800 kHz CLK) ─ decision
   decision ─► lw_cal (SystemVerilog) ─► TRIM[5:0], SETTLE_DET/1/2/2R, SPEED to the load bank, READY, DOUT
   IBIAS (100 nA in) ─► lw_bias ─► mirror gates, VG, VCM1, VCM2, the detector's reference
```

## Results

Figures from `signoff run` of .ci/run on a clean clone of commit df044f9 (2026-12-25), with lw_detpair
and lw_bbamp simulated from their extracted layouts (capacitance only) in every whole-macro bench and in
bbamp_loop, det_blocker, det_pump and the model; lw_bias, lw_gain2 and lw_slicer are schematics with
estimated wire loads; the logic runs in d_cosim. Rows read from device parameters (det_op, bbamp_op) are
judged on the schematic in signoff/leanwake_op.toml. "Worst corner" is the worst of tt, slow_cold and
fast_hot. R2, the strong wanted signal and the blocker that leaves were run outside CI on earlier commits,
before SETTLE_2 was released in two steps, as their rows say. signoff/pending lists every row not met and
every part not built.

| # | row | limit | figure (run) | status |
|---|---|---|---|---|
| R1 | 1001 at 50 kb/s, 6 mV peak, fast mode, after calibration | 0 bit errors | 0 errors at tt, slow_cold and fast_hot, READY at 802.19 us, NULL 18 / 19 / 18 (decode_6mv, extracted core, CI) | met |
| R2 | the same with a 36 mV peak blocker 2 MHz away | 0 bit errors, every corner | 0 errors at tt, slow_cold and fast_hot, each corner 125 to 127 CPU-minutes (decode_blocker run to its end outside CI on 2026-12-23, extracted core with the L 8 um sinks and SETTLE_2 released in one step); CI stops it at 2 minutes | met outside CI on an earlier design, pending in CI |
| R3 | blocker's effect on the conversion gain | at least -3 dB | -0.36 / -0.38 / -0.33 dB at tt / slow_cold / fast_hot (det_blocker, extracted, CI) | met |
| R4 | sensitivity, fast mode | at most 5.0 mV | 4.15 / 3.64 / 4.88 mV at tt / slow_cold / fast_hot (model, extracted core, CI) | met, by 0.12 mV at fast_hot |
| R5 | residual null error after trim | at most 10 uV | at most 3.0 / 1.5 / 3.5 uV over 20 seeds at tt / slow_cold / fast_hot; untrimmed up to 52.5 / 44.0 / 42.5 uV (null, extracted, CI) | met |
| R5 | the same after a power-up from 0 V (20 us ramp, RST_N at 40 us), read after an overload re-settle, MARGIN 0 | at most 10 uV | 0.19 / 3.98 / 0.14 uV at tt / slow_cold / fast_hot, NULL 18 / 19 / 18 (startup, extracted, CI) | met |
| R6 | supply power while listening | at most 12 uW | 7.84 uW without the logic's share (listen, tt, extracted, CI); the flow's listening estimate of the clock-gated logic adds 0.51 uW (flow, OpenSTA, not a transistor figure) | met without the logic; about 8.35 uW with the estimate |
| R7 | slow-mode sensitivity (stretch) | at most 3.0 mV | 3.23 / 2.91 / 3.51 mV (model, extracted core, CI) | missed at tt and fast_hot |
| - | model against transistors, shift at 5 mV peak | at most 1 dB | 0.30 / 0.39 / 0.27 dB (model, extracted core, CI) | met |
| - | bbamp phase margin, fast / slow / settling | 55 / 55 / 45 deg | 100.4 / 91.3 / 81.5 deg, worst corner (bbamp_loop, extracted, CI) | met |
| - | bbamp bandwidth, fast / slow | 80 to 120 / 8 to 12 kHz | 93.1 to 104.5 / 9.47 to 10.20 kHz (bbamp_loop, extracted, CI) | met |
| - | bbamp noise, high-pass corner | 60 nV/rtHz, 2.5 Hz | 51.4 / 47.4 / 57.6 nV/rtHz at tt / slow_cold / fast_hot, 1.28 Hz at fast_hot (bbamp_loop, extracted, CI) | met |
| - | gain2 phase margin, bandwidth, high-pass corner | 55 deg, 300 kHz, 2.5 Hz | 97.8 deg, 360 kHz, 8.12 Hz at fast_hot (gain2_loop, schematic, CI) | high-pass pending |
| - | gain2's two-step release (SR-4): corner with SETTLE_2R closed, frozen noise, its ratio to one step, injection's change | 4 to 10 kHz, at most 8 uV, at least 2, at most 2 uV | 6.09 / 4.43 / 8.95 kHz; 5.24 / 5.58 / 5.42 uV rms over eight releases of a seeded noise table; 3.1 / 3.0 / 3.0; 1.83 / 1.63 / 2.08 uV at tt / slow_cold / fast_hot (gain2_release, schematic, CI) | injection at fast_hot pending |
| - | null drift (DR-4): the threshold read again 500 us after the first, clock running | -5 to +5 uV | 0 uV on every seed at tt and slow_cold, -1 to +2 uV at fast_hot, 4 seeds a corner, 1 uV resolution (null_drift, extracted, CI) | met |
| - | detector step after bursts | at most 5 uV | 0.002 / 0.002 / 0.92 uV at tt / slow_cold / fast_hot at reltol 3e-7 (det_pump, extracted, CI) | met |
| - | strong wanted signal (SR-1): 1001 at 10 mV, then at 36 mV peak | 0 bit errors, 0 overload trips | 0 bit errors in both patterns, 0 overload trips, READY at 701 us, NULL 20 (decode_strong at tt, extracted core, `signoff sim` on 2026-12-24 before the two-step release, 57 CPU-minutes, outside CI) | met outside CI on an earlier design |
| - | blocker leaving after READY (SR-2) | stuck chain re-settled, then 0 bit errors | out2 257.5 mV below VCM2 after the 36 mV blocker left; the deafness probe 1280 us after READY re-settled the chain and 1001 at 6 mV decoded with 0 bit errors (decode_blocker_leaving at tt, extracted core, `make decode-leaving` on commit 12efdc9, before the two-step release, 164 CPU-minutes, outside CI) | met outside CI on an earlier design |
| - | start-up, supply ramp to READY with outputs settled | at most 1000 us | 832.25 us at every corner (startup, extracted, CI) | met |
| - | calibration logic | 0 failures, 64 cases, 0 unknown | 0 failures in 102 cases, 0 mismatches against the reference model at every clock, 0 unknown outputs (logic, Icarus, CI) | met |
| - | lw_detpair, lw_bbamp drawn | DRC 0, LVS match | both clean; 6268 and 35367 um2 (signoff/lw_detpair.toml, lw_bbamp.toml) | met |
| - | OpenROAD flow of the logic | 0 violations, no negative slack, 5 % derate | 0 violations; setup 367.29 ns, hold 0.185 ns, clock gates' enables 367.29 / 0.259 ns (worst of the slow and fast Liberty, 5 % derate); 0.51 uW estimated while listening with a quiet pin at 800 kHz, of which 0.09 uW in the 2 registers on the ungated clock, 0.14 uW in the 109 gated ones, 0.13 uW in the clock tree with its gates and 0.15 uW in the rest (flow, CI, 237 s of CPU) | met; the power is over the logic's 0.18 uW budget |

CI on a clean clone of commit df044f9 (8 cores, 2026-12-25) ended SIGNOFF OPEN in 4864 s of wall time and
443 CPU-minutes, against CI's budget of 120 minutes and 200 CPU-minutes (signoff/pending, ci_budget), with
every row met or listed, the three planted faults caught, and leanwake_op, lw_bbamp and lw_detpair at
SIGNOFF PASS. By its files' times, decode_6mv ran 38 to 41 minutes a corner, the null bench's 60 runs
105 minutes together and null_drift's 12 runs 58; the start-up bench, which goes on past READY to the
re-settle and the ramp, ran about 10.5 minutes a corner and the faulted start-up about 10. CI of c194d41
(2026-12-24) ended SIGNOFF OPEN in 3874 s and 341 CPU-minutes, before the start-up bench read the null.
On two cores (`taskset -c 0,1`, 2026-12-25) the start-up bench at the three corners took 20.7 minutes of
wall time and 31.6 CPU-minutes, with the same figures; the whole CI was not run on two cores, where its
443 CPU-minutes alone would need over 220 minutes.

### Model of the detector and the sensitivity

leanwake/model.py holds the detector's equations: the shift V0 ln I0(a Vs/V0) with its small-signal limit
is = Id0 Vs^2/(4 V0^2), the channel noise 2 q Ibias of each follower, the blocker-folded noise
2 Ibias^2 (I1/I0)^2 Vni^2/V0^2, the gain change 1 - (I1/I0)^2 |H|^2, the sensitivity at 10 dB SNR and the
noise-limited null spread 1.25 sigma/sqrt(N_eff). The bench model (leanwake/modelbench.py) takes V0 = Id/gm,
gm and the pin-to-gate gain a from lw_detpair at the corner under test and refers the noise of every device
of the chain to DET_OUT through .noise of lw_bias, lw_detpair, lw_bbamp, lw_gain2 and lw_slicer. The
detector-referred density is integrated from the chain's own high-pass corner to a brick wall at 100 kHz
(fast) or 10 kHz (slow). The followers' noise is the kit's .noise figure, which is about 1.3 times the
2qI of theory in amplitude; sens_fast_2qi_mv gives the sensitivity with 2qI instead. The gain2 and slicer
row is the budget's 10 nV/rtHz, and the blocker-folded noise is an estimate from .noise at the carrier.

The figures below are from the model, extracted core, bench model at each corner in CI of commit 46f7dd4
(2026-12-24).

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| followers' Id (nA) | 475.9 | 468.5 | 485.2 |
| V0 = Id/gm (mV) | 38.46 | 35.34 | 43.64 |
| gm/gm' over Id/gm (inversion check, 1 in weak inversion) | 1.023 | 1.026 | 1.019 |
| pin-to-gate gain a | 0.966 | 1.025 | 0.897 |
| shift at 5 mV peak, model / transistors (uV) | 151.5 / 146.4 | 185.7 / 177.5 | 115.3 / 111.8 |
| shift_error_db | 0.30 | 0.39 | 0.27 |
| chain's high-pass corner (Hz) | 0.120 | 0.046 | 8.33 |
| noise in 100 kHz: detector / sinks / bbamp / gain2 and slicer / flicker (uV rms) | 18.3 / 9.8 / 14.5 / 3.2 / 20.9 | 16.6 / 8.6 / 13.2 / 3.2 / 20.9 | 20.8 / 11.7 / 16.5 / 3.2 / 18.7 |
| total noise, fast / slow (uV rms) | 32.9 / 20.0 | 31.2 / 20.0 | 34.7 / 18.0 |
| sens_fast_mv (R4) / with 2qI | 4.15 / 4.01 | 3.64 / 3.54 | 4.88 / 4.68 |
| sens_slow_mv (R7) | 3.23 | 2.91 | 3.51 |
| noise_uv, null spread over 256 decisions | 5.1 | 4.9 | 5.4 |
| blocker: gain change (dB), folded noise estimate (nV/rtHz) | -0.05, 0.88 | -0.06, 0.98 | -0.04, 0.77 |
| CPU (s) | 62 | 66 | 61 |

The sinks' bottom devices are W 0.42 / L 16 um and copy IBDET 1 : 9.6 from a reference of nine such units
in series, so the followers run at 0.47 to 0.49 uA. This was the third of three attempts on R4, which read
5.43 mV at fast_hot with L 8 um sinks at 0.38 uA (doc/failures.md). In the runs of 2026-12-23, with the
bbamp's tail at 1.8 uA, the flicker row at fast_hot was 12.6 uV from the bbamp, 11.1 uV from the sinks
and 7.8 uV from the followers. It is cut short by gain2's leaky high-pass corner (10.8 Hz then, 8.3 Hz
now, listed), and integrated from 2.5 Hz, the corner's limit, those runs gave about 4.96 mV, so mending
that corner leaves R4 with little margin.

The planted fault detector_body_vssa (the followers' bodies on VSSA) reads shift_error_db 1.47 / 1.54 /
1.48 dB at tt / slow_cold / fast_hot with these sinks (signoff sim of the model bench on a patched copy),
and read 1.41 / 1.42 / 1.46 dB with the L 8 um sinks. The shift falls by much less than the whole slope factor
of 1.47 (gms/gm of the kit's lvt device is about 1.15), so the fault crosses the 1 dB limit by about
0.4 dB.

### Cost of the whole-macro RF transient

Slices of 6 mV peak carrier through the whole macro at tt (schematic, RST_N held low, one ngspice thread).
The rows of the second table were run side by side on a machine loaded with about seven other
simulations, so they compare with each other and not with the first row.

| run | settings | CPU per us of carrier | accepted points per us |
|---|---|---|---|
| rf_slice, 5 us, idle machine | reltol 3e-6, trtol cut to 1 by XSPICE (before) | 21.7 s | 9.9k |

| run (2 us slices, loaded machine) | settings | CPU per us | points per us |
|---|---|---|---|
| before | reltol 3e-6, trtol 1 (XSPICE's cut) | 22.2 s | 10.0k |
| the logic held by sources, no XSPICE device | reltol 3e-6, trtol 7 | 11.0 s | 5.4k |
| one adc_bridge on a static line, nothing else | reltol 3e-6, trtol 1 | 18.0 s | 9.7k |
| xtrtol 7 | reltol 3e-6, trtol 7 | 13.3 s | 5.5k |
| xtrtol 7, reltol 1e-6 (after: the decode benches) | reltol 1e-6, trtol 7 | 19.4 s | 7.8k |
| the same with KLU (dropped: it stopped decode transients) | | 16.9 s | 7.8k |
| the same with KLU and tmax T/16 (not usable over a whole decode) | | 11.2 s | 7.7k |

reltol 3e-6 was cheaper but overstated the detector's conversion by up to 12 % (doc/failures.md), so the
decode benches pay for reltol 1e-6. rf_slice itself at the final settings with KLU took 74.6 s for 5 us
on the loaded machine. The aim of 6 s a microsecond at tt on an idle machine is not reached
(signoff/pending, rf_slice_cost).

### Slow mode end to end

decode_slow holds SPEED low from reset, so the calibration runs with the slow settle times and READY
rises about 1072 us after RST_N (971 us before SETTLE_2 was released in two steps). The pattern 1001 at
5 kb/s (100 us chips) and 6 mV peak starts at 1101.25 us and is decoded by leanwake/decode.py. The deck
carries 400 us of carrier, about two and a half CPU-hours at tt, so it runs outside CI
(`make decode-slow`) with a time-out of 480 minutes.

| run | READY | NULL | bits decoded | bit errors | overload trips | CPU |
|---|---|---|---|---|---|---|
| `make decode-slow` at tt on commit e091e0b (one-step release, extracted core), 2026-12-24 | 970.94 us | 20 | 1001 | 0 | 0 | 8871 s |
| `make decode-slow` at tt on commit 46f7dd4 (two-step release, extracted core), 2026-12-24 | 1072.19 us | 18 | 1001 | 0 | 0 | 10200 s |


## Getting started

On a machine with the tools listed below and the sky130A PDK under PDK_ROOT:

```
make demo     # installs what the project uses, builds, and decodes the 6 mV pattern at tt (about 30 CPU-minutes)
make check    # the test command that CI runs: every configuration in signoff/, then signoff/pending
```

The macro's pins, operating conditions, timing and curves are in doc/datasheet.md.

## Building and testing

The project needs `signoff`, the sign-off tool installed on this kind of machine, and ngspice, xschem,
Magic, Icarus Verilog and the sky130A kit under PDK_ROOT. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

- `make check` is the test command: it builds the netlists (xschem), the layouts (Magic) and the logic
  (Icarus), runs the Python tests, runs `signoff run` whole on each configuration in signoff/, and prints
  signoff/pending. `.ci/run` installs what the project uses, calls it, and prints its wall and CPU time.
- `make demo` runs decode_6mv at tt and prints the bits sent and decoded.
- `make decode-slow` runs decode_slow at tt, outside CI: slow mode from reset, then 1001 at 5 kb/s and
  6 mV peak, decoded (hours of CPU; see Slow mode end to end).
- `make logic-bench` runs the calibration logic's self-checking bench, which compares every output at
  every clock with a reference model of the sequence (tb/lw_cal_ref.sv).
- `make flow` takes lw_cal through the stock OpenROAD flow (ORFS under FLOW_HOME, default /opt/orfs/flow)
  on sky130hd, from scratch, in about 3 minutes on 2 cores. It needs OpenROAD, Yosys and KLayout as the
  flow installs them, and the sky130hd slow and fast Liberty under PDK_ROOT. The routed netlist
  (6_final.v), 6_final.odb, 6_final.gds and the SPEF are left in build/flow/results/sky130hd/lw_cal/base,
  and flow/report.tcl writes one report a Liberty corner in build/flow. `make flow-bench` runs it and
  prints the bench's figures and its CPU time.
- `make logic-cells` (after `make flow`) writes the routed lw_cal as a SPICE subcircuit of sky130_fd_sc_hd
  cells and the macro with it in place of the d_cosim block (build/cells, by flow/cells_spice.py), and
  times a 20 us slice of start-up at tt with the cells and with d_cosim (signoff/cells/leanwake_cells.toml,
  outside CI).
- `make rf-slice` times a 5 us slice of RF through the whole macro at each corner (DR-7).
- `make crossings` runs each block's shortest bench at the corner crossings (doc/corner_crossings.md).
- `signoff sim signoff/leanwake.toml BENCH --corner tt` runs one bench at one corner.

| configuration | kind | what it judges |
|---|---|---|
| signoff/leanwake.toml | models | every row of the specification and the project's own, with lw_detpair and lw_bbamp extracted |
| signoff/leanwake_op.toml | models | rows read from device parameters of the operating point (det_op, bbamp_op), on the schematic, which a capacitance-only extraction leaves unchanged at DC |
| signoff/lw_detpair.toml, signoff/lw_bbamp.toml | analog | DRC, LVS and extraction of each drawn block, with one row on the block alone; the planted layout fault |
| signoff/cells/leanwake_cells.toml | models | outside CI: 20 us slices of start-up with lw_cal as kit cells and with d_cosim, for their cost and the logic's supply current (make logic-cells) |

## Layout of the repository

| path | what |
|---|---|
| xschem/ | the leaf cells (lw_bias, lw_detpair, lw_bbamp, lw_gain2, lw_slicer), with their parts |
| spice/leanwake.spice | the macro, hand-written, pin for pin |
| rtl/lw_cal.sv | the calibration and supervision logic, with its clock gates (rtl/lw_clock_gate.sv); sim/ its d_cosim wrapper; tb/ its bench and reference model |
| flow/ | the OpenROAD flow's configuration (config.mk), constraints (lw_cal.sdc), report script (report.tcl), and the routed netlist's conversion to kit cells (cells_spice.py) |
| benches/ | ngspice decks; benches/lib/harness.sp feeds the whole macro |
| leanwake/ | the project's measurements (decoder, start-up, null bench) and the model with its bench, each with tests in tests/ |
| signoff/ | the configuration, the locked limits copy, and the pending list |
| layout/ | the Magic scripts of lw_detpair and lw_bbamp (kit device generators, hand routing) and the layout plot |
| doc/ | the review table (design_review.rst), design failures, corner crossings, the slicer's page, plots |
