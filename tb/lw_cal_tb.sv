`timescale 1ns/1ps
module lw_cal_tb;
    logic clk = 1'b0, rst_n = 1'b0, speed = 1'b1, d = 1'b0;
    logic [5:0] margin = 6'd12;
    wire  [5:0] trim, null_code;
    wire settle_det, settle_1, settle_2, settle_2r, speed_f, ready, cal_fail, overload, dout;
    localparam int T_2R = 80;

    lw_cal #(.T_2R(T_2R)) dut (.clk, .rst_n, .speed, .margin, .d, .trim, .settle_det, .settle_1, .settle_2,
                               .settle_2r, .speed_f, .ready, .cal_fail, .overload, .null_code, .dout);

    wire [5:0] ref_trim, ref_null_code;
    wire ref_settle_det, ref_settle_1, ref_settle_2, ref_settle_2r, ref_speed_f, ref_ready, ref_cal_fail, ref_overload,
         ref_dout;

    lw_cal_ref #(.T_2R(T_2R)) model (.clk, .rst_n, .speed, .margin, .d, .trim(ref_trim), .settle_det(ref_settle_det),
                      .settle_1(ref_settle_1), .settle_2(ref_settle_2), .settle_2r(ref_settle_2r),
                      .speed_f(ref_speed_f), .ready(ref_ready), .cal_fail(ref_cal_fail), .overload(ref_overload),
                      .null_code(ref_null_code), .dout(ref_dout));

    always #625 clk = ~clk;  // 800 kHz

    int failures = 0, cases = 0, unknown = 0, mismatches = 0;
    int startup_fast = -1, startup_slow = -1;  // clocks from RST_N release to READY
    bit compare_on = 1'b0;     // set once the first reset has been checked
    // chain model: a trial at code c decides 1 when null_pos + noise > c (noise in codes, 6 is DR-5's 30 uV)
    real null_pos = 20.3, sigma_lsb = 0.0;
    int  force_d = -1;        // -1: the model decides; 0 or 1: d held there
    int  seed = 12345;

    // The slicer decides on the rising edge with the code that lw_cal set at the falling edge before.
    always @(posedge clk) begin
        real noise;
        noise = (sigma_lsb > 0.0) ? sigma_lsb * $dist_normal(seed, 0, 1000) / 1000.0 : 0.0;
        if (force_d >= 0) d <= force_d[0];
        else d <= (null_pos + noise > real'(trim));
    end

    // every output against the reference model, half a clock after lw_cal's edge
    always @(posedge clk) begin
        if (compare_on && {trim, null_code, settle_det, settle_1, settle_2, settle_2r, speed_f, ready, cal_fail, overload,
                           dout} !==
            {ref_trim, ref_null_code, ref_settle_det, ref_settle_1, ref_settle_2, ref_settle_2r, ref_speed_f, ref_ready,
             ref_cal_fail, ref_overload, ref_dout}) begin
            mismatches++;
            failures++;
            if (mismatches <= 10)
                $display("FAIL model mismatch at t %0t: trim %0d/%0d null %0d/%0d settles %b%b%b%b/%b%b%b%b speed_f %b/%b ready %b/%b cal_fail %b/%b overload %b/%b dout %b/%b",
                         $time, trim, ref_trim, null_code, ref_null_code, settle_det, settle_1, settle_2, settle_2r,
                         ref_settle_det, ref_settle_1, ref_settle_2, ref_settle_2r, speed_f, ref_speed_f, ready,
                         ref_ready, cal_fail, ref_cal_fail, overload, ref_overload, dout, ref_dout);
        end
    end

    // SETTLE_2R against SETTLE_2 at every clock: closed whenever SETTLE_2 is, released T_2R clocks after it
    int open_2r_violations = 0, releases = 0, release_errors = 0, restarts = 0, since_2 = -1;
    bit last_2 = 1'b1, last_2r = 1'b1;
    always @(posedge clk) begin
        if (compare_on && settle_2 === 1'b1 && settle_2r !== 1'b1) begin
            open_2r_violations++;
            failures++;
            if (open_2r_violations <= 10) $display("FAIL SETTLE_2R open while SETTLE_2 is closed at t %0t", $time);
        end
        if (!settle_2 && last_2) since_2 = 0;
        else if (since_2 >= 0) since_2++;
        if (rst_n && settle_2 && !last_2 && last_2r) restarts++;
        if (!settle_2r && last_2r) begin
            releases++;
            if (since_2 != T_2R + 1) begin
                release_errors++;
                failures++;
                $display("FAIL SETTLE_2R released %0d edges after SETTLE_2, not %0d, at t %0t",
                         since_2, T_2R + 1, $time);
            end
        end
        if (settle_2) since_2 = -1;
        last_2 = settle_2;
        last_2r = settle_2r;
    end

    // the gated clocks' edges, for the check that they stop while listening
    int sequence_edges = 0, run_edges = 0;
    always @(posedge dut.sequence_clk) sequence_edges++;
    always @(posedge dut.run_clk) run_edges++;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s (null_pos %0.2f, NULL %0d, TRIM %0d, t %0t)", what, null_pos, null_code, trim, $time);
        end
    endtask

    task automatic check_known(input string when);
        if ((^{trim, null_code, settle_det, settle_1, settle_2, settle_2r, speed_f, ready, cal_fail, overload, dout}) === 1'bx) begin
            unknown++;
            $display("FAIL unknown output %s: trim %b null %b settles %b%b%b%b speed_f %b ready %b cal_fail %b overload %b dout %b",
                     when, trim, null_code, settle_det, settle_1, settle_2, settle_2r, speed_f, ready, cal_fail, overload,
                     dout);
        end
    endtask

    task automatic do_reset();
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        check_known("in reset");
        check(trim == 6'd63 && settle_det && settle_1 && settle_2 && settle_2r && !ready && !dout, "reset values");
        compare_on = 1'b1;
        @(posedge clk) rst_n = 1'b1;
    endtask

    task automatic wait_ready(input int limit, output bit ok);
        int n = 0;
        ok = 1'b0;
        while (n < limit) begin
            @(posedge clk);
            n++;
            if (ready) begin ok = 1'b1; return; end
        end
    endtask

    // One calibration at a given null; checks NULL, TRIM, CAL_FAIL, and the settle order.
    task automatic calibrate(input real where, input real sigma, input real tolerance, output real err);
        bit ok;
        int rel_det = -1, rel_1 = -1, rel_2 = -1, rel_2r = -1, n = 0;
        int expect_trim;
        null_pos = where;
        sigma_lsb = sigma;
        force_d = -1;
        do_reset();
        while (!ready && n < 2000) begin
            @(posedge clk);
            n++;
            if (!settle_det && rel_det < 0) rel_det = n;
            if (!settle_1 && rel_1 < 0) rel_1 = n;
            if (!settle_2 && rel_2 < 0) rel_2 = n;
            if (!settle_2r && rel_2r < 0) rel_2r = n;
            if (dout) check(0, "DOUT high before READY");
        end
        cases++;
        check(ready, "READY within 2000 clocks");
        check(rel_det > 0 && rel_1 > rel_det && rel_2 > rel_1 && rel_2r > rel_2,
              "SETTLE_DET, SETTLE_1, SETTLE_2, SETTLE_2R released in order");
        check(rel_2r - rel_2 == T_2R + 1,
              "SETTLE_2R released T_2R clocks after SETTLE_2 at calibration, either speed");
        if (speed && startup_fast < 0) startup_fast = n;
        if (!speed && startup_slow < 0) startup_slow = n;
        if (speed) check(n * 1.25 <= 800.0, "RST_N release to READY within 800 us in fast mode");
        err = real'(null_code) - where;
        check(err <= tolerance && err >= -tolerance, $sformatf("NULL within %0.1f codes", tolerance));
        @(posedge clk);
        expect_trim = (null_code + margin > 63) ? 63 : null_code + margin;
        check(trim == expect_trim, "TRIM = NULL + MARGIN, clipped at 63");
        check(cal_fail == (null_code == 0 || null_code == 63 || null_code + margin >= 63), "CAL_FAIL at a rail");
        check_known("after READY");
    endtask

    task automatic wait_settle_2_open();
        do begin @(negedge clk); #1; end while (settle_2);
    endtask

    // From READY: a blocker starts a re-settle, then a run of ones begins as SETTLE_2 opens. Returns the
    // restarts of the re-settle and the clocks from SETTLE_2 opening to READY (-1 if READY never returned).
    task automatic release_with_run(input int ones, output int restarted, output int clocks);
        int first;
        force_d = 1;
        while (!settle_1) @(posedge clk);
        force_d = -1;
        first = restarts;
        wait_settle_2_open();
        force_d = 1;
        clocks = 0;
        while (!ready && clocks < 4000) begin
            @(negedge clk); #1;
            clocks++;
            if (clocks == ones) force_d = -1;
        end
        force_d = -1;
        restarted = restarts - first;
        if (!ready) clocks = -1;
    endtask

    initial begin
        real err, worst, sum2;
        bit ok;
        int n_noisy;
        // Noiseless: every null code, a fraction off the grid (0.3, then 0.7 for a second pass on some).
        for (int c = 0; c < 64; c++) begin
            calibrate(c + ((c % 2) ? 0.7 : 0.3) - 0.5, 0.0, 1.0, err);
        end
        // DR-5 and the second review's case 5: noise of 6 codes rms. The residual spread is printed;
        // each case must land within 2 codes (10 uV at 5 uV a code).
        worst = 0.0; sum2 = 0.0; n_noisy = 0;
        for (int k = 0; k < 12; k++) begin
            calibrate(14.0 + 2.37 * k, 6.0, 2.0, err);
            worst = (err > worst) ? err : ((-err > worst) ? -err : worst);
            sum2 += err * err;
            n_noisy++;
        end
        $display("noisy_rms_codes = %0.3f", $sqrt(sum2 / n_noisy));
        $display("noisy_worst_codes = %0.3f", worst);

        // SPEED toggled in the middle of the search: NULL unchanged, the search not restarted by it.
        null_pos = 30.4; sigma_lsb = 0.0; force_d = -1;
        do_reset();
        repeat (150) @(posedge clk);
        speed = 1'b0;
        wait_ready(4000, ok);
        cases++;
        check(ok && (null_code == 30 || null_code == 31), "SPEED toggled mid-search: NULL found");
        // DR-3: SPEED toggled after READY keeps NULL, READY drops for the settling only.
        begin
            logic [5:0] kept;
            int gated = 0;
            kept = null_code;
            speed = 1'b1;
            repeat (4) @(posedge clk);
            while (!ready && gated < 2000) begin @(posedge clk); gated++; if (dout) check(0, "DOUT gated while SPEED settles"); end
            cases++;
            check(ready && null_code == kept, "SPEED change after READY keeps NULL");
            check(gated <= 70, "SPEED change gates DOUT only for the fast settling");
        end

        // DR-2 and the second review's case 1: legal runs of ones never trip the watch.
        null_pos = 25.5; force_d = -1;
        do_reset();
        wait_ready(2000, ok);
        cases++;
        @(posedge clk);
        sequence_edges = 0; run_edges = 0;
        force_d = 1; repeat (16) @(posedge clk); force_d = 0; repeat (16) @(posedge clk);
        force_d = 1; repeat (23) @(posedge clk); force_d = 0; repeat (8) @(posedge clk);  // a 10 mV burst's stretched run
        force_d = -1;
        check(ready && !overload, "legal runs of 16 and 23 ones do not trip the overload watch");
        // four changes of decision and three carries out of the run counter's low bits
        check(sequence_edges == 0 && run_edges <= 8,
              $sformatf("gated clocks while listening: %0d sequence and %0d run counter edges in 63 clocks",
                        sequence_edges, run_edges));
        // A blocker arriving: ones for good. The watch re-settles, keeps NULL, raises OVERLOAD.
        begin
            logic [5:0] kept;
            bit went_low = 0, closed = 0;
            int n = 0;
            int released;
            kept = null_code;
            released = releases;
            cases++;
            force_d = 1;
            while (n < 300) begin
                @(posedge clk); n++;
                if (!ready) went_low = 1;
                if (settle_1 && settle_2) closed = 1;
                if (went_low && n > 60) force_d = -1;
                if (went_low && ready) break;
            end
            check(went_low && closed && overload, "a run of ones past 32 clocks re-settles and raises OVERLOAD");
            check(ready && null_code == kept, "the re-settle returns to READY with NULL kept");
            check(releases == released + 1 && release_errors == 0,
                  "SETTLE_2R released T_2R clocks after SETTLE_2 at an overload re-settle");
        end
        // The second review's case 2: a blocker leaving leaves the chain stuck low; idle is not.
        begin
            bit resettled = 0;
            int n = 0, released;
            // Idle chain: zeros at the listening code, ones at the probe code. No re-settle.
            do_reset(); force_d = -1; null_pos = 25.5;
            wait_ready(2000, ok);
            cases++;
            n = 0;
            while (n < 1300) begin @(posedge clk); n++; if (settle_1) resettled = 1; end
            check(!resettled && ready, "an idle chain passes the deafness probe");
            // Stuck low: zeros at any code. The probe fails and the chain is re-settled.
            cases++;
            force_d = 0; resettled = 0; n = 0;
            released = releases;
            while (n < 1300) begin @(posedge clk); n++; if (settle_1) resettled = 1; end
            check(resettled && overload, "a chain stuck low is re-settled after the probe");
            check(releases == released + 1 && release_errors == 0,
                  "SETTLE_2R released T_2R clocks after SETTLE_2 at a probe's re-settle");
            force_d = -1;
        end

        // An overload during T_2R: the listening watch's run of 33 ones restarts the re-settle, 32 do not.
        // Ones that last through the repeated release do not restart it again, and READY returns.
        begin
            int restarted, clocks;
            logic [5:0] kept;
            do_reset(); force_d = -1; null_pos = 25.5;
            wait_ready(2000, ok);
            kept = null_code;
            repeat (40) @(posedge clk);
            release_with_run(32, restarted, clocks);
            cases++;
            check(restarted == 0 && clocks == T_2R + 1 + 9 + 1, "32 ones during T_2R do not restart the re-settle");
            repeat (40) @(posedge clk);
            release_with_run(33, restarted, clocks);
            cases++;
            check(restarted == 1 && clocks > 0 && null_code == kept && overload,
                  "33 ones during T_2R restart the re-settle once, NULL kept");
            check(clocks == 33 + 9 + 17 + T_2R + 1 + 9 + 1,
                  $sformatf("the restart repeats the whole release (%0d clocks)", clocks));
            repeat (40) @(posedge clk);
            release_with_run(5000, restarted, clocks);
            cases++;
            check(restarted == 1 && clocks > 0, "ones through both releases: one restart, then READY");
            force_d = -1;
            wait_ready(2000, ok);
            check(ok && release_errors == 0 && open_2r_violations == 0, "SETTLE_2R guards held through the restarts");
        end

        // Slow mode from reset: settle waits ten times longer, the search and the counting phase the same.
        speed = 1'b0;
        repeat (4) @(posedge clk);
        for (int k = 0; k < 3; k++) begin
            calibrate(9.6 + 17.0 * k, 2.0, 2.0, err);
        end

        // MARGIN at both ends and TRIM clipped; a MARGIN change while listening moves TRIM on the next edge.
        speed = 1'b1;
        margin = 6'd0;
        calibrate(40.3, 0.0, 1.0, err);
        margin = 6'd63;
        calibrate(5.3, 0.0, 1.0, err);
        margin = 6'd20;
        repeat (2) @(posedge clk);
        cases++;
        check(trim == null_code + 6'd20 && !cal_fail, "MARGIN change while listening: TRIM = NULL + MARGIN");
        margin = 6'd12;

        // Slow mode: a legal run of 160 ones passes, 321 ones re-settle with the slow waits.
        begin
            bit went_low = 0;
            int n = 0, released;
            null_pos = 22.5; sigma_lsb = 0.0; force_d = -1; speed = 1'b0;
            repeat (4) @(posedge clk);
            do_reset();
            wait_ready(4000, ok);
            cases++;
            force_d = 1; repeat (160) @(posedge clk); force_d = 0; repeat (160) @(posedge clk);
            check(ready && !overload, "slow mode: a run of 160 ones does not trip the overload watch");
            force_d = 1;
            while (n < 2000) begin
                @(posedge clk); n++;
                if (!ready) went_low = 1;
                if (went_low && n > 400) force_d = -1;
                if (went_low && ready) break;
            end
            cases++;
            check(went_low && overload && ready && n > 321 + 160 + T_2R + 80, "slow mode: ones past 320 clocks re-settle with the slow waits");
            check(release_errors == 0 && open_2r_violations == 0,
                  "slow mode: SETTLE_2R released T_2R clocks after SETTLE_2 at an overload re-settle");
            // T_2R is shorter than the slow watch's run, so ones all through it cannot restart the re-settle.
            begin
                int restarted, clocks;
                repeat (40) @(posedge clk);
                release_with_run(T_2R + 1, restarted, clocks);
                cases++;
                check(restarted == 0 && clocks == T_2R + 1 + 81 + 1,
                      "slow mode: ones all through T_2R do not restart");
            end
            // A chain stuck low in slow mode is probed after 10240 zeros and re-settled.
            do_reset(); force_d = -1;
            wait_ready(4000, ok);
            force_d = 0; n = 0; went_low = 0;
            released = releases;
            while (n < 10600) begin @(posedge clk); n++; if (settle_1) went_low = 1; end
            cases++;
            check(went_low && overload, "slow mode: a chain stuck low is re-settled after its probe");
            check(releases == released + 1 && release_errors == 0 && open_2r_violations == 0,
                  "slow mode: SETTLE_2R released T_2R clocks after SETTLE_2 at a probe's re-settle");
            force_d = -1; speed = 1'b1;
        end

        // Reset asserted in the counting phase: outputs at their reset values at once, then a new calibration.
        null_pos = 33.5; force_d = -1;
        do_reset();
        repeat (300) @(posedge clk);
        rst_n = 1'b0;
        #1;
        cases++;
        check(trim == 6'd63 && settle_det && settle_1 && settle_2 && settle_2r && !ready && !dout && null_code == 0,
              "RST_N asserted in the counting phase resets at once");
        check_known("after a reset in the counting phase");
        calibrate(33.5, 0.0, 1.0, err);

        // Random listening: Manchester-like runs with now and then a run that trips the overload watch or
        // the deafness probe, SPEED and MARGIN changed at random. The reference model checks every clock.
        for (int pass = 0; pass < 4; pass++) begin
            int rseed, resettles, probes, speed_changes, left, run_bit, clocks;
            bit was_ready, was_fast;
            rseed = 777 + pass; resettles = 0; probes = 0; speed_changes = 0; left = 0; run_bit = 0; clocks = 0;
            null_pos = 18.5 + 7.0 * pass; force_d = -1; speed = 1'b1;
            do_reset();
            wait_ready(2000, ok);
            was_ready = ready; was_fast = speed_f;
            // inputs change 1 ns after the rising edge, away from both the slicer's and lw_cal's edges
            while (clocks < 60000) begin
                @(posedge clk);
                #1;
                clocks++;
                if (was_ready && !ready && speed_f != was_fast) speed_changes++;
                else if (was_ready && !ready && settle_1) resettles++;
                else if (was_ready && !ready) probes++;
                was_ready = ready; was_fast = speed_f;
                if (left == 0) begin
                    int pick;
                    pick = $urandom(rseed) % 1000;
                    run_bit = !run_bit;
                    if (pick < 20 && run_bit) left = 33 + $urandom(rseed) % 300;
                    else if (pick < 40 && !run_bit) left = 1000 + $urandom(rseed) % (speed ? 100 : 10300);
                    else left = 1 + $urandom(rseed) % (speed ? 16 : 160);
                end
                force_d = run_bit;
                left--;
                if ($urandom(rseed) % 4000 == 0) speed = !speed;
                if ($urandom(rseed) % 5000 == 0) margin = 6'($urandom(rseed) % 40);
            end
            force_d = -1; margin = 6'd12; speed = 1'b1;
            cases++;
            $display("random listening pass %0d: %0d clocks, %0d SPEED changes, %0d re-settles, %0d probes",
                     pass, clocks, speed_changes, resettles, probes);
            check(speed_changes > 0 && resettles > 0 && probes > 0, "random listening reached SPEED changes, re-settles and probes");
        end

        cases++;
        check(open_2r_violations == 0 && release_errors == 0 && restarts > 0,
              $sformatf("SETTLE_2R closed whenever SETTLE_2 is and released T_2R after it: %0d releases, %0d restarts",
                        releases, restarts));
        $display("settle_2r_releases = %0d", releases);
        $display("settle_2r_restarts = %0d", restarts);
        $display("startup_fast_us = %0.2f", startup_fast * 1.25);
        $display("startup_slow_us = %0.2f", startup_slow * 1.25);
        $display("cases = %0d", cases);
        $display("model_mismatches = %0d", mismatches);
        $display("unknown_outputs = %0d", unknown);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
