// Column counter: counts the clocks of a reference conversion (cal, down from 0) and of a signal
// conversion (conv, up from the held -k_ref), each until the latch decision trips, so that the
// code is k_sig - k_ref, with valid and range_err flags; it also delays az by 8 clocks into azo.
// A code is valid only if its az fell at least GUARD clocks after en rose (or after reset was
// released with en high) and en stayed high until its conversion ended.
`timescale 1ns / 1ps

// GUARD: 768 in the product (38.4 us). It must outlast the bias's 10 us start-up and the array's
// ramp line, which vaz kicks through the sampling capacitors at enable: with az closed that line
// carries the other columns' ramp-side Cs, 1.92 nF on 2 kOhm, 3.8 us; 264 clocks left it 43 mV
// off, which every column would store (column deck at tt). Benches that start the bias from its
// operating point build it with a short guard (Makefile, make rtl).
module counter #(
    parameter int GUARD = 768
) (
    input  logic       clk,
    input  logic       rst_n,      // async, active low
    input  logic       en,         // bias enable, async to clk
    input  logic       az,         // auto-zero request
    input  logic       cal,        // reference conversion, 64 clocks
    input  logic       conv,       // signal conversion
    input  logic       dec,        // latch decision, settled before the rising edge
    output logic       azo,        // storage switches: az delayed by 8 clocks
    output logic       dec_q,      // dec sampled once per clock
    output logic [9:0] code,       // k_sig - k_ref, clamped to 0..1023
    output logic       valid,
    output logic       range_err
);

    // az delay line
    // Reset fills it with ones: azo high keeps the storage switches closed from power-up until
    // 8 clocks after the first falling az, so the stored offset is never taken before auto-zero.
    logic [7:0] az_sr;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) az_sr <= '1;
        else        az_sr <= {az_sr[6:0], az};
    assign azo = az_sr[7];

    // az_sr[0] is az at the previous edge
    logic az_rise;
    assign az_rise = az & ~az_sr[0];

    // enable synchroniser
    // en low or reset clears it at once, even for less than a clock; it rises at the second edge
    // after en rises. en_s clears the guard and the line's flags.
    logic [1:0] en_sync;
    logic       en_clr_n, en_s;
    assign en_clr_n = rst_n & en;
    always_ff @(posedge clk or negedge en_clr_n)
        if (!en_clr_n) en_sync <= 2'b00;
        else           en_sync <= {en_sync[0], 1'b1};
    assign en_s = en_sync[1];

    // enable guard: clocks since en_s rose, saturating; the synchroniser's 2 clocks make up GUARD
    // (at least 3). GW bits hold GUARD - 2: 10 for 768, 4 for 16.
    localparam int GW = $clog2(GUARD);
    logic [GW-1:0] guard;
    logic          guard_done;
    assign guard_done = guard == GW'(GUARD - 2);
    always_ff @(posedge clk or negedge en_s)
        if (!en_s)            guard <= '0;
        else if (!guard_done) guard <= guard + 1'b1;

    // settled: the line's az fell after the guard, and en has stayed high since
    logic az_fall, settled;
    assign az_fall = ~az & az_sr[0];
    always_ff @(posedge clk or negedge en_s)
        if (!en_s)        settled <= 1'b0;
        else if (az_fall) settled <= guard_done;

    // decision sample
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) dec_q <= 1'b0;
        else        dec_q <= dec;

    // phase edges
    // cal_q and conv_q reset high, so a phase already running at reset is never seen to
    // start: its count is partial and it must not set ref_ok or range_err.
    logic cal_q, conv_q;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {cal_q, conv_q} <= 2'b11;
        else        {cal_q, conv_q} <= {cal, conv};

    logic cal_rise, start, phase_end;
    assign cal_rise  = cal & ~cal_q;
    assign start     = cal_rise | (conv & ~conv_q);
    assign phase_end = (~cal & cal_q) | (~conv & conv_q);

    // phase state: run (start seen), armed (dec_q seen low), done (stopped inside the phase)
    // The correction range is -32 to +31 LSB: a reference crossing at step 0 to step 63 of cal
    // (step 32 at zero offset plus delay), each with its own count. Two edges reach its ends:
    // - The start edge arms on a low dec_q: the sample just before the phase. The ramp stands at
    //   the phase's start level at least 8 clocks before cal and conv (R2), so that sample is a
    //   decision on the start level, not a stale one; without it a decision that reads high from
    //   the phase's first sample on (a crossing at step 0, -32 LSB) could never arm. A high sample
    //   there arms nothing, so a stale high still has to fall before the phase can stop (R2).
    // - The end edge, the first with cal (or conv) low, takes the trip that the phase's last
    //   sample shows (a crossing at step 63, +31 LSB). It counts no clock, as a trip inside the
    //   phase does not, so the count is the same k. A crossing at step 64 reaches dec_q only at
    //   the end edge: untripped, range_err.
    logic run, armed, done, trip, stopped;
    assign trip    = armed & dec_q;
    assign stopped = done | trip;       // read at the end edge only

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            run   <= 1'b0;
            armed <= 1'b0;
            done  <= 1'b0;
        end else if (start) begin
            run   <= 1'b1;
            armed <= ~dec_q;    // the sample before the phase, on the ramp's start level
            done  <= 1'b0;
        end else if (phase_end) begin
            run   <= 1'b0;
        end else if (run) begin
            armed <= armed | ~dec_q;
            done  <= done | trip;
        end

    // 12-bit signed up/down counter
    // cal counts down from 0, conv up from the held -k_ref (cal and conv never overlap).
    // Every clock of a phase counts, from its first edge until the edge that sees the trip; the
    // end edge is outside the phase and counts nothing.
    // The count holds beyond +-1024 instead of wrapping; the clamp below covers both ends.
    logic signed [11:0] cnt;
    logic               count, hold;
    assign count = start | (run & (cal | conv) & ~done & ~trip);
    assign hold  = ~cal_rise & (cnt[11] ^ cnt[10]);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                cnt <= '0;
        else if (count & ~hold)    cnt <= (cal_rise ? 12'sd0 : cnt) + (conv ? 12'sd1 : -12'sd1);
        else if (cal_rise)         cnt <= '0;

    // clamp to 0..1023
    assign code = cnt[11] ? 10'd0 : cnt[10] ? 10'd1023 : cnt[9:0];

    // result flags
    // ref_ok: the held count is a complete -k_ref; each phase end rewrites it, so a conv uses it up.
    // A phase fails if its end edge finds it neither stopped nor tripping.
    // en low clears ref_ok and valid.
    logic ref_ok, fail;
    assign fail = run & phase_end & ~stopped;

    always_ff @(posedge clk or negedge en_s)
        if (!en_s) begin
            ref_ok <= 1'b0;
            valid  <= 1'b0;
        end else begin
            if (run & phase_end)
                ref_ok <= cal_q & stopped;

            if (run & phase_end & conv_q)
                valid <= ref_ok & settled;
            else if (az_rise)
                valid <= 1'b0;
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) range_err <= 1'b0;
        else        range_err <= (range_err & ~az_rise) | fail;

endmodule
