# leanwake 433.92 MHz OOK wake-up receiver

leanwake is a wake-up receiver macro for SKY130 (sky130A). It listens continuously on less than 12 uW and
turns on-off keyed 433.92 MHz signals down to 5 mV peak at its 300 ohm RFIN pin into a Manchester chip
stream on DOUT, also with a continuous-wave blocker present. The SPEED pin selects a 100 kHz baseband for
50 kb/s or a 10 kHz baseband for 5 kb/s.

The detector is an NMOS source follower in weak inversion whose drain current is held at Ibias by a
cascoded sink. Its output shift is V0 ln I0(Vs/V0), with V0 = n kT/q, and its output noise does not
change with the input level. A blocker of amplitude Vb lowers the conversion gain by 1 - (I1/I0)^2 at
most ("Envelope detector sensitivity and blocking characteristics", sections II and II-A). An identical
replica without RF input gives the reference.

```
RFIN ── 300 ohm ── VSSA
  └── Cc ── detector ── det_out ─┐
            replica ─── rep_out ─┴─► lw_bbamp (x40) ─► lw_gain2 (x10) ─► lw_slicer ─► lw_cal ─► DOUT
                                    SETTLE_1          SETTLE_2        TRIM[5:0]
IBIAS ─► lw_bias ─► mirror gates, VG, VCM1, VCM2
```

| block | function | current at tt |
|---|---|---|
| lw_bias | cascoded mirrors from IBIAS, detector gate bias VG, references VCM1 and VCM2 | 0.4 uA |
| lw_detpair | detector and replica, 300 ohm termination, MIM coupling and hold capacitors | 0.95 uA |
| lw_bbamp | capacitively coupled folded cascode, gain 40, load bank for the two speeds | 2.1 uA |
| lw_gain2 | capacitively coupled second stage, gain 10, feedback reset released in two steps | 0.75 uA |
| lw_slicer | StrongARM comparator with SR latch and 6-bit capacitive threshold trim | 0.2 uA at 800 kHz |
| lw_cal | calibration search and supervision logic, clocked on the falling CLK edge, clock-gated while listening | 0.51 uW estimated with a quiet pin (flow) |

## Pins

| pin | direction | function |
|---|---|---|
| RFIN | input | 433.92 MHz OOK, 300 ohm to VSSA on chip |
| IBIAS | input | 100 nA reference current sunk by the macro |
| CLK | input | 800 kHz clock of the slicer and the logic |
| RST_N | input | active-low reset, held low until the supplies and IBIAS are valid |
| SPEED | input | 1 selects the fast mode (100 kHz, 50 kb/s), 0 the slow mode (10 kHz, 5 kb/s), synchronised |
| MARGIN[5:0] | input | threshold margin above the null, in trim codes |
| DOUT | output | one slicer decision per CLK period, 0 while READY is low |
| READY | output | calibrated and listening |
| CAL_FAIL | output | NULL or NULL + MARGIN reached a trim rail |
| OVERLOAD | output | the chain was re-settled since calibration |
| NULL[5:0] | output | the null code found by the calibration |
| VDDA, VSSA | supply | analog supply |
| VDDD, VSSD | supply | slicer and logic supply |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.62 | 1.80 | 1.98 | V |
| temperature | 0 | 27 | 70 | C |
| IBIAS | | 100 | | nA |
| CLK frequency | | 800 | | kHz |
| RF carrier | | 433.92 | | MHz |
| source impedance at RFIN | | 300 | | ohm |

## Operation

After RST_N is released, lw_cal holds every settle switch closed while the bias and the hold capacitors
come up, then releases SETTLE_DET, SETTLE_1 and SETTLE_2 in order, each after its stage has settled.
SETTLE_2 opens in two steps. Its switch across Cf2 opens first, and a second path across Cf2 (a switch
and about 2 Gohm) stays closed for 80 more clocks, so that the level stored on lw_gain2's input is the
chain's noise averaged over about 30 us rather than a sample of its full bandwidth. While SETTLE_1 is
closed, a third switch holds that resistor's middle node at lw_gain2's output, so that the first release
after a power-up stores what a release after a re-settle stores. The input must be quiet during this
time. A binary search with seven votes per bit then finds the trim code at which the slicer decides 1
half of the time. A counting phase of 384 decisions follows, in which an up/down accumulator moves the
code by one for every 8 net decisions on one side, and NULL is the mean code over its last 256 decisions. The trim is then set to NULL + MARGIN, READY is asserted, and DOUT carries the
slicer's decisions.

