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

## The null bench's clock never stopped for the drift (bench design)
- What failed: the null bench was meant to stop the clock for the 450 us before the drift's threshold,
  through `alter vclk_en dc = 0`. On a source with a PWL waveform ngspice's alter changes only the DC
  value, so the clock ran on, and each of the 60 runs spent about two thirds of its 220 CPU-seconds in
  those 372 clocks. A copy that truly stopped the clock and removed the time-step guard's points read a
  threshold 34 uV higher after 12 clocks (tt, one seed), because the slicer's kickback holds part of the
  chain's DC, so the stopped clock is not the listening state.
- Cause: the alter had no effect and no test looked at the clock during the drift.
- Fix: the drift runs clocked, as while listening, in its own bench (null_drift, four seeds a corner,
  with its own row of +-5 uV), and the null bench stops after the step's bisection.

## Bias mirrors: fingers are not units (lw_bias, lw_bbamp, lw_slicer)
- What failed: mirror copies drawn as one device with nf = k gave 67 nA (PMOS lvt, W 36 um, nf 18) or
  112 nA (NMOS, W 20 um, nf 10) per finger against the 100 nA unit; trim units with nf stopped ngspice on
  a negative u0, or drew 0.87 mA where eight separate units drew 1.39 mA (.op and transients, tt).
- Cause: the kit's models pick their parameter bin from the total width, then apply it to the fingers.
- Fix: copies are separate W = 2 um units (the contract's unit) with the kit's mult, or series stacks of
  the unit for fractional currents; the trim units are W = 0.42 um devices with mult.

## Floating nodes and the operating point (lw_detpair, lw_bias, lw_bbamp)
- What failed: at slow_cold the .op fell back silently to a transient operating point with DET_OUT near
  0 V; lw_bias found a dead state; the detector loaded by lw_bbamp found no DC point at reltol 1e-5 or 1e-6.
- Cause: pseudo-resistor wells on their floating middle nodes (about 1e15 ohm to anything), the IBIAS pin
  and VBN left as two unjoined ports, and the bbamp's pseudo-resistor middle nodes floating.
- Fix: the pseudo-resistor wells on VG; a 10 kohm poly link and a start-up device in lw_bias; a reset
  switch on every pseudo-resistor middle node, closed with its SETTLE line (detector and bbamp), so the
  DC point exists with the SETTLE lines high, as the logic holds them at reset.

## Pseudo-resistor and switch choices (lw_bbamp, lw_gain2)
- What failed: NMOS settle switches leaked into the 1e14 ohm input nodes and moved them 0.1 to 0.25 V;
  an lvt pseudo-resistor spanned 7e8 to 4e13 ohm (a 4.5 kHz high-pass corner at ff, 70 C); a regular PMOS
  one at L = 1 um gave negative resistance at ss, 0 C.
- Cause: biased junctions on the input nodes; the lvt device's leakage; a model region at long L.
- Fix: lvt PMOS switches with their n-well on the driven side; regular PMOS pseudo-resistors at L = 0.35 um
  (2.4e11 to 9e14 ohm). The corner still reaches 17 Hz at fast_hot (listed against SR-3).

## bbamp noise and gain
- What failed: folding sinks of W 1 / L 6 um gave 84 nV/rtHz at tt, mostly their flicker; lvt cascodes
  sent the output cascode into triode at ff, 70 C, and the gain fell to 27 dB (bbamp_loop).
- Fix: sinks of W 2 / L 20 um in strong inversion (60 nV/rtHz at tt, still 67 at fast_hot: listed); regular
  NMOS cascodes.

## Names that differ only in case (lw_bbamp, lw_slicer)
- What failed: Cin1 on the + input was shorted, and in a hand test the slicer's D stuck at 1.
- Cause: internal nets inp/inm merged with the port INP, and a latch net q with the StrongARM's Q:
  SPICE ignores case.
- Fix: nets renamed (gn/gp, sq/sqb).

## Slicer memory (lw_slicer)
- What failed: the threshold at code 18 depended on the last decisions: about 1.75 mV of hysteresis at tt,
  the same with 0.02 ns steps (slicer_trim and hand staircases, schematic).
- Cause: the NAND SR latch loaded X and Y unequally: each NAND input's gate capacitance depends on whether
  the device below it is on, that is, on the last decision.
- Fix: identical inverters on X and Y, both high at every reset, then a NOR latch: hyst_mv 0.00 mV at every
  corner (0.04 mV resolution).

## Slicer decisions and the time step (all clocked benches)
- What failed: thresholds moved by up to 1 mV (0.88 mV at fast_hot) with ngspice's own step control, and
  by 30 mV with a 5 ns largest step.
- Cause: one long step across the StrongARM's regeneration.
- Fix: a bench-only guard source whose breakpoints put a time point every 1 ns from 1 ns before to 17 ns
  after each rising CLK edge; within 0.01 mV of 0.02 ns steps at every corner (about 50 points a clock).

## Second stage bandwidth (lw_gain2 with lw_slicer)
- What failed: gain2 reached 70 kHz against 300 kHz (gain2_loop, every corner).
- Cause: the slicer's input networks, 0.98 pF behind 298 kohm, loaded it; more gm would have cost four
  times the current budget.
- Fix: 77 fF behind 1.5 Mohm, with clock-driven kick cancellers on the pair's gates (without them the
  kick left 55 mV of ripple at gain2's output; with them 4.9 to 7.6 mV): 370 to 414 kHz.

## Detector bias details (lw_bias, lw_detpair)
- What failed: narrow single devices for fractional currents gave 43 nA, a 50 nA PMOS reference put every
  PMOS line 5 % high, the PMOS reference cascode went into triode at ff, 70 C, the sink drew 0.5 uA, and
  two geometries failed the models' parameter checks.
- Fix: series stacks of the exact unit; a full-unit reference; a stronger VBPC generator (2 x W 1.5 / L 20);
  seven series sink units; those geometries avoided.

## Whole-macro RF transients: twice the time points of the analog chain alone (simulation set-up)
- What failed: a slice of 6 mV carrier through the whole macro took 10.0k accepted points and 22 s of CPU a
  microsecond; the same deck with the logic's outputs held by sources took 5.4k points and 11 s (2 us
  slices at tt, schematic, loaded machine).
