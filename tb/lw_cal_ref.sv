`timescale 1ns/1ps
module lw_cal_ref #(
    parameter int T_BIAS     = 80,
    parameter int T_DET      = 16,
    parameter int T_1        = 16,
    parameter int T_2R       = 80,
    parameter int T_2        = 8,
    parameter int T_HOLD     = 8,
    parameter int SLOW_MUL   = 10,
    parameter int VOTES      = 7,
    parameter int COUNT_LEN  = 384,
    parameter int COUNT_AVG  = 256,
    parameter int ACC_STEP   = 8,
    parameter int OVL_FAST   = 32,
    parameter int OVL_SLOW   = 320,
    parameter int DEAF_FAST  = 1024,
    parameter int DEAF_SLOW  = 10240,
    parameter int PROBE_LEN  = 8,
    parameter int PROBE_DROP = 16,
    parameter int SPD_FAST   = 64,
    parameter int SPD_SLOW   = 640
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       speed,
    input  logic [5:0] margin,
    input  logic       d,
    output logic [5:0] trim,
    output logic       settle_det,
    output logic       settle_1,
    output logic       settle_2,
    output logic       settle_2r,
    output logic       speed_f,
    output logic       ready,
    output logic       cal_fail,
    output logic       overload,
    output logic [5:0] null_code,
    output logic       dout
);
    logic       decision;
    logic       spd;
    logic [1:0] speed_stages;

    // Every wait of n clocks ends on the edge after its n-th, where the next action is taken.
    function automatic int wait_of(input int clocks, input logic fast);
        return (fast ? clocks : clocks * SLOW_MUL) + 1;
    endfunction

    function automatic logic [5:0] listen_code();
        return (null_code + margin > 63) ? 6'd63 : 6'(null_code + margin);
    endfunction

    function automatic logic [5:0] probe_code();
        return (null_code > PROBE_DROP) ? 6'(null_code - PROBE_DROP) : 6'd0;
    endfunction

    // one falling edge
    task automatic step();
        @(negedge clk);
        decision     = d;
        spd          = speed_stages[1];
        speed_stages = {speed_stages[0], speed};
        dout         = 1'b0;
    endtask

    task automatic hold(input int edges);
        repeat (edges) step();
    endtask

    task automatic reset_values();
        trim       = 6'd63;
        settle_det = 1'b1;
        settle_1   = 1'b1;
        settle_2   = 1'b1;
        settle_2r  = 1'b1;
        speed_f    = 1'b1;
        ready      = 1'b0;
        cal_fail   = 1'b0;
        overload   = 1'b0;
        null_code  = 6'd0;
        dout       = 1'b0;
    endtask

    // SETTLE_2R held T_2R clocks past SETTLE_2; true if a run of ones past the overload length ended it early
    task automatic release_2r(input bit watch, output bit tripped);
        int ones_run = 0;
        tripped = 1'b0;
        settle_2 = 1'b0;
        repeat (T_2R + 1) begin
            step();
            ones_run = decision ? ones_run + 1 : 0;
            if (watch && ones_run > (speed_f ? OVL_FAST : OVL_SLOW)) begin
                tripped = 1'b1;
                return;
            end
        end
        settle_2r = 1'b0;
    endtask

    // SETTLE_1, SETTLE_2 and SETTLE_2R closed, then released in order, NULL kept; restarted once at most
    task automatic resettle();
        bit tripped, watch = 1'b1;
        overload = 1'b1;
        ready    = 1'b0;
        do begin
            settle_1  = 1'b1;
            settle_2  = 1'b1;
            settle_2r = 1'b1;
            hold(T_HOLD + 1);
            settle_1 = 1'b0;
            hold(wait_of(T_1, speed_f));
            release_2r(watch, tripped);
            watch = 1'b0;
        end while (tripped);
        repeat (wait_of(T_2, speed_f)) begin
            step();
            trim = listen_code();
        end
    endtask

    // at least half of the decisions at PROBE_DROP codes below NULL must be ones
    task automatic probe(output bit stuck);
        int ones = 0;
        ready = 1'b0;
        trim  = probe_code();
        repeat (PROBE_LEN + 1) begin
            step();
            ones += decision;
        end
        trim  = listen_code();
        stuck = 2 * ones < PROBE_LEN + 1;
    endtask

    task automatic calibrate();
        logic [5:0] code;
        bit tripped;
        int accumulator = 0, total = 0;

        // settle order
        repeat (T_BIAS + 1) begin step(); speed_f = spd; end
        settle_det = 1'b0;
        repeat (T_DET + 1) begin step(); speed_f = spd; end
        settle_1 = 1'b0;
        hold(wait_of(T_1, speed_f));
        release_2r(1'b0, tripped);
        hold(wait_of(T_2, speed_f));

        // binary search
        code = 6'd32;
        trim = code;
        for (int b = 5; b >= 0; b--) begin
            int ones = 0;
            repeat (VOTES) begin
                step();
                ones += decision;
            end
            if (2 * ones < VOTES) code[b] = 1'b0;
            if (b > 0) code[b - 1] = 1'b1;
            trim = code;
        end

        // counting phase
        for (int i = 1; i <= COUNT_LEN; i++) begin
            step();
            if (i > COUNT_LEN - COUNT_AVG) total += code;
            accumulator += decision ? 1 : -1;
            if (accumulator >= ACC_STEP) begin
                accumulator = 0;
                if (code != 6'd63) code++;
            end else if (accumulator <= -ACC_STEP) begin
                accumulator = 0;
                if (code != 6'd0) code--;
            end
            if (i < COUNT_LEN) trim = code;
        end
        total = (total + COUNT_AVG / 2) / COUNT_AVG;
        null_code = (total > 63) ? 6'd63 : 6'(total);
    endtask

    task automatic listen();
        int ones_run, zeros_run;
        bit stuck;
        forever begin
            ones_run  = 0;
            zeros_run = 0;
            forever begin
                step();
                trim     = listen_code();
                cal_fail = (null_code == 6'd0) || (null_code + margin >= 63);
                if (spd != speed_f) begin
                    speed_f = spd;
                    ready   = 1'b0;
                    hold((spd ? SPD_FAST : SPD_SLOW) + 1);
                    break;
                end
                if (decision) begin
                    ones_run++;
                    zeros_run = 0;
                end else begin
                    zeros_run++;
                    ones_run = 0;
                end
                if (ready && ones_run > (speed_f ? OVL_FAST : OVL_SLOW)) begin
                    resettle();
                    break;
                end
                if (ready && zeros_run > (speed_f ? DEAF_FAST : DEAF_SLOW)) begin
                    probe(stuck);
                    if (stuck) resettle();
                    break;
                end
                dout  = ready & decision;
                ready = 1'b1;
            end
        end
    endtask

    // reset asserted at once; released through two falling edges
    always begin
        reset_values();
        wait (rst_n === 1'b1);
        fork
            begin
                repeat (2) @(negedge clk);
                speed_stages = 2'b11;
                calibrate();
                listen();
            end
            @(negedge rst_n);
        join_any
        disable fork;
    end
endmodule