| phase | fast mode, clocks | slow mode, clocks |
|---|---|---|
| reset synchroniser and bias wait | 83 | 83 |
| SETTLE_DET released, wait | 17 | 17 |
| SETTLE_1 released, wait | 17 | 161 |
| SETTLE_2 released, second path held | 81 | 81 |
| second path (SETTLE_2R) released, wait | 9 | 81 |
| binary search, 6 bits of 7 votes | 42 | 42 |
| counting phase | 384 | 384 |
| first decision on DOUT | 1 | 1 |
| RST_N release to READY | 634 (792.5 us) | 850 (1062.5 us) |

MARGIN sets the detection threshold above the null. One trim code is about 2.5 mV at the slicer input at
tt (1.9 mV at slow_cold, 3.0 mV at fast_hot), about 5 uV at the detector output. These steps were measured
with REF and IN at 0.9 V. In the macro both sit at VCM2 (0.914 / 0.950 / 0.880 V at tt / slow_cold /
fast_hot, vcm2_mv of gain2_loop on the schematic), and the step moves with the common mode.

While listening, lw_cal watches the decisions. A run of ones longer than 32 clocks (320 in slow mode) is
longer than any legal Manchester run and means that a step, such as a blocker's arrival, has saturated
the chain. READY is then dropped, SETTLE_1 and SETTLE_2 are closed for 8 clocks and released in order,
SETTLE_2 in its two steps as at start-up, OVERLOAD is set, NULL is kept, and READY returns. A run of 33
ones while the second path is still closed (a blocker that arrives during the release) restarts the
re-settle once. A run of zeros longer than 1024 clocks (10240 in slow
mode) starts a probe. The trim is set 16 codes below NULL for 9 decisions. A quiet chain answers mostly
ones and listening resumes, and a chain held low (a blocker that has left) is re-settled as for an
overload. A change of SPEED keeps NULL and the trim and gates DOUT for 64 clocks (640 when changing to
slow mode) while the baseband settles.

## Electrical characteristics

The figures below are from `signoff run` in CI on a clean clone of commit df044f9 (2026-12-25), unless
the source column names another run. "Extracted" means that lw_detpair and lw_bbamp were simulated from
their extracted layouts (capacitance only) and the other blocks from their schematics with estimated wire
loads. The decodes with a blocker and with a strong wanted signal were run on earlier commits, before
SETTLE_2 was released in two steps, and the decode with a blocker also before the detector's sinks were
lengthened from L 8 to L 16 um. A figure marked unmet is listed in signoff/pending.