- Cause: not lw_cal or d_cosim. Any XSPICE device in the deck (one adc_bridge on a static line was
  enough) makes ngspice cut trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices"), so the
  truncation-error control takes steps about half as long everywhere.
- Fix: `set xtrtol=7` for every simulation ([spice] init in signoff/leanwake.toml), the value that every
  analog-only deck runs with. The analog blocks and the logic are unchanged.

## RF transients: reltol 3e-6 overstated the detector's conversion (simulation set-up)
- What failed: det_blocker's conversion gain at tt (schematic, lw_bbamp as the load) was 217.7 uV with its
  own settings (reltol 1e-6, tmax T/40) but 243.2 uV with the decode benches' settings (reltol 3e-6, no
  tmax) and 228.9 uV at reltol 3e-6 with tmax T/40; at 2e-6 it read 205.3 uV. The decode benches had
  run on a detector shift 5 to 12 % too large.
- Cause: the error is Newton's, not the step's. The follower's current converges from one side, and the
  gate's 1e12 ohm and the hold capacitor integrate the residual as charge, by an amount that moves
  erratically with reltol.
- Fix: every RF bench runs at reltol 1e-6. At 1e-6 the figure held within 1 % whatever the step: 216.6 uV
  with no tmax, 217.1 at T/20, 215.5 at T/12, 217.7 at T/40 (tmax left to ngspice in the decode benches).

## The whole macro's DC point (lw_cal's bridges)
- What failed: every whole-macro deck fell back to ngspice's transient operating point, which starts
  from the supplies ramping and can leave the slicer's latch undecided.
- Cause, first part: d_cosim drives every output at 0 until the logic has run, so at DC every SETTLE line
  was open, TRIM was 0 and the pseudo-resistor nodes floated (the dac_bridges' out_undef never applied).
  Fix: the lines whose reset level is high leave the simulation glue inverted and their dac_bridges
  invert them back, so the DC point has the reset levels.
- Cause, second part, not fixed: with the reset levels right, the same netlist with the logic's lines
  driven by sources converges by gmin stepping, but with any XSPICE device present ngspice's event-driven
  operating point (EVTop) still fails gmin and source stepping and falls back to the transient point,
  now from the reset state.
- Later runs (2026-12-24): the fallback no longer appears. decode_6mv's DC point converged by true gmin
  stepping at tt with the logic and netlists of c23114b, and a 2 us copy of the deck (dc_probe, a
  throw-away configuration) did so at tt, slow_cold and fast_hot on the current tree; no log printed
  "Transient op started". Which change ended the fallback was not traced. That true DC point left the
  slicer's output latch at its metastable balance (sq = sqb = 0.86 V at tt, 0.91 V at fast_hot), which the
  transient fallback had hidden.
- Fix: the harness holds the latch at DOUT low (.ic on sq and sqb) for the DC point, the state after
  reset; with it the DC point has every SETTLE line high, TRIM at its reset code and DEC at 0 V at the
  three corners.

## det_blocker at slow_cold: no DC point (bench)
- What failed: det_blocker stopped at slow_cold with DET_OUT near 0 V.
- Cause: the bench took its operating point with SETTLE_DET low, every gate node floating, where the
  logic holds SETTLE_DET high from reset.
- Fix: SETTLE_DET high for the operating point (det_blocker and det_blocker_fine), released in each
  transient as before.

## KLU stopped the decode transients (simulation set-up)
- What failed: decode_6mv at tt stopped with "Timestep too small" at 134.69 us (a falling CLK edge two
  clocks after SETTLE_1 opened), and a copy of it at 37.8 us.
- Cause: the KLU solver, added for speed; the same deck with the default sparse solver runs through.
- Fix: the decode benches and rf_slice run without KLU.
- Note: the stop of the planted gain2 settle fault's start-up (below) came from the logic's bridges
  driving gates as ideal sources, which now pass through 1 kohm. Whether KLU's stop had the same cause
  was not checked.

## Detector gate step after RF bursts (simulation set-up)
- What failed: in decode_6mv at fast_hot, det_out - rep_out kept about 72, 125 and 250 uV after the
  bursts and the overload watch tripped.
- Cause: numerical. With lw_bbamp as the load, reltol 3e-6 left 92 uV a burst on the gate (41 uV with a
  T/40 step), 1 uV at 3e-7 with that step; the detector pair alone steps 0.1 uV or less (det_pump, every
  corner). None of the gate's device currents carries the picoamps such a step needs.
- Fix: the RF benches run at reltol 1e-6 (see above); det_pump holds the circuit's own step to 5 uV.

## High-pass corners at ff, 70 C (lw_bbamp, lw_gain2)
- What failed: bbamp_loop hp_hz 17.2 Hz and gain2_loop 52 Hz at fast_hot against 2.5 Hz (schematic).
- Cause: the channel of the L = 0.35 um pseudo-resistor (gds 6.5e-12 S a half); under it a junction floor
  of about 3e-13 S for each minimum lvt drain diode and 1.6e-12 S for a regular pfet's.
- Fix: the pseudo-resistors are removed; the settle switch's drain diode at zero bias is the only DC path,
  and the bbamp dummy's n-well sits on VCM1: 1.27 / 0.014 / 0.0035 Hz (fast_hot / tt / lowest crossing,
  extracted). gain2 reaches 10.6 Hz at fast_hot: one minimum lvt diode (3e-13 S) already exceeds what its
  Cf2 of 15.5 fF allows. Attempts for gain2: an lvt pseudo-resistor pair with gates on VDDA and a floating
  well (12.0 Hz, and the well is kicked at start-up), the diode path alone (10.6 Hz), the dummy's well on
  VCM2 through a new port (4.66 Hz), a smaller switch and dummy (no model bin below L 0.35 um for lvt).
