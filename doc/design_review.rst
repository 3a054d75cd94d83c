Design review table
===================

Each line is a fault found in the design, by the plan's review (DR), by the second review of the plan
(SR) or by the review of the first transistor cut (TR). A line gives the failing case, its severity, the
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
     - headroom_mv (least Vds - Vdsat of tails and cascodes, from the operating point): @DR1@
   * - DR-2
     - A blocker arriving after READY saturates the chain
     - serious
     - lw_cal's overload watch: ones for more than 32 clocks re-settle bbamp and gain2, NULL kept,
       OVERLOAD raised
     - logic bench (passes); decode_blocker (R2) at every corner: @DR2@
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
     - null bench drift_uv (the threshold 530 us after the first): @DR4@
   * - DR-5
     - Noise decides the last bits of the search
     - serious
     - 7 votes a bit and a counting phase of 384 decisions whose last 256 codes are averaged
     - logic bench with 6 codes rms of decision noise: 12 calibrations land at most 0.74 code from the
       null (0.43 rms; 2 codes = 10 uV). noise_uv from the model: not built
   * - DR-6
     - Kickback and switch charge made an offset that the trim span missed
     - serious
     - matched kit R-MIM networks on both slicer inputs; trim span of each side at least the systematic
       offset plus 4 sigma
     - slicer_trim (rows slicer_span_low and slicer_span_high) and the null bench (NULL never at a rail,
       CAL_FAIL never set): @DR6@
   * - DR-7
     - The RF decode benches could not finish in CI
     - serious
     - carrier only over the burst; RF-free calibration; only DOUT, READY and supply currents saved;
       XSPICE's trtol restored and reltol 1e-6 (TR-1, TR-2)
     - rf_slice, a timed 5 us slice of carrier through the whole macro: @DR7@
   * - DR-8
     - The sensitivity budget was worked at 27 C
     - serious
     - budget worked at fast_hot with every term; sinks quieter than M1; bbamp at most 60 nV/rtHz
     - .noise at every corner: @DR8@; the model's sens_fast_mv is not built
   * - DR-9
     - The listening power missed the logic
     - moderate
     - an always-on overload counter only; the listen bench counts every supply pin and IBIAS
     - listen at tt: @DR9@ without the logic, which d_cosim does not power; the logic as kit cells is
       not built
   * - DR-10
     - Simulator error against uV figures
     - moderate
     - gmin 1e-15, vntol 0.1 uV; RF benches at reltol 1e-6 (TR-2)
     - det_blocker_fine repeats det_blocker with the step halved, reltol 1e-7 and gmin x10: @DR10@
   * - DR-11
     - The planted circuit fault could not fail its row
     - moderate
     - the fault is the bbamp's SETTLE_1 switch never closing, which startup.ready_us catches
     - fault bbamp_settle_open: @DR11@
   * - DR-12
     - The bbamp could ring while SETTLE_1 is closed
     - serious
     - the slow load held while SETTLE_1 is closed
     - bbamp_loop pm_settle_deg (own row, at least 45 deg): @DR12@
   * - DR-13
     - The exponential model overstates the shift at IC 0.1
     - minor
     - IC of M1 at most 0.05 at every corner
     - det_op ic (row det_inversion, at most 0.05): @DR13@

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
     - logic bench: runs of 16 and 23 ones do not trip it (passes). Decodes at 10 and 36 mV peak: not
       built
   * - SR-2
     - A blocker leaving leaves the chain stuck low, indistinguishable from idle
     - serious
     - after 1024 zeros (10240 slow) lw_cal probes 16 codes below NULL for 9 decisions and re-settles a
       chain that answers mostly zeros
     - logic bench: an idle chain passes, a stuck one is re-settled (passes). A transistor run of a
       blocker leaving: not built
   * - SR-3
     - Baseline wander over a 32-bit slow-mode packet (6.4 ms)
     - serious
     - each stage's high-pass corner at most 2.5 Hz (a time constant of ten packets)
     - bbamp_loop and gain2_loop hp_hz: @SR3@
   * - SR-4
     - Opening SETTLE_2 freezes chain noise into the null
     - moderate
     - SETTLE_2 opened in two steps through an intermediate resistance
     - not built
   * - SR-5
     - The two-code counting phase cannot repair a search misled by noise
     - serious
     - an up/down accumulator moves the code by one for every 8 net decisions over 384 decisions, and
       the last 256 codes are averaged
     - logic bench: 0.43 code rms, 0.74 worst over 12 noisy calibrations (passes)

Review of the first transistor cut
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 34

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, latest result
@TR@