| parameter | condition | limit | figure | source |
|---|---|---|---|---|
| decode, 6 mV peak | pattern 1001 at 50 kb/s after calibration, fast mode, MARGIN 12 | 0 bit errors | 0 at tt, slow_cold and fast_hot | transistors, extracted (decode_6mv) |
| decode with a blocker | as above with a 36 mV peak CW blocker 2 MHz away, MARGIN 12 | 0 bit errors at every corner | 0 at tt, slow_cold and fast_hot (not judged in CI, which can't hold a run) | transistors, extracted, L 8 um sinks (decode_blocker run to its end outside CI, 2026-12-23) |
| decode, strong wanted signal | pattern 1001 at 10 mV, then at 36 mV peak, tt, MARGIN 12 | 0 bit errors, no overload trip | 0 bit errors in both, no trip | transistors, extracted (decode_strong, outside CI, 2026-12-24, before the two-step release) |
| conversion gain change under the blocker | 6 mV wanted, 36 mV blocker 2 MHz away | at least -3 dB | -0.36 / -0.38 / -0.33 dB at tt / slow_cold / fast_hot | transistors, extracted (det_blocker) |
| sensitivity, fast mode | 10 dB SNR in 100 kHz, worst corner | at most 5.0 mV peak | 4.15 / 3.64 / 4.88 mV at tt / slow_cold / fast_hot | model, extracted core (model) |
| sensitivity, slow mode | 10 dB SNR in 10 kHz | at most 3.0 mV peak (stretch) | 3.23 / 2.91 / 3.51 mV (unmet at tt and fast_hot) | model, extracted core (model) |
| model against transistors | detector output shift at 5 mV peak | within 1 dB | 0.30 / 0.39 / 0.27 dB | model and transistors (model) |
| residual null error after trim | 20 mismatch seeds, before the margin code | at most 10 uV at the detector | 3.0 / 1.5 / 3.5 uV at tt / slow_cold / fast_hot | transistors, extracted (null) |
| residual null error after a power-up | supplies and IBIAS from 0 V over 20 us, RST_N at 40 us, quiet input; read after an overload re-settle, MARGIN 0, no mismatch | at most 10 uV at the detector | 0.19 / 3.98 / 0.14 uV, NULL 18 / 19 / 18 | transistors, extracted (startup) |
| null drift | threshold read again 500 us after the first, clock running, 4 mismatch seeds | -5 to +5 uV at the detector | 0 / 0 / -1 to +2 uV at tt / slow_cold / fast_hot | transistors, extracted (null_drift) |
| untrimmed null error | at the trim's zero-imbalance code | printed only | up to 52.5 / 44.0 / 42.5 uV | transistors, extracted (null) |
| supply power while listening | tt, fast mode, IBIAS counted | at most 12 uW | 7.84 uW without the logic | transistors, extracted (listen) |
| start-up | supply ramp to READY with every output settled | at most 1000 us | 832.25 us at every corner | transistors, extracted (startup) |
| lw_bbamp phase margin | fast / slow / while SETTLE_1 is closed | 55 / 55 / 45 deg | 100.4 / 91.3 / 81.5 deg worst | extracted (bbamp_loop) |
| lw_bbamp closed-loop bandwidth | fast / slow | 80 to 120 / 8 to 12 kHz | 93.1 to 104.5 / 9.47 to 10.20 kHz | extracted (bbamp_loop) |
| lw_bbamp input noise | 50 kHz, detector source impedance | at most 60 nV/rtHz | 51.4 / 47.4 / 57.6 at tt / slow_cold / fast_hot | extracted (bbamp_loop) |
| lw_bbamp high-pass corner | | at most 2.5 Hz | 1.28 Hz worst | extracted (bbamp_loop) |
| lw_gain2 phase margin, bandwidth | | 55 deg, at least 300 kHz | 97.8 deg, 360 kHz worst | schematic (gain2_loop) |
| lw_gain2 high-pass corner | | at most 2.5 Hz | 0.118 / 0.046 / 8.12 Hz at tt / slow_cold / fast_hot (unmet at fast_hot) | schematic (gain2_loop) |
| lw_gain2 corner with SETTLE_2R closed | | 4 to 10 kHz | 6.09 / 4.43 / 8.95 kHz | schematic (gain2_release) |
| noise frozen by the release | OUT1 noise of 2.2 uV/rtHz to 100 kHz, eight releases, detector-referred | at most 8 uV rms, at least 2 times below one step | 5.24 / 5.58 / 5.42 uV, 3.1 / 3.0 / 3.0 times | schematic (gain2_release) |
| release injection's change | OUT1 moved by 5 mV before the release, detector-referred | at most 2 uV | 1.83 / 1.63 / 2.08 uV (unmet at fast_hot) | schematic (gain2_release) |
| detector step after bursts | three 10 us bursts at 6 mV peak | at most 5 uV | 0.002 / 0.002 / 0.92 uV at tt / slow_cold / fast_hot | extracted (det_pump) |
| slicer threshold span | code 0 to code 63, REF and IN at 0.9 V (VCM2 in the macro) | | -38.5 to +119.1 mV at tt, -30.9 to +92.2 at slow_cold, -45.9 to +143.8 at fast_hot | schematic (slicer_trim) |
| slicer trim step | codes 16 to 48, REF and IN at 0.9 V (VCM2 in the macro) | | 2.47 / 1.93 / 2.97 mV at tt / slow_cold / fast_hot | schematic (slicer_trim) |
| calibration logic | self-checking bench | 0 failures, at least 64 cases, 0 unknown outputs | 0 failures in 102 cases, every output compared with a reference model at every clock, 0 unknown outputs | RTL (logic) |
| logic, routed | OpenROAD flow, sky130hd, slow and fast corners, 5 % derate | no violation, no negative slack | 0 violations, setup slack 367.29 ns, hold slack 0.185 ns | flow |

## Curves

The curves are drawn by `make plots` (leanwake/plots.py and layout/plot_layout.py) from runs of the
benches named in each title, at tt, slow_cold and fast_hot. After lw_bbamp's tail went to 2.0 uA, the
loop gain, the conversion, the sensitivity and the lw_bbamp layout were drawn again by the same functions
from the `signoff sim` runs of 2026-12-24, and the slicer curve is from the run before. All were drawn
before SETTLE_2 was released in two steps, which moved the sensitivities by at most 0.05 mV (slow mode
at slow_cold, 2.96 to 2.91 mV in CI of 46f7dd4).

![lw_bbamp loop gain](bbamp_loop_gain.png)

The baseband amplifier's loop gain and phase in both modes, with lw_bbamp extracted. The grey line at
-125 degrees marks a 55 degree phase margin.

![slicer threshold](lw_slicer_trim.png)

The slicer's threshold against the trim code, on the schematic, at the 13 codes that slicer_trim measures,
each found by bisection of the input voltage.

![detector conversion](detector_conversion.png)

The detector's output shift against the carrier amplitude at RFIN. The lines are the model,
V0 ln I0(a Vs/V0), with V0 = Id/gm and the pin-to-gate gain a from the detector's operating point and
.ac at each corner. The points are the transistors' shift at 5 mV peak from a transient of the extracted
detector pair.

![sensitivity](sensitivity.png)

The input amplitude that gives 10 dB SNR, with the noise density of the extracted detector pair and
lw_bbamp, lw_gain2 and the slicer from .noise, integrated from the chain's high-pass corner to 100 kHz
(fast mode) or 10 kHz (slow mode).

![lw_detpair layout](lw_detpair_layout.png)

lw_detpair (6268 um2): the detector and the replica mirrored, each follower in its own deep n-well
p-well, the sinks interdigitated.

![lw_bbamp layout](lw_bbamp_layout.png)

lw_bbamp (35367 um2): the PMOS input pair in a common-centroid array with dummies, and the unit-capacitor
arrays of Cin1 and Cf1.

## Known limitations

- The input must be quiet from RST_N's release to READY (792.5 us in fast mode). A signal present
  during the search moves the null.
- DOUT passes the slicer's decisions while the overload watch decides. For up to 32 clocks (40 us) after
  a blocker's onset, 320 clocks in slow mode, DOUT can carry ones that are not data. The chain is then
  deaf for the re-settle, 116 clocks (145 us) in fast mode.
- In slow mode a blocker that arrives while the second path of a re-settle is closed is not caught
  there, because the overload watch's 321 ones are longer than the 81 clocks of that step. The watch
  catches it once listening resumes.
- A blocker that leaves drives the chain low, which looks like an idle input. It is detected by the probe
  after 1024 clocks of zeros (1.28 ms, 12.8 ms in slow mode), and the chain is deaf until then.
- At fast_hot lw_gain2's high-pass corner is 8.1 Hz (limit 2.5 Hz), so the baseline of a 32-bit packet
  in slow mode wanders.
- The listening power does not include the logic, which runs in co-simulation and draws no supply
  current in simulation.
- The simulated null is noiseless. In silicon the residual null error is limited by the chain's noise
  (5.0 to 5.5 uV detector-referred over the counting phase's 256 decisions, from the model bench).
- The null's drift as the settle switches' pedestals leak off after the trim has been simulated over
  500 us only.