- Cause, by device at fast_hot: the switch's drain junction 4.3e-13 S, mostly its gate-edge sidewall,
  and the dummy's two junctions 3.0e-13 S each.
- Fifth attempt, the dummy's well on VCM2 with Cf2 of two units and Cin2 of 20: 2.38 Hz at fast_hot, but
  the larger Cin2 cut the bbamp's fast bandwidth from 104.7 to 79.0 kHz at fast_hot. A tail of 3.0 uA,
  scaled in the extracted netlist, brought it back to 101.9 kHz for 1.0 uA more supply current. Not kept.
- Sixth attempt, the dummy's n-well on VCM2 inside lw_gain2, the settle switch as two W 0.42 fingers
  around one shared drain (1.7e-13 S), switch and dummy at L 0.5 and Cf2 one 2.85 um plate: 1.80 / 0.023 /
  0.0076 Hz at fast_hot / tt / slow_cold and 1.85 Hz at ff_low_hot (gain2_loop, schematic, `signoff sim`
  on 2026-12-24). Not kept: the dummy's junctions then tie the input node to VCM2 at DC, so the OTA's
  offset reaches OUT 4.5 times at fast_hot (3.9 at tt) and OUT moves by 3.5 Vos over the high-pass time
  constant after every trim. The pair (W 8, L 1) alone gives about 1.6 mV of Vos (sigma), some 14 uV at
  the detector, more than the residual null's 10 uV, and nothing corrects it until the next calibration.
  A T network across Cf2 was not tried: it needs a floating n-well, whose diode to the substrate leaks
  about 9e-14 A at ff, 70 C into the node it would guard.

