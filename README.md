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

Figures from the schematic (transistors with junction areas and estimated wire loads; no layout is
drawn yet, so nothing here is from an extracted core), from `signoff run` of .ci/run on a clean clone on
2026-12-23 unless a line names another run, with the logic in d_cosim where the whole macro runs.
"Worst corner" is the worst of tt, slow_cold and fast_hot. signoff/pending lists every row not met and
every part not built.

| # | row | limit | figure (run) | status |
|---|---|---|---|---|
| R1 | 1001 at 50 kb/s, 6 mV peak, fast mode, after calibration | 0 bit errors | 0 errors, 1001 decoded (decode_6mv, tt) | met on the schematic; the extracted core is not built |
| R2 | the same with a 36 mV peak blocker 2 MHz away | 0 bit errors, every corner | not measured in CI: about 75 min a corner (rf_slice) | pending |
| R3 | blocker's effect on the conversion gain | at least -3 dB | -0.30 dB at tt and -0.29 dB at fast_hot with lw_bbamp as the load (det_blocker); at slow_cold that deck finds no DC point; -0.17 dB there in an earlier det_blocker run with a 2 pF stand-in load | pending at slow_cold |
| R4 | sensitivity, fast mode | at most 5.0 mV | model not built | pending |
| R5 | residual null error after trim | at most 10 uV | at most 2.5 / 6.25 / 3.5 uV over 20 seeds at tt / slow_cold / fast_hot; untrimmed up to 29 / 59 / 36 uV; NULL 15 to 28 (null) | met on the schematic |
| R6 | supply power while listening | at most 12 uW | 7.33 uW without the logic's share (listen, tt) | met; the logic's share is pending |
| R7 | slow-mode sensitivity (stretch) | at most 3.0 mV | model not built | pending |
| - | bbamp phase margin, fast / slow / settling | 55 / 55 / 45 deg | 98.2 / 91.4 / 78.9 deg, worst corner (bbamp_loop) | met |
| - | gain2 phase margin and bandwidth | 55 deg, 300 kHz | 98.4 deg, 370 kHz, worst corner (gain2_loop) | met |
| - | start-up, supply ramp to READY with outputs settled | at most 1000 us | 731 us at every corner (startup) | met |
| - | calibration logic | 0 failures, 64 cases, 0 unknown | 0 failures in 82 cases, 0 unknown outputs (logic, Icarus) | met |
| - | OpenROAD flow of the logic | routed, no negative slack | not built | pending |

Bench CPU time at tt (one ngspice thread, this machine): decode_6mv 33 min, listen 6.6 min, startup about
8 min, det_blocker 5 min and speed_toggle 15 min, all measured before the time-step guard around the clock
edges (about 50 more points a clock) was added; null 3.3 min a sample with it; rf_slice 2.2 min; logic a
few seconds. decode_blocker would take about 75 min a corner. In CI, on 8 cores, decode_6mv took 31 min and
the whole of .ci/run 2868 s.

## Building and testing

The project needs `signoff`, the sign-off tool installed on this kind of machine, and ngspice, xschem,
Magic, Icarus Verilog and the sky130A kit under PDK_ROOT. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

- `make check` is the test command: it builds the netlists (xschem), the layouts (Magic) and the logic
  (Icarus), runs the Python tests, runs `signoff run` whole on each configuration in signoff/, and prints
  signoff/pending. `.ci/run` installs what the project uses, calls it, and prints its wall and CPU time.
- `make demo` runs decode_6mv at tt and prints the bits sent and decoded.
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
