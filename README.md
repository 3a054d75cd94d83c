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
                     │ pseudo-R from VG (shorted while SETTLE_DET)   │ 0.4 uA cascoded sink
   replica: the same with Cc to VSSA ───────────────────────────────── rep_out
   det_out, rep_out ─ Cin1 ─► lw_bbamp (x40, 100 kHz | 10 kHz by SPEED, ref VCM1) ─ out1 (FB sensed there)
   out1 ─ Cin2 ─► lw_gain2 (x10, ref VCM2) ─ out2
   bbamp and gain2: the settle switch across Cf closes with SETTLE_1 / SETTLE_2; open, its drain junction
   at zero bias is the feedback's only DC path (the pseudo-resistor)
   out2, VCM2 ─ matched R-MIM ─► lw_slicer (StrongARM, SR latch, 6-bit MOS-cap trim, 800 kHz CLK) ─ decision
   decision ─► lw_cal (SystemVerilog) ─► TRIM[5:0], SETTLE_DET/1/2, SPEED to the load bank, READY, DOUT
   IBIAS (100 nA in) ─► lw_bias ─► mirror gates, VG, VCM1, VCM2, the detector's reference
```

## Pins

| pin | dir | function |
|---|---|---|
| RFIN | in | 433.92 MHz OOK, 300 ohm to VSSA on chip |
| IBIAS | in | 100 nA reference current sunk by the macro |
| SPEED | in | 1: fast (100 kHz baseband, 50 kb/s Manchester); 0: slow (10 kHz, 5 kb/s); synchronised |
| CLK | in | 800 kHz slicer and logic clock |
| RST_N | in | active low; held low until the supplies and IBIAS are valid |
| MARGIN[5:0] | in | threshold margin above the null, in trim codes |
| DOUT | out | one slicer decision per CLK (the chip stream); 0 while READY is low |
| READY, CAL_FAIL, OVERLOAD | out | listening; null at a trim rail; re-settled since READY |
| NULL[5:0] | out | the null code found |
| VDDA/VSSA, VDDD/VSSD | supply | 1.62 to 1.98 V |

## Results

Figures from `signoff run` of .ci/run on a clean clone on 2026-12-23, with lw_detpair and lw_bbamp simulated
from their extracted layouts (capacitance only) in every whole-macro bench and in bbamp_loop and
det_blocker; lw_bias, lw_gain2 and lw_slicer are schematics with estimated wire loads; the logic runs in
d_cosim. Rows read from device parameters (det_op, bbamp_op) are judged on the schematic in
signoff/leanwake_op.toml. "Worst corner" is the worst of tt, slow_cold and fast_hot. signoff/pending
lists every row not met and every part not built.

| # | row | limit | figure (run) | status |
|---|---|---|---|---|
| R1 | 1001 at 50 kb/s, 6 mV peak, fast mode, after calibration | 0 bit errors | 0 errors at tt, and at slow_cold and fast_hot (decode_6mv, extracted core) | met |
| R2 | the same with a 36 mV peak blocker 2 MHz away | 0 bit errors, every corner | not measured: no run reached the pattern's end in 30 minutes (decode_blocker) | pending |
| R3 | blocker's effect on the conversion gain | at least -3 dB | -0.26 / -0.31 / -0.23 dB at tt / slow_cold / fast_hot (det_blocker, extracted) | met |
| R4 | sensitivity, fast mode | at most 5.0 mV | model not built | pending |
| R5 | residual null error after trim | at most 10 uV | at most 2.5 / 2.25 / 3.5 uV over 20 seeds at tt / slow_cold / fast_hot; untrimmed up to 26.5 / 22.5 / 30.5 uV (null, extracted) | met |
| R6 | supply power while listening | at most 12 uW | 7.33 uW without the logic's share (listen, tt, extracted) | met; the logic's share is pending |
| R7 | slow-mode sensitivity (stretch) | at most 3.0 mV | model not built | pending |
| - | bbamp phase margin, fast / slow / settling | 55 / 55 / 45 deg | 100.6 / 91.5 / 82.5 deg, worst corner (bbamp_loop, extracted) | met |
| - | bbamp bandwidth, fast / slow | 80 to 120 / 8 to 12 kHz | 91.5 to 105.8 / 9.13 to 10.24 kHz (bbamp_loop, extracted) | met |
| - | bbamp noise, high-pass corner | 60 nV/rtHz, 2.5 Hz | 61.2 nV/rtHz and 1.27 Hz at fast_hot (bbamp_loop, extracted) | noise pending |
| - | gain2 phase margin, bandwidth, high-pass corner | 55 deg, 300 kHz, 2.5 Hz | 98.4 deg, 368 kHz, 10.6 Hz at fast_hot (gain2_loop, schematic) | high-pass pending |
| - | detector step after bursts | at most 5 uV | 125.5 uV at fast_hot, below 0.1 uV at tt and slow_cold (det_pump, extracted) | pending |
| - | strong wanted signal (SR-1): 1001 at 10 mV, then at 36 mV peak | 0 bit errors, 0 overload trips | not measured: the first run at tt stopped at its 60-minute time-out (decode_strong, 2026-12-23) | pending |
| - | start-up, supply ramp to READY with outputs settled | at most 1000 us | 731 us at every corner (startup, extracted) | met |
| - | calibration logic | 0 failures, 64 cases, 0 unknown | 0 failures in 82 cases, 0 unknown outputs (logic, Icarus) | met |
| - | lw_detpair, lw_bbamp drawn | DRC 0, LVS match | both clean; 6057 and 33669 um2 (signoff/lw_detpair.toml, lw_bbamp.toml) | met |
| - | OpenROAD flow of the logic | routed, no negative slack | not built | pending |

CI on 8 cores took 6296 s and 595 CPU-minutes, against the aims of 60 min and 300 (signoff/pending,
ci_budget). decode_blocker held three of signoff's workers until its time-out, now 10 minutes.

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
rises about 961 us after RST_N. The pattern 1001 at 5 kb/s (100 us chips) and 6 mV peak starts at
1000 us and is decoded by leanwake/decode.py. The deck carries 400 us of carrier, two to three and a half
CPU-hours at tt by the costs above, so it runs outside CI (`make decode-slow`) with a time-out of 480
minutes.

No run has finished. The first at tt on 2026-12-23 (extracted core, loaded machine) was stopped after
58 CPU-minutes, before its end, to raise the time-out from 180 minutes; the second was started the same
day.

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
- `make logic-bench` runs the calibration logic's self-checking bench.
- `make rf-slice` times a 5 us slice of RF through the whole macro at each corner (DR-7).
- `make crossings` runs each block's shortest bench at the corner crossings (doc/corner_crossings.md).
- `signoff sim signoff/leanwake.toml BENCH --corner tt` runs one bench at one corner.

| configuration | kind | what it judges |
|---|---|---|
| signoff/leanwake.toml | models | every row of the specification and the project's own, with lw_detpair and lw_bbamp extracted |
| signoff/leanwake_op.toml | models | rows read from device parameters of the operating point (det_op, bbamp_op), on the schematic, which a capacitance-only extraction leaves unchanged at DC |
| signoff/lw_detpair.toml, signoff/lw_bbamp.toml | analog | DRC, LVS and extraction of each drawn block, with one row on the block alone; the planted layout fault |

## Layout of the repository

| path | what |
|---|---|
| xschem/ | the leaf cells (lw_bias, lw_detpair, lw_bbamp, lw_gain2, lw_slicer), with their parts |
| spice/leanwake.spice | the macro, hand-written, pin for pin |
| rtl/lw_cal.sv | the calibration and supervision logic; sim/ its d_cosim wrapper; tb/ its bench |
| benches/ | ngspice decks; benches/lib/harness.sp feeds the whole macro |
| leanwake/ | the project's measurements (decoder, start-up, null bench), each with tests in tests/ |
| signoff/ | the configuration, the locked limits copy, and the pending list |
| layout/ | the Magic scripts of lw_detpair and lw_bbamp (kit device generators, hand routing) and the layout plot |
| doc/ | the review table (design_review.rst), design failures, corner crossings, the slicer's page, plots |