## bbamp noise at the hot corner (lw_bbamp, lw_bias)
- What failed: noise_nv 67.2 at fast_hot, 60.1 at tt against 60 (bbamp_loop, schematic).
- Cause: the W 2 / L 20 um folding sinks gave 56 % of the noise power, mostly channel noise.
- Attempts at fast_hot (schematic): sinks W 1 (61.3 nV/rtHz); sinks W 0.7 or 0.5 with VCM1 unchanged
  (the output cascode left saturation); pair L 0.5 (61.4); sinks W 0.8 with a W 0.42 VCM1 diode (the
  model's parameter check failed at slow_cold); sinks W 0.8 with two diode units (59.9, 57 mV headroom).
- First fix: sinks W 0.7 um, VCM1 from three W 1 / L 20 um units in series: 59.2 / 53.1 / 49.2 nV/rtHz on
  the schematic, 61.2 / 54.8 / 52.0 extracted (fast_hot / tt / lowest crossing), still 1.2 nV over at
  fast_hot extracted.
- Fourth attempt, extracted at fast_hot: .noise put 48 % of the noise power in the pair, 42 % in the sinks
  and 7 % in the load sources. The sinks already used their share of the headroom under OUT (60 mV each
  to sink and output cascode), so only more current in the pair was left. Variants on the extracted
  netlist: one more tail unit with each load as two units in series (50 nA) gave 58.8, but the output
  cascodes at half the current lost 27 mV of Vds and A0 fell 3.4 dB. With the cascodes halved to W 5
  (the old current density) A0 came back, and the slow bandwidth fell to 8.35 kHz at slow_cold. Two more
  tail units with the loads at 100 nA gave 58.1 with the fast bandwidth at 115.8 kHz at fast_hot.
- Cause of the lost bandwidth: at the folding node the pair's gds (0.47 uS at fast_hot) competes with the
  output cascode's gm, which falls with the branch current, so less of the pair's current reaches OUT.
  Two more tail units with 50 nA loads put 1.05 uA in the W 0.7 sinks, and the output cascode's margin
  fell to 49 mV (bbamp_op, fast_hot, against 50).
- Fix: a tail of 20 units (2.0 uA), each load source two units in series (50 nA), cascodes W 5 and sinks
  W 0.735 (the Vgs of W 0.7 at 1 uA). The fast load went from 5 x 5 to 3.6 x 3.6 um and the slow units
  from 21.4 to 20.4 um a side, which recentres both bandwidths over the corners and the crossings.
  The block draws 2.1 uA. Extracted: 57.6 / 51.4 / 47.4 nV/rtHz at fast_hot / tt / slow_cold, 57.7 at
  the worst crossing (ff_low_hot); bandwidths 83.1 to 117.6 and 8.25 to 11.71 kHz over corners and
  crossings; bbamp_op headroom at least 61.1 mV (signoff sim on 2026-12-24).

## lw_detpair layout
- Settle lines left an offset: with no carrier DET_OUT - REP_OUT read +12.0 uV at tt extracted against
  -3.8 uV on the schematic. SETTLE_DET coupled 14 aF to G1 only and S 59 aF to G2 against 39 aF to G1,
  and the kicks at release stay on the 1e12 ohm gates. The inverters now sit on the axis with SB and S
  running up it, so the couplings are equal: -7.1 uV.
- IBDET was shorted to VSSA at the first extraction: the MRC gate link overlapped a ring contact.
- MIM clearance (capm.2b, capm.11) and metal3 area at the top-plate via stacks; the kit's MOS generator
  takes W per finger.

## lw_bbamp layout and its extracted figures
- gn was shorted to OUT at the first extraction: a gate column and a top-plate drop met on metal4.
- DRC: metal1 area at unused gate contacts, metal3 area at via stacks, metal1 spacing where two rings met.
- The first floorplan gave 63 kHz in fast mode (97 on the schematic): long tracks at one edge. A central
  riser zone gave 76 kHz, and the load bank's own MIM parasitics (56 fF from the slow-load bottom plates,
  20 fF at the fast load's edge) held it there. The fast load went from 10.4 x 10.4 um to 5 x 5 um:
  96.5 / 90.3 / 102.0 kHz (tt / slow_cold / fast_hot).
- A 0.6 dB bump near the high-pass corner: wiring capacitance on the pseudo-resistors' middle nodes
  made a T network. Their gates, sources and wells were tied inside their rings (the pseudo-resistors
  have since been removed).
- Cin1's bottom plates sat on the OTA's inputs (58.6 fF to VSSA on gn); turned onto INN and INP (30.4 fF),
  noise_nv fell from 63.3 to 62.0 at tt.

## Benches that could not read the extracted blocks
- What failed: bbamp_loop stopped with "unknown subckt bbamp_net", and det_op's and bbamp_loop's device
  probes (@m...[gm], [vds], [vdsat]) had no value once lw_detpair and lw_bbamp came from their layouts.
- Cause: the loop-gain probe sat between the cell's two halves, and extraction renumbers devices.
- Fix: a pin FB for the bbamp's feedback network, tied to OUT at the top level, and the probe between OUT
  and FB of a second whole cell (the same phase margins as the old probe on the schematic to 0.01 deg);
  the device-parameter rows (det_op, bbamp_op) judged on the schematic in signoff/leanwake_op.toml.

## The planted circuit fault could no longer fail its row
- What failed: the fault that tied the gate of lw_bbamp's settle switch to VDDA patched the schematic,
  but lw_bbamp is now simulated from its layout, so the patch changed nothing that was simulated.
- Fix: the fault is the same slip in lw_gain2, which has no layout: startup.ready_us read 1100 us against
  1000 at tt with it (signoff sim in a patched copy).

## det_pump at fast_hot on the extracted detector pair
- What failed: det_pump read 125.5 uV at fast_hot in CI with lw_detpair extracted, against 0.11 uV on the
  schematic; tt and slow_cold stayed below 0.1 uV.
- Cause: numerical. Newton's error integrates on the gate's 1e12 ohm node during each burst. At fast_hot,
  extracted, the step read 125.5 / 31.9 / 0.055 uV at reltol 3e-6 / 1e-6 / 3e-7 (signoff sim det_pump
  --corner fast_hot, 2026-12-23), and the gate difference moved with it (10.6 uV a burst at 1e-6, 0.016
  at 3e-7). The detector's shift during the burst read 169.7 uV at 1e-6 and 162.9 uV at 3e-7, so the
  decode benches, which run at 1e-6, overstate the conversion at fast_hot by about 4 %.
- Fix: det_pump runs at reltol 3e-7 (4 minutes a corner). The decode benches stay at 1e-6 for their cost.
  With the sinks at L 16 um (the sensitivity entry) the step read 0.003 uV at fast_hot even at 3e-6, so
  the numerical error also depends on the extracted netlist. signoff takes a figure that small for a unit
  error unless the bench declares pump_uv as printed (as_printed).

## A routing marker that the router's own count missed (lw_cal in the OpenROAD flow)
- What failed: the first routed lw_cal (OR_SEED 7, cells abutting) had 0 violations in the router's last
  iteration, but check_drc on 5_route.odb and 6_final.odb found one non-sufficient-metal marker on li1
  where the Y pin of a nor3b_1 met the B1 pin of the a21oi_1 beside it, both on one net.
- Cause: the two cells' li1 pin shapes touched across the cell edge; the router does not route li1 and
  did not count the notch that they made.
- Fix: one site of padding between cells at global and detailed placement (CELL_PAD_IN_SITES_*); the
  flow bench counts the markers of check_drc on the final database, not the router's figure.

## The logic's clock power (lw_cal, flow estimate)
- What failed: OpenSTA's estimate for the routed lw_cal at 800 kHz (typical Liberty, SPEF, the slicer's
  decision toggling once in eight clocks) was 8.99 uW, against the 0.18 uW (0.1 uA) that the plan gives
  the logic; the listening macro measured 7.33 uW without it, against 12 uW.
