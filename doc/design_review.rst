Design review table
===================

Each line is a fault found in the design, by the plan's review (DR), by the second review of the plan
(SR), by the review of the first transistor cut (TR) or by the review of the two-step SETTLE_2 plan (TS). A line gives the failing case, its severity, the
fix or the reason for none, and the test or run that covers it with that run's latest result. Severity
is *serious* where the macro misses a row or its function, *moderate* where a margin or a figure's
trust is lost, and *minor* otherwise. Figures come from the schematic unless a line says extracted,
model or logic bench. Every open line also stands in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 34

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, latest result
   * - DR-1
     - PMOS input pairs without headroom at slow_cold
     - serious
     - lvt PMOS pair in lw_bbamp, NMOS pair in lw_gain2, wide-swing cascodes in lw_bias
     - headroom_mv (least Vds - Vdsat of tails and cascodes, from the operating point): det_op 83.1 / 83.6 / 79.0 mV (sinks at L 16 um) and gain2_loop 122.4 / 123.6 / 123.5 mV at tt / slow_cold / fast_hot (schematic); bbamp headroom 63.9 / 66.8 / 60.2 mV (bbamp_loop, schematic, before bbamp_op took it over); at the four crossings bbamp_op 60.2 to 66.8 mV and det_op 75.3 to 83.6 mV (doc/corner_crossings.md). Met
   * - DR-2
     - A blocker arriving after READY saturates the chain
     - serious
     - lw_cal's overload watch: ones for more than 32 clocks re-settle bbamp and gain2, NULL kept,
       OVERLOAD raised
     - logic bench (passes); decode_blocker (R2): 0 bit errors at tt, slow_cold and fast_hot, each run to its end outside CI (about 125 CPU-minutes a corner); CI stops it at 2 minutes (listed)
   * - DR-3
     - A SPEED change re-ran the search on a live input
     - serious
     - NULL and TRIM kept, DOUT gated for the new speed's settling only
     - logic bench toggles SPEED mid-search and after READY (passes); speed_toggle at tt (lw_cal in
       d_cosim): NULL 27 before and after, READY low for 802.5 us (640 slow clocks), DOUT at 0 meanwhile
   * - DR-4
     - One SETTLE line released everything at once
     - serious
     - SETTLE_DET, SETTLE_1, SETTLE_2 released in order; dummy-compensated switches
     - null_drift row, at most 5 uV either way over 4 seeds a corner: the threshold at the search's code read again 500 us after the first, with the clock running as while listening (null_drift in CI, extracted): 0 uV on every seed at tt and slow_cold and 0 to +2 uV at fast_hot (CI of 8c947e7); the null bench of 335e947 read 0 uV at tt and slow_cold and -2 to +3 uV at fast_hot over 20 seeds a corner, 1 uV resolution
   * - DR-5
     - Noise decides the last bits of the search
     - serious
     - 7 votes a bit and a counting phase of 384 decisions whose last 256 codes are averaged
     - logic bench with 6 codes rms of decision noise: 12 calibrations land at most 0.74 code from the
       null (0.43 rms; 2 codes = 10 uV). noise_uv, the model's spread 1.25 sigma/sqrt(N_eff) over the 256
       averaged decisions: 6.5 / 6.2 / 6.8 uV at tt / slow_cold / fast_hot (model, extracted core, bench model)
   * - DR-6
     - Kickback and switch charge made an offset that the trim span missed
     - serious
     - matched kit R-MIM networks on both slicer inputs; trim span of each side at least the systematic
       offset plus 4 sigma
     - slicer_trim (rows slicer_span_low and slicer_span_high) and the null bench (NULL never at a rail,
       CAL_FAIL never set): slicer_trim: threshold at code 0 at most -30.9 mV, at code 63 at least 92.2 mV over the corners and crossings; null over 20 seeds a corner: NULL 15 to 23, never at a rail (CI, 2026-12-23)
   * - DR-7
     - The RF decode benches could not finish in CI
     - serious
     - carrier only over the burst; RF-free calibration; only DOUT, READY and supply currents saved;
       XSPICE's trtol restored and reltol 1e-6 (TR-1, TR-2)
     - rf_slice, a timed 5 us slice of carrier through the whole macro: 108 s at tt before and 74.6 s after the fixes of TR-1 and TR-2 on a machine three times as loaded (both schematic); not yet at the aim of 6 s a microsecond (listed)
   * - DR-8
     - The sensitivity budget was worked at 27 C
     - serious
     - budget worked at fast_hot with every term; sinks quieter than M1; bbamp at most 60 nV/rtHz
     - .noise at every corner: det_op noise_nv 67.6 / 61.4 / 77.4 nV/rtHz (detector pair and sinks, schematic); bbamp_loop noise_nv 51.4 / 47.4 / 57.6 nV/rtHz at tt / slow_cold / fast_hot with lw_bbamp extracted and its tail at 2.0 uA, against 60; the model's contribution table and sens_fast_mv: 4.15 / 3.67 / 4.87 mV at tt / slow_cold / fast_hot against 5.0 (model, extracted core, bench model, `signoff sim` on 2026-12-24), after the sinks went to L 16 um and the followers to 0.48 uA (doc/failures.md). Met, by 0.13 mV at fast_hot
   * - DR-9
     - The listening power missed the logic
     - moderate
     - nested clock gates leave 2 of lw_cal's 111 registers on the ungated clock while listening; the
       listen bench counts every supply pin and IBIAS
     - listen at tt: 7.84 uW without the logic with the bbamp at 2.1 uA (7.66 uW at 2.0 uA, 7.33 uW before the followers went to 0.48 uA), which d_cosim does not power; the flow's listening
       estimate of the logic 0.51 uW with a quiet pin, against the plan's 0.18 uW and 7.86 uW ungated
       (OpenSTA, the run counter's bits and the gated clocks at their listening rates, not a transistor
       figure; flow bench in CI, 2026-12-24); the routed logic as kit cells in the macro (make logic-cells) did not finish a 20 us slice
       of start-up in signoff's 60 minutes (about 57 CPU-minutes) at tt, where the same slice with
       d_cosim takes 12 s of CPU (listed)
   * - DR-10
     - Simulator error against uV figures
     - moderate
     - gmin 1e-15, vntol 0.1 uV; RF benches at reltol 1e-6 (TR-2)
     - det_blocker_fine repeats det_blocker with the step halved, reltol 1e-7 and gmin x10: not rerun on this design. The study of doc/failures.md (det_blocker, tt, lw_bbamp as the load) found the RF figures erratic at reltol 2e-6 to 3e-6 (205 to 243 uV) and within 1 % at 1e-6 whatever the step (215.5 to 217.7 uV), so every RF bench runs at 1e-6. The model bench's transients repeated by hand at tt (extracted) with the step halved, reltol 1e-7 and gmin 1e-14: shift 148.61 against 148.46 uV (0.1 %)
   * - DR-11
     - The planted circuit fault could not fail its row
     - moderate
     - the fault is the bbamp's SETTLE_1 switch never closing, which startup.ready_us catches
     - fault bbamp_settle_open: the fault now ties the gate of lw_gain2's settle switch to VDDA (lw_bbamp is simulated from its layout, which a schematic patch does not reach): startup.ready_us 1100 us at tt against 731 without it, limit 1000
   * - DR-12
     - The bbamp could ring while SETTLE_1 is closed
     - serious
     - the slow load held while SETTLE_1 is closed
     - bbamp_loop pm_settle_deg (own row, at least 45 deg): pm_settle_deg 83.5 / 83.6 deg at tt / fast_hot with lw_bbamp extracted, at least 80.6 at the crossings. Met
   * - DR-13
     - The exponential model overstates the shift at IC 0.1
     - minor
     - IC of M1 at most 0.05 at every corner
     - det_op ic (row det_inversion, at most 0.05): ic 0.028 / 0.036 / 0.022 (tt / slow_cold / fast_hot, leanwake_op, schematic, followers at 0.48 uA); the model bench prints Id/gm 38.5 / 35.3 / 43.6 mV and (gm/gm')/(Id/gm) 1.023 / 1.026 / 1.019 (extracted). Met

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 34

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, latest result
   * - SR-1
     - The overload watch tripped on strong wanted signals (a 10 mV burst stretches a double run to
       about 18 clocks)
     - serious
     - the watch trips after 32 clocks of ones (320 in slow mode)
     - logic bench: runs of 16 and 23 ones do not trip it (passes). decode_strong (1001 at 10 mV, then
       at 36 mV peak, tt, extracted core, make decode-strong on 2026-12-24): 0 bit errors in both
       patterns and no overload trip, 57 CPU-minutes, outside CI
   * - SR-2
     - A blocker leaving leaves the chain stuck low, indistinguishable from idle
     - serious
     - after 1024 zeros (10240 slow) lw_cal probes 16 codes below NULL for 9 decisions and re-settles a
       chain that answers mostly zeros
     - logic bench: an idle chain passes, a stuck one is re-settled (passes). Transistors
       (decode_blocker_leaving at tt, `make decode-leaving` on commit 12efdc9, extracted core, 164 CPU-minutes, outside CI, 2026-12-24): the 36 mV blocker trips the overload watch 42.2 us after it arrives and READY returns
       87.2 us after it; the blocker leaves 12.8 us later and out2 sits 257.5 mV below VCM2; the probe
       1280 us after READY re-settles the chain, READY returns 56.3 us later, and the 6 mV pattern then
       decodes with 0 bit errors
   * - SR-3
     - Baseline wander over a 32-bit slow-mode packet (6.4 ms)
     - serious
     - each stage's high-pass corner at most 2.5 Hz (a time constant of ten packets)
     - bbamp_loop and gain2_loop hp_hz: bbamp 0.014 Hz at tt and 1.27 Hz at fast_hot with lw_bbamp extracted (met); gain2 0.118 / 0.046 / 8.12 Hz at tt / slow_cold / fast_hot (schematic, with the two-step release's switch in the same diffusion strip): unmet at 70 C (TR-6)
   * - SR-4
     - Opening SETTLE_2 freezes chain noise into the null
     - moderate
     - SETTLE_2 opened in two steps: a second path across Cf2 (switch MR with a half-size dummy, and Ri of
       two halves of 8 lvt units W 0.42 L 8 um biased by a 14-unit replica at about 2 nA) stays closed for
       T_2R = 80 clocks after SETTLE_2 opens, at calibration and at every re-settle; the plan's review is
       TS-1 to TS-8
     - gain2_release (schematic, CI of df044f9 at tt / slow_cold / fast_hot on 2026-12-25, with a seeded
       noise table): OUT1's noise frozen by the release falls from 16.4 / 16.6 / 16.2 uV rms in one step to
       5.24 / 5.58 / 5.42 uV in two steps, detector-referred over eight releases (gain2_frozen_noise and
       gain2_frozen_ratio met). In CI of 46f7dd4 the deck still used trnoise, which can't be seeded, and read
       8.02 uV at tt (doc/failures.md). The OTA's own noise and kT/C are not in the transient. Start-up at tt 832.25 us
       with every output settled (startup)
   * - SR-5
     - The two-code counting phase cannot repair a search misled by noise
     - serious
     - an up/down accumulator moves the code by one for every 8 net decisions over 384 decisions, and
       the last 256 codes are averaged
     - logic bench: 0.43 code rms, 0.74 worst over 12 noisy calibrations (passes)

Review of the first transistor cut
----------------------------------

TR-1 to TR-11 were found in the first cut's figures; TR-12 to TR-16 are the review, by reading, of the
changes those fixes made to the plan (the feedback DC path, the bbamp's sinks, sense pin and load, the
logic's glue, the planted fault). That review was made after the changes were built.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 34

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, latest result
   * - TR-1
     - The whole-macro RF transient cost about 25 s of CPU a microsecond of carrier, so R2 could not run in CI
     - serious
     - XSPICE devices make ngspice cut trtol from 7 to 1, doubling the time points; set xtrtol=7 for every simulation. KLU was tried and dropped (it stopped transients)
     - rf_slice at tt: 108 s for 5 us before, 74.6 s after on a machine three times as loaded (about 15 s a microsecond); the aim of 6 s is not reached (listed as rf_slice_cost)
   * - TR-2
     - The decode benches' reltol of 3e-6 overstated the detector's conversion by up to 12 %
     - serious
     - RF benches at reltol 1e-6, where the figure holds within 1 % whatever the step
     - det_blocker at tt with the decode benches' settings: 243.2 uV at 3e-6, 216.6 uV at 1e-6, against 217.7 uV with det_blocker's own (doc/failures.md)
   * - TR-3
     - decode_6mv at fast_hot decoded 10x1: det_out - rep_out kept a step after each burst
     - serious
     - none in the circuit: the step is numerical (reltol 3e-6 with lw_bbamp as the load); RF benches at reltol 1e-6 (TR-2); det_pump holds the pair's own step at 5 uV
     - det_pump: 0.032 / 0.025 / 0.112 uV after three bursts (tt / slow_cold / fast_hot, schematic); decode_corners: 0 bit errors at slow_cold and fast_hot (CI, extracted). Met
   * - TR-4
     - R3 at slow_cold had no DC point: the bench took it with SETTLE_DET low
     - serious
     - the operating point is taken with SETTLE_DET high, as the logic holds it from reset; a 300 us transient fallback where gmin and source stepping fail
     - det_blocker at slow_cold with lw_detpair and lw_bbamp extracted: -0.38 dB with the L 16 um sinks (-0.31 dB with L 8 um), limit -3. Met
   * - TR-5
     - Every whole-macro deck took its DC point from ngspice's transient fallback, with every SETTLE line open
     - moderate
     - the logic's glue inverts the lines whose reset level is high and their bridges invert them back, so the DC point is the reset state; the harness holds the slicer's output latch at DOUT low
     - dc_probe, a 2 us copy of decode_6mv, at tt, slow_cold and fast_hot: the DC point converges by true gmin stepping with no transient op, every SETTLE line high and the slicer's output latch held at DOUT low by the harness's .ic (it sat at its metastable balance without it); no run log of CI on e091e0b printed "Transient op started". With the two-step release (CI of 46f7dd4) decode_6mv and decode_blocker at slow_cold again reach it only by the transient fallback (the latch is still held by the .ic, and the decode passes there); nodesets on Ri's nodes did not help, and the cause is not found (listed as macro_dc_slow_cold)
   * - TR-6
     - At fast_hot gain2's 52 Hz high-pass corner moves a 32-bit slow packet's baseline by 0.44 of the step
     - serious
     - the pseudo-resistors removed in lw_bbamp and lw_gain2; the settle switch's drain diode is the only DC path
     - bbamp met (SR-3); gain2 10.6 Hz at fast_hot and 7.5 to 11.0 Hz at the hot crossings after six attempts (listed); the sixth reached 1.80 Hz but multiplied gain2's offset by 4.5 at DC and was not kept. With SR-4's switch drawn in the same strip and the drain perimeters split, 8.12 Hz at fast_hot (gain2_loop, 2026-12-24); the crossings were not re-run
   * - TR-7
     - bbamp noise 67 nV/rtHz at fast_hot against 60
     - moderate
     - folding sinks W 0.7 um with VCM1 raised by a three-unit diode; then a tail of 2.0 uA with the load sources at 50 nA and the load bank resized
     - 59.2 nV/rtHz on the schematic, 61.2 extracted at fast_hot after the sinks; 57.6 extracted at fast_hot and 57.7 at the worst crossing after the tail (bbamp_loop, `signoff sim` on 2026-12-24). Met
   * - TR-8
     - SR-4 was left open: SETTLE_2 stores instantaneous noise in the null
     - moderate
     - SETTLE_2R (SR-4)
     - as SR-4
   * - TR-9
     - Loop gain and device-parameter figures could not be read from the flat extracted blocks
     - moderate
     - a sense pin FB on lw_bbamp and a Middlebrook probe between OUT and FB; device-parameter rows judged on the schematic (leanwake_op.toml)
     - bbamp_loop pm_fast 100.6 / 101.0 deg (tt / fast_hot, extracted); the new probe and the old one agree to 0.01 deg on the schematic
   * - TR-10
     - The extracted lw_bbamp reached 69 to 78 kHz in fast mode against 80 to 120
     - serious
     - fast load cut from 10.4 x 10.4 to 5 x 5 um; Cin1 turned with its bottom plates on the driven inputs
     - bbamp_loop bw_fast_khz 99.0 / 105.8 kHz at tt / fast_hot, 84.1 to 115.3 at the crossings, extracted. Met
   * - TR-11
     - The corner crossings had not been run
     - moderate
     - run once with each block's shortest bench (make crossings)
     - doc/corner_crossings.md: every block works; gain2's high-pass and the bbamp's noise at ff 1.62 V 70 C are missed as at fast_hot
   * - TR-12
     - A blocker edge after READY drives each stage the slow way; with only a junction across Cf the stage drifts back at Is/Cf, tens of seconds
     - serious
     - none needed while the overload watch re-settles the chain on a blocker's arrival (DR-2) and the deafness probe on its leaving (SR-2): the settle switches reset the nodes
     - decode_blocker at every corner (R2, arrival); decode_blocker_leaving at tt outside CI (leaving, 0 bit errors after the probe's re-settle)
   * - TR-13
     - The planted gain2 fault might not fail the start-up row if the DC point already has out2 at its reset level
     - moderate
     - none: startup ramps the supplies from 0 V, so the open switch leaves out2 to recover through the junction
     - startup.ready_us 1100 us with the fault against 731 us without it at tt. Does not break
   * - TR-14
     - Release pedestals (charge injection, kT/C) leak off the floating nodes over 15 ms to 57 s after the trim; gain2's kT/C alone is about 4.4 uV rms at the detector
     - moderate
     - none yet
     - null_drift reads the threshold only 500 us after the first; a model estimate of the long drift is not built (listed as pedestal_drift)
   * - TR-15
     - The quoted high-pass corners would not hold at ngspice's default gmin of 1e-12 S
     - minor
     - none needed: every deck runs at gmin 1e-15 ([spice] options of every configuration)
     - bbamp_loop and gain2_loop print op_gmin 1e-15 at every corner. Does not break
   * - TR-16
     - The extracted bbamp noise exceeds its 60 nV/rtHz budget by 1.2 nV at fast_hot
     - minor
     - the tail of lw_bbamp at 2.0 uA with its load sources at 50 nA (doc/failures.md)
     - 57.6 nV/rtHz at fast_hot extracted; the model bench (R4): the bbamp is 14.5 / 16.5 uV rms of 33.0 / 34.6 uV at tt / fast_hot, and R4 is met at fast_hot by 0.13 mV

Review of the two-step SETTLE_2 plan
------------------------------------

The plan for SR-4 adds a pin SETTLE_2R to lw_gain2 and lw_cal. A second path across Cf2, a switch MR in
series with a weak-inversion resistance Ri near 1 Gohm, stays closed for T_2R clocks after SETTLE_2
opens, so that what is frozen is OUT1's noise low-passed at Ri*Cf2 instead of its full bandwidth. The
plan was reviewed against the specification alone before any of it was built, and the failing cases
give the review's hand estimates. The fix and test columns give what was built and run. The gain2_release
figures are from the schematic, CI of df044f9 (2026-12-25) at tt, slow_cold and fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 34

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test
   * - TS-1
     - The frozen sample is 20 to 24 uV rms at the detector (55 nV/rtHz over 80 to 120 kHz), about 65 uV at 3 sigma against a half-eye near 92 uV at 5 mV peak, and it lasts R_leak*Cf2 (17 ms at fast_hot, seconds when cold); no row catches it because R5 is read after calibration and the transients are noiseless
     - moderate
     - a project row, marked as an estimate, on the offset frozen at a re-settle
     - gain2_release: a transient with OUT1's noise (2.2 uV/rtHz to 100 kHz) at gain2's input, eight releases,
       5.24 / 5.58 / 5.42 uV rms detector-referred at tt / slow_cold / fast_hot against the row's 8 uV
       (met). White noise through the 6.09 kHz corner gives 5.4 uV at tt.
       The model's integration of CI's .noise of OUT1, which would add the OTA's own noise, is not built
   * - TS-2
     - The plan's 3x gain holds for white noise only: at fc = 10 kHz the frozen sample is still 6.9 uV rms; with a 5 kHz flicker corner the gain is 2x
     - moderate
     - fc near 5 kHz (Ri about 2 Gohm, tau 34 us) chosen from the integral, T_2R of about 3 tau (80 clocks, start-up near 830 us)
     - gain2_release fc_2r_khz 6.09 / 4.43 / 8.95 kHz (row gain2_release_corner, 4 to 10 kHz, met); one step
       over two steps 3.1 / 3.0 / 3.0 (row gain2_frozen_ratio, at least 2, met)
   * - TS-3
     - MR's charge injection, about 0.5 fC with no dummy, is 30 mV at OUT2 (70 uV at the detector); NULL absorbs it only if every re-settle repeats calibration's sequence and levels
     - serious
     - both release steps at calibration and at every re-settle, a half-size dummy on MR, MR placed at the input node
     - gain2_release: MR's release step is -4.32 / -2.00 / -7.11 uV detector-referred, and it changes by
       1.83 / 1.63 / 2.08 uV when OUT1 moves by 5 mV (row gain2_release_injection, at most 2 uV: unmet at
       fast_hot, listed); the logic bench checks both steps at calibration and at each re-settle kind. The
       whole-macro case (calibrate quiet, re-settle with the 36 mV blocker) is not run
   * - TS-4
     - A single weak-inversion Ri rectifies: its mean current is zero at sigma^2/(2 UT), 1.6 mV at OUT2 for 9 mV rms (3.8 uV at the detector), and differs between a quiet calibration and a noisy re-settle
     - moderate
     - a symmetric back-to-back pseudo-resistor, or a stack of k devices
     - Ri is built as two halves that meet source to source with their n-well on the middle node. Its
       gates follow OUT through the replica, not the middle node, so the cancellation is partial. The tone
       is not run
   * - TS-5
     - MR's and Ri's junctions add leakage to gain2's input node, whose high-pass row already fails at fast_hot
     - moderate
     - MR shares its drain with MS, Ri sits beyond MR so that its junctions never touch the input node
     - MR and its dummy share one diffusion strip with MS and MD, every input-node diffusion between two
       gates, its field edges split so that each drain perimeter exceeds the width (doc/failures.md):
       gain2_highpass 8.12 Hz at fast_hot against 10.6 before; 0.118 and 0.046 Hz at tt and slow_cold at the
       bench's gmin of 1e-15 S, which now sits across six terminals of the node (0.066 and 0.0019 Hz at gmin
       1e-18 and 1e-17, lower than before)
   * - TS-6
     - Ri follows UT/I, so tau spreads by 30 to 50 % over corners; in slow mode fc equals the bandwidth and a 10x T_2R would blank reception for 800 us
     - moderate
     - T_2R sized for 3 tau at the slowest corner, kept at a fixed count (not scaled) in slow mode or skipped there
     - gain2_release fc_2r_khz at every corner (as TS-2); T_2R is 80 clocks in both speeds, and the logic
       bench checks the release in each mode
   * - TS-7
     - Ri's gate and middle node charge only through weak-inversion channels, so the first release after power-up stored 45 mV at OUT2
     - major
     - MRM resets the middle node while SETTLE_1 is high
     - startup_residual 0.19 / 3.98 / 0.14 uV at tt / slow_cold / fast_hot, 102.2 / 128.1 / 13.4 before
   * - TS-8
     - The logic needs guards: SETTLE_2R asserted whenever SETTLE_2 is and released after it, an overload during T_2R restarts the sequence, the release away from the slicer's evaluating edge
     - minor
     - in lw_cal
     - logic bench (102 cases): SETTLE_2R closed whenever SETTLE_2 is, released 81 falling edges after it
       in both speeds and at each re-settle kind, 32 ones in T_2R keep the release and 33 restart it once. In
       slow mode the watch's 321 ones can't fit in T_2R's 81 clocks, so the restart can't occur there

