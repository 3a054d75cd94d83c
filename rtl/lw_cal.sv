`timescale 1ns/1ps
module lw_cal #(
    parameter int unsigned T_BIAS     = 80,   // clocks with every SETTLE line closed after reset
    parameter int unsigned T_DET      = 16,   // clocks after SETTLE_DET opens
    parameter int unsigned T_1        = 16,   // clocks after SETTLE_1 opens (fast mode, the bbamp settles in 7 us)
    parameter int unsigned T_2R       = 80,   // clocks SETTLE_2R holds after SETTLE_2 opens (3 Ri*Cf2, not scaled)
    parameter int unsigned T_2        = 8,    // clocks after SETTLE_2R opens (fast mode, gain2 settles in 1.4 us)
    parameter int unsigned T_HOLD     = 8,    // clocks SETTLE_1, SETTLE_2 and SETTLE_2R stay closed in a re-settle
    parameter int unsigned SLOW_MUL   = 10,   // settle times in slow mode are this many times longer
    parameter int unsigned VOTES      = 7,    // decisions per search bit (odd)
    parameter int unsigned COUNT_LEN  = 384,  // decisions in the counting phase (>= 300)
    parameter int unsigned COUNT_AVG  = 256,  // the last decisions of it whose codes are averaged (power of 2)
    parameter int unsigned ACC_STEP   = 8,    // net decisions on one side that move the code by one
    parameter int unsigned OVL_FAST   = 32,   // ones in a row that mean overload, fast mode (a legal run is 16)
    parameter int unsigned OVL_SLOW   = 320,  // the same in slow mode (a legal run is 160)
    parameter int unsigned DEAF_FAST  = 1024, // zeros in a row before a deafness probe, fast mode
    parameter int unsigned DEAF_SLOW  = 10240,
    parameter int unsigned PROBE_LEN  = 8,    // a deafness probe takes PROBE_LEN + 1 decisions
    parameter int unsigned PROBE_DROP = 16,   // codes below NULL during the probe
    parameter int unsigned SPD_FAST   = 64,   // clocks DOUT is gated after a change to fast mode
    parameter int unsigned SPD_SLOW   = 640   // ... to slow mode
) (
    input  logic       clk,
    input  logic       rst_n,      // asynchronous assert, released on the clock
    input  logic       speed,      // 1 fast, 0 slow, synchronised here
    input  logic [5:0] margin,     // threshold margin in trim codes
    input  logic       d,          // the slicer's decision
    output logic [5:0] trim,
    output logic       settle_det,
    output logic       settle_1,
    output logic       settle_2,
    output logic       settle_2r,
    output logic       speed_f,    // synchronised SPEED, to the bbamp's load bank
    output logic       ready,
    output logic       cal_fail,
    output logic       overload,
    output logic [5:0] null_code,
    output logic       dout
);
    localparam int CW = 16;  // width of the clock counters

    typedef enum logic [3:0] {
        WAIT_BIAS, SET_DET, SET_1, SET_2R, SET_2, SEARCH, COUNT, LISTEN, RESETTLE_0, RESETTLE_1, RESETTLE_2R,
        RESETTLE_2, PROBE, SPD_WAIT
    } state_t;

    // Every register changes on the falling CLK edge. The slicer decides on the rising edge and holds the
    // decision in its latch, so it is settled here, and a new TRIM reaches the trim capacitors while
    // the StrongARM is in reset.

    state_t          state;
    logic [CW-1:0]   timer;       // clocks left in a wait, or decisions left in a phase
    logic [2:0]      bit_idx;     // search bit under trial
    logic [5:0]      code;        // code under trial (search and counting)
    logic [4:0]      votes_left;
    logic [4:0]      ones;        // ones among this bit's votes, or among a probe's decisions
    logic signed [7:0] acc;       // counting phase up/down accumulator
    logic [CW-1:0]   code_sum;    // sum of the applied codes over the last COUNT_AVG decisions
    logic            run_first;   // length of the current run of ones (or of zeros), bit 0
    logic [2:0]      run_low;     // bits 1 to 3
    logic [CW-5:0]   run_high;
    logic            run_val;     // the value of that run
    logic            restarted;   // this re-settle has been restarted once by an overload during T_2R
    wire  [CW-1:0]   run = {run_high, run_low, run_first};
    logic [1:0]      rst_sync;
    wire             rst_ok = rst_sync[1];
    logic            spd_sync;    // first stage of the SPEED synchroniser
    logic            spd;

    // settle time at the current speed
    function automatic logic [CW-1:0] scaled(input int unsigned t, input logic fast);
        return fast ? CW'(t) : CW'(t * SLOW_MUL);
    endfunction

    wire [6:0] with_margin = {1'b0, null_code} + {1'b0, margin};
    wire [5:0] listen_trim = with_margin[6] ? 6'd63 : with_margin[5:0];
    wire [5:0] probe_trim  = (null_code > 6'(PROBE_DROP)) ? null_code - 6'(PROBE_DROP) : 6'd0;
    wire [CW-1:0] ovl_len  = speed_f ? CW'(OVL_FAST) : CW'(OVL_SLOW);
    wire [CW-1:0] deaf_len = spd ? CW'(DEAF_FAST) : CW'(DEAF_SLOW);
    localparam int AVG_BITS = $clog2(COUNT_AVG);

    // listening watch
    wire speed_change = spd != speed_f;
    wire ones_past    = run_val && d && run + 1'b1 > ovl_len;
    wire overload_run = ready && ones_past;
    wire deaf_run     = ready && !run_val && !d && run + 1'b1 > deaf_len;
    wire leave_listen = speed_change || overload_run || deaf_run;
    wire cal_fail_now = (null_code == 6'd0) || (null_code == 6'd63) || with_margin[6] || (listen_trim == 6'd63);
    wire probe_low    = (ones + d) * 2 < 5'(PROBE_LEN + 1);

    // A blocker arriving while SETTLE_2R is closed would be stored with the release, so the listening
    // watch's run of ones restarts the re-settle. The restart is taken once a re-settle, so that a chain
    // that stays high goes on to LISTEN, where the watch re-settles it again, instead of holding READY low
    // here for good. In slow mode the run (OVL_SLOW) is longer than T_2R and cannot complete.
    wire release_overload = state == RESETTLE_2R && !restarted && ones_past;

    // DOUT and the run watch
    wire dout_next = state == LISTEN && !leave_listen && ready && d;
    wire run_clear = (state == COUNT && timer == 1) ||
                     ((state == RESETTLE_1 || state == RESETTLE_2 || state == PROBE || state == SPD_WAIT) &&
                      timer == 0);
    logic [CW-1:0] run_next;
    logic          run_val_next;
    always_comb begin
        run_next     = run;
        run_val_next = run_val;
        if (state == LISTEN || state == RESETTLE_2R) begin
            if (d == run_val) run_next = run + 1'b1;
            else begin
                run_next     = 1;
                run_val_next = d;
            end
        end else if (run_clear) begin
            run_next = '0;
            if (!(state == PROBE && probe_low)) run_val_next = 1'b0;
        end
    end

    // Only the SPEED synchroniser's first stage and the run counter's bit 0 take every falling edge.
    // Every other register sits behind a clock gate on the inverted clock that opens only for an edge
    // that changes it, and a gate that rarely opens hangs below one that opens more often, so it sees
    // only its parent's edges.
    // While listening the sequence's registers hold, so its gate opens only when the state is about to
    // leave LISTEN, READY is about to rise, or MARGIN has moved TRIM or CAL_FAIL.
    wire sequence_enable = state != LISTEN || !ready || leave_listen ||
                           trim != listen_trim || cal_fail != cal_fail_now;
    wire watch_enable = !rst_ok || spd != spd_sync || dout != dout_next || run_val != run_val_next ||
                        sequence_enable;
    wire run_enable = run_high != run_next[CW-1:4];
    wire count_enable = run_low != run_next[3:1] || run_enable || watch_enable;
    wire clk_inverted = ~clk;
    logic count_clk, run_clk, watch_clk, sequence_clk;
    lw_clock_gate count_gate (.clk(clk_inverted), .enable(count_enable), .gated(count_clk));
    lw_clock_gate run_gate (.clk(count_clk), .enable(run_enable), .gated(run_clk));
    lw_clock_gate watch_gate (.clk(count_clk), .enable(watch_enable), .gated(watch_clk));
    lw_clock_gate sequence_gate (.clk(watch_clk), .enable(sequence_enable), .gated(sequence_clk));

    // registers on every falling edge
    always_ff @(posedge clk_inverted or negedge rst_ok)
        if (!rst_ok) begin
            spd_sync  <= 1'b1;
            run_first <= 1'b0;
        end else begin
            spd_sync  <= speed;
            run_first <= run_next[0];
        end

    // run counter, bits 1 to 3
    always_ff @(posedge count_clk or negedge rst_ok)
        if (!rst_ok) run_low <= '0;
        else         run_low <= run_next[3:1];

    always_ff @(posedge run_clk or negedge rst_ok)
        if (!rst_ok) run_high <= '0;
        else         run_high <= run_next[CW-1:4];

    // reset, asserted at once and released on the clock
    always_ff @(posedge watch_clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    // SPEED's second stage, DOUT and the run value
    always_ff @(posedge watch_clk or negedge rst_ok)
        if (!rst_ok) begin
            spd     <= 1'b1;
            dout    <= 1'b0;
            run_val <= 1'b0;
        end else begin
            spd     <= spd_sync;
            dout    <= dout_next;
            run_val <= run_val_next;
        end

    // the sequence
    always_ff @(posedge sequence_clk or negedge rst_ok) begin
        if (!rst_ok) begin
            state      <= WAIT_BIAS;
            timer      <= CW'(T_BIAS);
            trim       <= 6'd63;
            settle_det <= 1'b1;
            settle_1   <= 1'b1;
            settle_2   <= 1'b1;
            settle_2r  <= 1'b1;
            speed_f    <= 1'b1;
            ready      <= 1'b0;
            cal_fail   <= 1'b0;
            overload   <= 1'b0;
            null_code  <= 6'd0;
            bit_idx    <= 3'd5;
            code       <= 6'd0;
            votes_left <= 5'd0;
            ones       <= 5'd0;
            acc        <= 8'sd0;
            code_sum   <= '0;
            restarted  <= 1'b0;
        end else begin
            case (state)
                WAIT_BIAS: begin
                    speed_f <= spd;
                    if (timer == 0) begin
                        settle_det <= 1'b0;
                        timer      <= CW'(T_DET);
                        state      <= SET_DET;
                    end else timer <= timer - 1'b1;
                end
                SET_DET: begin
                    speed_f <= spd;
                    if (timer == 0) begin
                        settle_1 <= 1'b0;
                        timer    <= scaled(T_1, spd);
                        state    <= SET_1;
                    end else timer <= timer - 1'b1;
                end
                SET_1, RESETTLE_1: begin
                    if (timer == 0) begin
                        settle_2 <= 1'b0;
                        timer    <= CW'(T_2R);
                        if (state == SET_1) state <= SET_2R;
                        else                state <= RESETTLE_2R;
                    end else timer <= timer - 1'b1;
                end
                SET_2R, RESETTLE_2R: begin
                    if (release_overload) begin
                        restarted <= 1'b1;
                        settle_1  <= 1'b1;
                        settle_2  <= 1'b1;
                        settle_2r <= 1'b1;
                        timer     <= CW'(T_HOLD);
                        state     <= RESETTLE_0;
                    end else if (timer == 0) begin
                        settle_2r <= 1'b0;
                        timer     <= scaled(T_2, speed_f);
                        if (state == SET_2R) state <= SET_2;
                        else                 state <= RESETTLE_2;
                    end else timer <= timer - 1'b1;
                end
                SET_2: begin
                    if (timer == 0) begin
                        state      <= SEARCH;
                        bit_idx    <= 3'd5;
                        code       <= 6'd32;
                        trim       <= 6'd32;
                        votes_left <= 5'(VOTES);
                        ones       <= 5'd0;
                    end else timer <= timer - 1'b1;
                end
                SEARCH: begin
                    // d is the decision taken with trim == code (set one clock earlier).
                    if (votes_left == 1) begin
                        logic keep;
                        logic [5:0] next;
                        keep = (ones + d) > 5'(VOTES / 2);  // mostly ones: the null lies above this code
                        next = keep ? code : (code & ~(6'd1 << bit_idx));
                        if (bit_idx == 0) begin
                            code     <= next;
                            trim     <= next;
                            state    <= COUNT;
                            timer    <= CW'(COUNT_LEN);
                            acc      <= 8'sd0;
                            code_sum <= '0;
                        end else begin
                            next     = next | (6'd1 << (bit_idx - 1'b1));
                            code     <= next;
                            trim     <= next;
                            bit_idx  <= bit_idx - 1'b1;
                        end
                        votes_left <= 5'(VOTES);
                        ones       <= 5'd0;
                    end else begin
                        votes_left <= votes_left - 1'b1;
                        ones       <= ones + d;
                    end
                end
                COUNT: begin
                    // Each decision is a step of 1/ACC_STEP code towards 50 % ones.
                    logic signed [7:0] a;
                    logic [5:0] next;
                    a    = acc + (d ? 8'sd1 : -8'sd1);
                    next = code;
                    if (a >= $signed(8'(ACC_STEP))) begin
                        a = 8'sd0;
                        if (code != 6'd63) next = code + 1'b1;
                    end else if (a <= -$signed(8'(ACC_STEP))) begin
                        a = 8'sd0;
                        if (code != 6'd0) next = code - 1'b1;
                    end
                    acc <= a;
                    if (timer <= CW'(COUNT_AVG)) code_sum <= code_sum + code;
                    if (timer == 1) begin
                        // NULL is the rounded mean of the applied codes over the last COUNT_AVG decisions.
                        logic [CW-1:0] total;
                        logic [6:0] rounded;
                        total   = code_sum + code + CW'(COUNT_AVG / 2);
                        rounded = 7'(total >> AVG_BITS);
                        null_code <= (rounded > 7'd63) ? 6'd63 : rounded[5:0];
                        state     <= LISTEN;
                        timer     <= '0;
                    end else begin
                        code <= next;
                        trim <= next;
                        timer <= timer - 1'b1;
                    end
                end
                LISTEN: begin
                    trim     <= listen_trim;
                    cal_fail <= cal_fail_now;
                    if (speed_change) begin
                        // speed change: NULL and TRIM kept, DOUT gated while the new speed settles
                        speed_f <= spd;
                        ready   <= 1'b0;
                        timer   <= spd ? CW'(SPD_FAST) : CW'(SPD_SLOW);
                        state   <= SPD_WAIT;
                    end else if (overload_run) begin
                        // Ones for longer than any legal Manchester run mean the chain has saturated high.
                        overload  <= 1'b1;
                        ready     <= 1'b0;
                        settle_1  <= 1'b1;
                        settle_2  <= 1'b1;
                        settle_2r <= 1'b1;
                        restarted <= 1'b0;
                        timer     <= CW'(T_HOLD);
                        state     <= RESETTLE_0;
                    end else if (deaf_run) begin
                        // A long run of zeros starts a probe of whether the chain is stuck low.
                        ready <= 1'b0;
                        trim  <= probe_trim;
                        timer <= CW'(PROBE_LEN);
                        ones  <= 5'd0;
                        state <= PROBE;
                    end else ready <= 1'b1;
                end
                RESETTLE_0: begin
                    // both stages held closed, then released in order as at start-up
                    if (timer == 0) begin
                        settle_1 <= 1'b0;
                        timer    <= scaled(T_1, speed_f);
                        state    <= RESETTLE_1;
                    end else timer <= timer - 1'b1;
                end
                RESETTLE_2: begin
                    trim <= listen_trim;
                    if (timer == 0) state <= LISTEN;
                    else timer <= timer - 1'b1;
                end
                PROBE: begin
                    // TRIM sits PROBE_DROP codes below NULL, so a quiet chain gives mostly ones. Fewer than
                    // half mean the chain is stuck low (a blocker has left), and it is re-settled as for an
                    // overload. Every decision sampled here was taken with the probe's code.
                    ones <= ones + d;
                    if (timer == 0) begin
                        trim <= listen_trim;
                        if (probe_low) begin
                            overload  <= 1'b1;
                            settle_1  <= 1'b1;
                            settle_2  <= 1'b1;
                            settle_2r <= 1'b1;
                            restarted <= 1'b0;
                            timer     <= CW'(T_HOLD);
                            state     <= RESETTLE_0;
                        end else state <= LISTEN;
                    end else timer <= timer - 1'b1;
                end
                SPD_WAIT: begin
                    if (timer == 0) state <= LISTEN;
                    else timer <= timer - 1'b1;
                end
                default: state <= WAIT_BIAS;
            endcase
        end
    end
endmodule