- Cause: all 107 registers are clocked at every edge, also while listening, when only the run counter,
  the output registers and the synchronisers change. Their clock pins (3.8 uW of internal power) and a
  clock tree of clkbuf_16 cells (3.2 uW) make up most of it; the combinational logic takes 1.7 uW.
- Fix: the clock tree limited to clkbuf_2 and clkbuf_4 gave 7.86 uW. Two clock gates
  (rtl/lw_clock_gate.sv, the kit's dlclkp_1 on the inverted clock) now stop the clock of 98 registers
  while listening: the sequence's 85 unless LISTEN is about to be left, READY is about to rise or MARGIN
  has moved TRIM or CAL_FAIL, and the run counter's upper 12 bits and run value except at a change of
  decision or a carry. Nine registers stay on the ungated clock (the two synchronisers, the run
  counter's low 4 bits, DOUT). The listening estimate is 0.84 uW (flow bench), still over the 0.18 uW
  budget: nine falling-edge registers on every clock take 0.31 uW and the clock tree with both gates
  0.31 uW.

## Sensitivity at fast_hot (lw_detpair's sinks)
- What failed: R4 read 5.43 mV at fast_hot against 5.0 (model, extracted core, bench model), with 4.62 mV
  at tt and 4.08 mV at slow_cold. R7 (stretch) read 3.70 / 3.35 / 4.07 mV against 3.0.
- Cause: the budget's noise terms were low. At fast_hot the 43.4 uV rms in 100 kHz is 23.1 uV from the
  followers, 16.4 uV white from the sinks, 17.7 uV from the bbamp, 3.2 uV from gain2 and the slicer and
  27.5 uV of flicker. The sinks' bottom devices MSD and MSR (W 0.42 / L 8 um) give 16 uV of the white part
  and about 23 uV of the flicker, where the budget allowed 28 nV/rtHz white and 15 uV rms of flicker in
  all. The kit's channel noise of the followers in weak inversion reads 1.3 times the 2qI of the budget
  in amplitude (73 against 55.5 nV/rtHz for the pair). With 2qI the figure is still 5.26 mV.
- Fix: three attempts, each judged at fast_hot first. The first two were sized in the model bench's own
  chain deck (model_chain.sp) on a copy of the extracted netlist with the sink and reference devices
  edited, not drawn, and the figure given is 5.43 mV scaled by the square root of the total noise.
  1. Bottom devices and reference units at four times the area and the same W/L (W 0.84 / L 16 um):
     each sink's flicker fell from 16.2 to 8.2 uV and the total from 43.3 to 38.5 uV, about 5.12 mV.
     Dropped, because the sinks' white noise alone holds R4 near 5.0 mV whatever the area (36.7 uV and
     5.00 mV with no flicker from the sinks at all).
  2. Lower gm at the same current (W 0.42 / L 16 and L 20 um, with the reference units alike): 37.8 and
     37.0 uV, about 5.08 and 5.02 mV, with the sinks' headroom at 87 and 89 mV and the cascodes' at 201
     and 161 mV at fast_hot. Dropped as short of 5.0 mV. One device cannot be longer than 20 um, where
     the kit's model bins end, and kit poly degeneration was not tried because the reference would need
     the same resistor 7.7 times larger.
  3. The sinks at W 0.42 / L 16 um and the reference made of nine such units in series, so each sink
     copies IBDET 1 : 9.6 and the followers run at 0.47 to 0.49 uA instead of 0.38 to 0.39 uA. The
     noise of the followers and of the sinks at DET_OUT falls as 1/Id, and the longer sink cuts its
     flicker and gm. Drawn (the reference in two rows of five and four units) and extracted: R4 reads
     4.19 / 3.70 / 4.92 mV at tt / slow_cold / fast_hot (model, extracted core, bench model), with
     20.8 / 11.7 / 17.7 / 3.2 / 18.8 uV from the followers, sinks, bbamp, gain2 and slicer and flicker
     at fast_hot (35.3 uV in all). det_op reads IC at most 0.036, sink_ratio at most 0.179 and headroom
     at least 75.3 mV (ss_hot) over the three corners and four crossings (schematic). R3 reads -0.36 /
     -0.38 / -0.32 dB at tt / slow_cold / fast_hot (det_blocker, extracted), and the planted body fault
     still fails model_agreement with 1.47 / 1.54 / 1.48 dB. Kept. It costs 0.33 uW of supply: listen
     reads 7.66 uW at tt without the logic, against 7.33 uW before.

  The margin at fast_hot is 0.08 mV, and part of it is gain2's leaky high-pass corner of 10.8 Hz
  (listed), which cuts the flicker. Integrated from 2.5 Hz, the corner's limit, the same run's noise is
  35.9 uV, about 4.96 mV.

## The planted body fault crossed its row by less than planned
- What failed: with the followers' bodies on VSSA (tests/faults/detector_body_vssa.patch) shift_error_db
  read 1.41 / 1.42 / 1.46 dB at tt / slow_cold / fast_hot against 1.0, where the plan expected about
  2.3 dB (signoff sim of the model bench on a patched copy; 0.25 to 0.28 dB without the fault).
- Cause: the plan divided the shift by the whole slope factor (1.47 at tt). With the body on VSSA the
  source's rise acts through the body too, but the kit's lvt follower gives gms/gm of only about 1.15 (the
  .dc sweep of DET_OUT against gm from .op). At tt the transistors' shift fell by 7 % (148.5 to 138.5 uV)
  and the model's rose by 7 % as Id/gm fell from 38.2 to 36.0 mV.
- Fix: none needed. The fault fails the row at every corner, by about 0.4 dB.

## Delay buffers on the ungated clock (lw_cal, CTS with clock gates)
- What failed: with the clock gates in place, the listening estimate was 1.44 uW, of which the clock
  tree took 0.90 uW.
- Cause: the stock CTS balanced the latency of the always-on branch against the two gated trees with
  12 clkbuf_4 delay buffers on the ungated clock, and loaded every tree with dummy clkbuf_4 cells, all
  switching at every clock.
- Fix: CTS runs with -no_insertion_delay, -dont_use_dummy_load and a clkbuf_2 root (flow/config.mk), and
  the hold repair takes up the skew on data paths. The clock tree fell to 0.31 uW and the estimate to
  0.84 uW, with 0 violations and positive slack at both Liberty corners.

## The logic's listening power against its 0.18 uW budget (lw_cal, flow estimate)
- What failed: with two clock gates the flow's listening estimate was 0.84 uW, against the 0.18 uW that
  the plan gives the logic (DR-9). The estimate also took the decision to change once in eight clocks
  and left the run counter's bits to OpenSTA's propagation, which put bit 0's switching at 1.3 nW,
  although the counter counts at every clock in any listening state.
- Cause: nine registers took every edge, driven by three clkbuf_2. Moving seven of them behind nested
  gates whose enables are true only when a register would change gave 0.77 uW (quiet pin, below): CTS
  built three clkbuf_2 on the ungated clock and three on the counter's gate for three and five sinks,
  and three hold buffers on bit 0's fanout switched at every clock. With those trees gone, 0.54 uW
  remains, nearly all of it the run counter: bit 0 with its fanout 75 nW, the counter's gate 68 nW,
  bits 1 to 3 at every second edge 77 nW, a hold buffer on bit 0 25 nW and the next-state logic, plus
  32 nW for the SPEED synchroniser's first stage. One flip-flop's clock pin alone takes 32 nW at
  800 kHz in sky130_fd_sc_hd at 1.8 V, so a counter of every clock can't fit 0.18 uW.
- Fix: only the SPEED synchroniser's first stage and the run counter's bit 0 stay on the ungated clock.
  Bits 1 to 3 sit behind a gate that opens at a carry out of bit 0, and below it, one gate for bits 4
  up and one for the reset and SPEED second stages, DOUT and the run value, with the sequence's gate
  below that (rtl/lw_cal.sv). CTS builds a tree for the sequence's clock only (flow/config.mk).
  flow/report.tcl now gives the listen bench's quiet pin: the decision low, a deafness probe every 1035
  clocks, each counter bit and gated clock at its rate (an Icarus count of the gated clocks over 103500
  listening clocks agreed within 1 %). The estimate is 0.54 uW (flow bench, 2026-12-24), about
  0.64 uW with the decision changing once in eight clocks (OpenSTA on the same block, run by hand), and
  the former logic reads 0.84 uW under the quiet pin too. With no buffer at its root, the ungated clock's
  net (10.2 fF in the SPEF) is charged by the CLK source, about 26 nW that the estimate leaves out. The
  budget stays listed in signoff/pending.

## lw_cal as kit cells in the macro (open)
- What failed: the macro with the routed lw_cal as sky130_fd_sc_hd cells in place of the d_cosim block
  spent 10 CPU-minutes in dynamic gmin stepping at tt with the supplies up from the start, and the
  logic alone 2 minutes, without an operating point.
- Cause: about 800 cells of latches and flip-flops with no defined state before reset, solved at gmin
  1e-15, which the analog benches need.
- Fix: the slices ramp the supplies from 0 V (s0 = 0), so the operating point is the unpowered circuit.
  With it, the macro's 20 us slice hit signoff's 60-minute limit (about 57 CPU-minutes) and the logic
  alone had not finished after 39 CPU-minutes, where the slice with d_cosim takes 12 s of CPU, so the
  cells stay out of CI and the listening power still leaves out the logic's share.

## The planted gain2 settle fault stopped the start-up run at tt (lw_cal's bridges)
- What failed: in CI on a clean clone (2026-12-24) the faulted start-up (gain2's settle switch gate on
  VDDA) read 1100 us at slow_cold and 1071 us at fast_hot, over the row's 1000 us, but the run at tt
  stopped at 154.068 us with Timestep too small on a.xlw.acal_hi#branch_1_0, the branch of the bridge
  that drives TRIM5, so signoff took the fault as not caught.
- Cause: the bridges of lw_cal's outputs drove the trim drivers, the settle switches and the bbamp's load
  bank as ideal sources straight onto gates, so each branch current carried the gates' charge current and
  was held to abstol (1e-14 A). At 154.0685 us, 6 ns after a rising CLK edge, a step ended 9 fs short of a
  point of the slicer's step guard, and ngspice took a 9 fs step to reach it. Over that step the branch
  current did not settle within 1e-14 A, even with itl4 raised from 10 to 100, so the step was cut to
  3e-19 s and the run stopped. Such a near miss depends on the whole run's step history, which is why
  only the faulted circuit at tt met it: the same deck with a 14 ns largest step ran past it.
- Fix: each of the ten lines from the logic into the analog blocks passes through 1 kohm, near a small
  logic cell's output resistance (spice/leanwake.spice). To check the cause, a source with a breakpoint
  10 fs after every point of the guard was added to the start-up deck at tt from 100 us on. With bare
  bridges the faulted and the unfaulted circuit both stopped in the first clock, and with the resistors
  both ran to 130 us (the faulted one through 3672 such steps). Note that the node ngspice names is the
  first one out of tolerance at the last, 3e-19 s attempt; in the forced runs it was vclk_src's branch.
- Result (`signoff sim`, schematic with lw_detpair and lw_bbamp extracted): the faulted start-up runs to
  its end at tt, READY rises at 1071 us and out2 never settles, so the row reads 1100 us and the fault is
  caught. It reads 1100 us at slow_cold and 1071 us at fast_hot, as before. The unfaulted start-up at tt
  reads 731 us before and after, with every settle time unchanged, and decode_6mv at tt decodes with 0 bit
  errors, READY at 700.94 us and NULL 20 (39 CPU-minutes).

## Second release path across Cf2 (lw_gain2, SR-4)
- What failed: with the shared diffusions of MS, MD, MRD and MR given a perimeter equal to the gate width,
  gain2_loop read hp_hz 7.2 Hz at tt and 15.3 Hz at fast_hot. The first gain2_release runs left OUT2
  anywhere within about 10 mV from one identical release to the next, and the corner with MR closed
  was 8.7 kHz at tt where about 5 kHz was planned.
- Cause: the kit's BSIM4 (version 4.5, permod 1) replaces a pd not above the effective width by its
  default, about 2.5e-13 S a terminal at ff, 70 C. The release's charge is not resolved at reltol 1e-4.
  The gate capacitance of Ri's halves, whose gates follow OUT through the replica, shorts the half on
  OUT's side above about 1 kHz, so Ri conducts about twice its DC value where the noise is.
- Fix: every shared INM_O diffusion has its field edges split between its two devices, so that each pd
  exceeds the width: 8.1 Hz at fast_hot against 10.6 before (gain2_loop, schematic). gain2_release runs
  at reltol 1e-6, where three identical releases agree within 3 uV at OUT2. The replica has 14 units
  instead of 8: 6.2 kHz at tt, 4.5 kHz at slow_cold (gain2_release, schematic).

## Frozen noise that changed from run to run (gain2_release)
- What failed: gain2_frozen_noise read 8.02 uV at tt in CI of 46f7dd4 against 8 uV, where a `signoff sim`
  of the same deck had read 4.80 uV. signoff noted the deck as one with trnoise.
- Cause: ngspice's trnoise can't be seeded, so each run drew other noise, and eight releases leave the rms
  about 25 % uncertain.
- Fix: the noise is a seeded table of unit-rms samples (leanwake/noisefile.py, `make stimuli`) read by an
  XSPICE filesource: 4.97 / 5.28 / 5.24 uV at tt / slow_cold / fast_hot, the same in every run.

## The macro's DC point at slow_cold after the two-step release
- What failed: in CI of 46f7dd4 and of c194d41, decode_6mv and decode_blocker at slow_cold reached their DC
  point only by ngspice's transient fallback; before the two-step release it converged by true gmin
  stepping. A 1 us copy of the slow_cold deck fails dynamic gmin, true gmin and source stepping alike.
- Cause: not found. It came with lw_gain2's second release path; nodesets on Ri's chain, its gate and its
  sinks at the fallback's own values did not help.
- Fix: none yet. The slicer's latch is still held at DOUT low by the harness's .ic, and decode_6mv decodes
  at slow_cold with 0 bit errors (listed as macro_dc_slow_cold).

## The first calibration after a power-up stored lw_gain2's start-up offset (R5)
- What failed: after a power-up from 0 V (supplies over 20 us, RST_N at 40 us, quiet input), the first
  calibration ended at NULL 35 / 43 / 20 at tt / slow_cold / fast_hot. Once an overload re-settle had
  removed what the first release stored, the threshold at NULL with MARGIN 0 lay 102.2 / 128.1 / 13.4 uV
  above the quiet level at the detector (startup_residual, `signoff sim` on 2026-12-25, schematic with
  lw_detpair and lw_bbamp extracted), against R5's 10 uV. With MARGIN 12 that put the threshold above the
  shift of a 5 mV peak signal at tt, once the stored offset leaked off (seconds) or a re-settle removed it.
- Cause: the middle node and n-well of Ri's two halves (ri_m) were charged after a power-up only through
  the halves' weak-inversion channels, about 18 pA each. When SETTLE_2 opened after a 1 us ramp, ri_m sat
  about 100 mV below OUT at tt, and during T_2R the half on the input's side drew its share of ri_m's charge from the input
  node, where Cf2 integrated it: OUT2 - VCM2 was +45 / +56 / +5.6 mV when SETTLE_2R opened, against
  +0.4 / +0.4 / +0.5 mV after a start from the DC point (the chain from lw_bias to lw_gain2 alone, lw_cal's
  fast-mode schedule, 1 us ramp, RST_N at 11 us, reltol 1e-5). The pseudo-resistors' middle nodes in
  lw_detpair and lw_bbamp are reset with their settle lines; ri_m was not. The old start-up bench judged
  READY's time and a 200 mV band at OUT2 only, and never read NULL.
- Attempts: a reset switch on SETTLE_2 sampled OUT's 40 to 80 mV step as MS opened; without a dummy,
  MRM's channel charge left 10 to 29 mV on ri_m, which the halves take as long to remove.
- Fix: MRM (NMOS, L 0.15, W 0.84) holds ri_m at OUT while SETTLE_1 is high, and a half-size dummy MRMD,
  driven by the complement, takes back its channel charge; SETTLE_1 opens 17 clocks (161 in slow mode)
  before SETTLE_2. In the chain alone, what SETTLE_2R stores after the 1 us ramp now lies within 0.13 mV
  of what it stores from the DC point at each corner. startup_residual reads 0.19 / 3.98 / 0.14 uV, NULL
  18 / 19 / 18, READY still at 832.25 us (`signoff sim`, 2026-12-25).
- Cost: MRM's drain and the dummy add junction and overlap capacitance on ri_m. gain2_release's injection
  change at fast_hot reads 2.0845 uV against 2.0783 before (listed as unmet); 1 fF from ri_m to ground
  added 0.010 uV to it on the old design (a copy of the bench). Frozen noise reads 5.24 / 5.58 / 5.42 uV
  against 4.97 / 5.28 / 5.24 and the second path's corner 6.09 / 4.43 / 8.95 kHz against 6.17 / 4.47 /
  9.09 (gain2_release, schematic). gain2_loop's high-pass reads 8.1205 Hz at fast_hot, as before. In CI
  of df044f9 the null bench's 20 seeds gave untrimmed nulls up to 52.5 / 44.0 / 42.5 uV against 39.5 /
  24.5 / 48.5 before. A switch that is open while the null is read is not expected to move them by
  20 uV, so the seeds' mismatch draws most likely changed with lw_gain2's netlist (not checked); the residual reads at most 3.0 / 1.5 / 3.5 uV and
  null_drift -1 to +2 uV at fast_hot (0 at tt and slow_cold), both met.
- Also seen: gain2_release's fc_2r comes from .ac at an operating point where Ri's units sit at a Vds
  below 1 pV, and BSIM4 changes their source and drain roles with its sign. The same netlist read 5.38 or
  6.17 kHz at tt as the operating point's reltol changed, so the corner figure is good to about 15 %; all
  three corners stay inside 4 to 10 kHz.
