// Self-checking bench of the column counter (rtl/counter.sv, the product's 768-clock guard) around
// the real-number model of the column's analog part (model/comparator.sv). The bench is the
// product's sequencer and ramp generator: it drives clk, rst_n, en, az, cal, conv, the pixel and
// the ramp with the line decks' schedule (bench/line.inc) and the datasheet's timing rules; the
// counter's azo drives the model's storage switches and the model's dec drives the counter.
// Each case sets the model's offset, delay and noise as its stimulus (tb/logic_params.txt, moved
// at run time with the model's set_value): it tests the logic, not the circuit.
// Run: vvp -n build/rtl/logic_tb.vvp +params=tb/logic_params.txt (make logic-model). Each failed
// check prints one line "FAIL case: what: got G, want W"; the last line is "failures = N", with
// exit status 0 whatever N is, so that row logic_bench reads N (make logic-model fails on N > 0);
// the model stops the run with a nonzero status on a missing or garbled parameter file, and the
// watchdog on a run that does not end.
`timescale 1ns / 1fs

module logic_tb;

    localparam real TCLK = 50.0;            // ns, 20 MHz
    localparam real LSB = 0.5e-3;           // V, one ramp step
    localparam real R0 = 0.6;               // ramp at rest, its auto-zero level, V
    localparam real P0 = 0.9;               // pixel at its reset level, V
    localparam int  GUARD = 768;            // the product's enable guard, clocks
    localparam int  AZ_FIRST = GUARD + 8;   // first az after en or reset falls 776 clocks later (decks)
    localparam int  NAZ = 20;               // az high, each line (datasheet: at least 20)
    localparam int  NCAL = 64;
    localparam int  NCONV = 1088;
    localparam real T_LATCH = 10.0;         // ns of t_l that stay inside the half clock
    localparam real EDGE = 1.0;             // ns after the rising edge: ramp and pixel moves
    localparam real O0 = 1.5;               // baseline offset at the input, LSB (tb/logic_params.txt)
    localparam int  D0 = 3;                 // baseline delay, clocks (tb/logic_params.txt)
    localparam int  K_REF0 = 38;            // the baseline's reference count (see below)
    localparam int  NOISE_LINES = 32;
    localparam int  MAX_CLOCKS = 150000;    // the cases end at clock 86,890
    localparam int  NO_CHECK = 1;           // want_held: not judged (a held count is negative)

    real pix = P0, ramp = R0;
    logic clk = 1'b1, rst_n = 1'b1, en = 1'b0, az = 1'b1, cal = 1'b0, conv = 1'b0;
    logic dec, azo, dec_q, valid, range_err;
    logic [9:0] code;

    comparator col (.pix(pix), .ramp(ramp), .clk(clk), .az(az), .azo(azo), .dec(dec));

    counter #(.GUARD(GUARD)) ctr (.clk(clk), .rst_n(rst_n), .en(en), .az(az), .cal(cal), .conv(conv),
                                  .dec(dec), .azo(azo), .dec_q(dec_q), .code(code), .valid(valid),
                                  .range_err(range_err));

    // clock: high at t = 0, rising edge k at k * TCLK; the latch decides at k + 0.5
    always #(TCLK / 2) clk = ~clk;

    int failures = 0;

    task automatic check(input string name, input string what, input logic signed [31:0] got,
                         input int want);
        if (got !== want) begin
            failures++;
            $display("FAIL %s: %s: got %0d, want %0d", name, what, got, want);
        end
    endtask

    task automatic wait_to(input real t_ns);
        if (t_ns > $realtime) #(t_ns - $realtime);
    endtask

    // controls move at falling edges (k + 0.5), the ramp and the pixel just after rising edges
    task automatic at_fall(input int k);
        wait_to((k + 0.5) * TCLK);
    endtask

    task automatic at_rise(input int k);
        wait_to(k * TCLK + EDGE);
    endtask

    task automatic ramp_to(input int level);
        ramp = R0 + level * LSB;
    endtask

    // Offset o (LSB at the input; positive: the crossing later) and delay d (clocks) of the model.
    // A decision reads high when the ramp, L steps above its auto-zero level, and the pixel, vin
    // steps below its reset level, give -vin - L > o. The delay takes the decision d clocks after
    // the ideal comparator's to the counter, 15 ns before its edge.
    // One phase's ramp from its start level, 32 steps up: a stale level first (below the pixel, so
    // the decision at the phase's rising edge reads high), back to 32 after that decision, as the
    // line decks' stale ramp does; then one step down at each rising edge of the phase's count
    // clocks, unless stuck (a reference conversion that never trips).
    task automatic phase_ramp(input int start, input int count, input bit stale, input int stale_level,
                              input bit stuck);
        ramp_to(stale ? stale_level : 32);
        if (stale) begin
            wait_to((start + 0.5) * TCLK + EDGE);
            ramp_to(32);
        end
        for (int n = 1; n <= count; n++) begin
            at_rise(start + n);
            if (!stuck) ramp_to(32 - n);
        end
    endtask

    task automatic set_offset(input real o);
        col.set_value("vos_l", -o * LSB * col.a_n * col.gain_top * col.k_st);
    endtask

    task automatic set_shift(input real o, input int d);
        set_offset(o);
        col.set_value("t_l", (d * TCLK + T_LATCH) * 1.0e-9);
    endtask

    // Expected counts, from the stimulus. Cal's decision j, made at the falling edge j clocks
    // after cal rises, is on level 32 - j (the ramp steps at the rising edges that follow),
    // conv's likewise; so the first high one is j = floor(32 + vin + o) + 1 (vin = 0 in cal), and
    // the counter sees it at j + d. The counter holds k = j + d + 1 (tb/counter_tb.sv: a trip at
    // step t holds t + 1) if j + d <= 63 in cal (1087 in conv) and the sample before the phase,
    // on the start level 32, reads low (o > -32); untripped, it counts every clock of the phase.
    // code = k_sig - k_ref = vin for whole-LSB inputs at any o and d. The baseline o = +1.5,
    // d = 3: j = 34, k_ref = 38 (K_REF0), k_sig = 38 + vin.

    // ---- one line, as the sequencer and the ramp generator run it ----
    // In clocks from L: az rises at L + 0.5 and falls at a + 0.5 (a = L + naz), azo falls 8
    // clocks later (checked); the ramp goes to 32 steps above its az level at a + 10, 10 clocks
    // before cal rises at c + 0.5 (c = a + 20), steps at c + 1 .. c + 64 while cal is high and
    // returns to 32 at c + 66; the pixel falls by vin at c + 67; conv rises at s + 0.5
    // (s = c + 98), 32 clocks after the ramp's return, and the ramp steps at s + 1 .. s + 1088;
    // the ramp is back at rest at s + 1090 and the pixel at its reset level at s + 1092, 10.5 and
    // 8.5 clocks before the next az rises (at least 10 and 2). The flags are read at s + 1092.5,
    // four clocks after conv falls.
    int L = 0;              // az rises at L + 0.5
    int guard_from = 0;     // en rose, or reset was released with en high, at guard_from + 0.5
    int a, c, s, naz, base;
    logic signed [31:0] held;
    logic azo_7, azo_8;     // azo 7 and 8 clocks after az falls

    // the next line's departures from the schedule, cleared after it
    localparam int DIST_NONE = 0, DIST_EN = 1, DIST_RST = 2;      // en low, or rst_n low
    localparam int FROM_L = 0, FROM_C = 1, FROM_S = 2;             // counted from L, c or s
    bit stale_cal = 0;      // ramp 8 steps below its az level until cal rises: dec high at cal's start
    bit stale_conv = 0;     // ramp 8 steps below the pixel until conv rises: dec high at conv's start
    bit stuck_cal = 0;      // ramp standing at its start level through cal: the reference never trips
    bit step0 = 0;          // offset -31.9 to -32.1 LSB 20 ns before cal's first decision
    int spike_cal = -1;     // one high decision at this step of cal (offset -1000 LSB for one clock)
    int spike_conv = -1;    // the same in conv
    int naz_set = 0;        // az high for naz_set clocks; 0: the sequencer's rule
    int disturb = DIST_NONE, disturb_from = FROM_L, disturb_at = 0, disturb_len = 0;

    task run_line(input string name, input int vin, input int want_code, input int want_valid,
                  input int want_err, input int want_held = NO_CHECK);
        // the sequencer holds the first az after en or reset until AZ_FIRST clocks after it
        naz = guard_from + AZ_FIRST - L;
        if (naz < NAZ) naz = NAZ;
        if (naz_set > 0) naz = naz_set;
        a = L + naz;
        c = a + 20;
        s = c + 98;
        fork
            begin
                at_fall(L);             az = 1'b1;
                at_fall(a);             az = 1'b0;
                at_fall(a + 7);         azo_7 = azo;
                at_fall(a + 8);         azo_8 = azo;
                at_fall(c);             cal = 1'b1;
                at_fall(c + NCAL);      cal = 1'b0;
                at_fall(c + 80);        held = ctr.cnt;
                at_fall(s);             conv = 1'b1;
                at_fall(s + NCONV);     conv = 1'b0;
            end
            begin
                at_rise(a + 10);
                phase_ramp(c, NCAL, stale_cal, -8, stuck_cal);
                at_rise(c + 66);
                phase_ramp(s, NCONV, stale_conv, -(vin + 8), 1'b0);
                at_rise(s + NCONV + 2);
                ramp_to(0);
            end
            begin
                at_rise(c + 67);
                pix = P0 - vin * LSB;
                at_rise(s + NCONV + 4);
                pix = P0;
            end
            begin
                if (disturb != DIST_NONE) begin
                    base = disturb_from == FROM_L ? L : disturb_from == FROM_C ? c : s;
                    at_fall(base + disturb_at);
                    if (disturb == DIST_EN) en = 1'b0; else rst_n = 1'b0;
                    at_fall(base + disturb_at + disturb_len);
                    if (disturb == DIST_EN) en = 1'b1; else rst_n = 1'b1;
                    guard_from = base + disturb_at + disturb_len;
                end
                if (step0) begin
                    wait_to(c * TCLK + 5.0);
                    set_shift(-32.1, 0);
                end
                if (spike_cal >= 0 || spike_conv >= 0) begin
                    base = spike_cal >= 0 ? c + spike_cal : s + spike_conv;
                    wait_to(base * TCLK + 5.0);
                    set_offset(-1000);
                    wait_to((base + 1) * TCLK + 5.0);
                    set_offset(O0);
                end
            end
        join
        at_fall(s + NCONV + 4);
        if (want_code >= 0) check(name, "code", code, want_code);
        check(name, "valid", valid, want_valid);
        check(name, "range_err", range_err, want_err);
        if (want_held != NO_CHECK) check(name, "held -k_ref", held, want_held);
        check(name, "azo 7 clocks after az falls", azo_7, 1);
        check(name, "azo 8 clocks after az falls", azo_8, 0);
        L = s + NCONV + 12;
        stale_cal = 0;
        stale_conv = 0;
        stuck_cal = 0;
        step0 = 0;
        spike_cal = -1;
        spike_conv = -1;
        naz_set = 0;
        disturb = DIST_NONE;
    endtask

    // a line with one disturbance
    task disturbed(input string name, input int kind, input int from, input int at, input int len,
                   input int vin, input int want_code, input int want_valid, input int want_err);
        disturb = kind;
        disturb_from = from;
        disturb_at = at;
        disturb_len = len;
        run_line(name, vin, want_code, want_valid, want_err);
    endtask

    real gain, o_file, d_file, sigma;
    int noise_bound, lines_off, worst, vin, err;

    initial begin
        // the model reads its parameter file at t = 0
        #1 rst_n = 1'b0;

        // the expected counts below take the file's stimulus as written
        gain = col.gain_top * col.k_st * col.a_n;
        if (col.a_p != col.a_n || col.gain_top != col.gain_bot || col.tau_top != col.tau_bot ||
            col.vos_top != col.vos_bot)
            $fatal(1, "logic_tb: the parameter file must give a_p = a_n and equal ends of the range");
        if (col.tau_top > 2.0e-9)
            $fatal(1, "logic_tb: tau %g s: a ramp step must settle before the next decision",
                   col.tau_top);
        if (col.droop_g != 0 || col.droop_s != 0 || col.noise_on != 0)
            $fatal(1, "logic_tb: droop and noise off in the parameter file (the noise lines turn it on)");
        o_file = -col.vos_l / (LSB * gain);
        d_file = (col.t_l * 1.0e9 - T_LATCH) / TCLK;
        if (o_file - O0 > 1e-6 || O0 - o_file > 1e-6 || d_file - D0 > 1e-6 || D0 - d_file > 1e-6)
            $fatal(1, "logic_tb: the file gives offset %g LSB, delay %g clocks; the cases expect %g, %0d",
                   o_file, d_file, O0, D0);

        // power-up: az high from the start, en rises at 2.5 clocks, reset released at 6.5
        wait_to(2.5 * TCLK);
        en = 1'b1;
        wait_to(6.5 * TCLK);
        rst_n = 1'b1;
        guard_from = 6;

        // ---- known crossings across the whole range (baseline offset and delay) ----
        run_line("code 0", 0, 0, 1, 0, -K_REF0);
        run_line("code 1", 1, 1, 1, 0);
        run_line("code 511", 511, 511, 1, 0);
        run_line("code 512", 512, 512, 1, 0);
        run_line("code 1023", 1023, 1023, 1, 0, -K_REF0);
        // Over the range the code clamps to 1023. A crossing inside conv raises no flag (valid,
        // range_err low): j + d = 1077 at 1040 LSB, and 1087, conv's last step, at 1050 LSB, which
        // the end edge takes. At 1051 LSB it lands at 1088: conv ends untripped, range_err rises,
        // valid stays (the reference is good) and the count, 1088 - 38 = 1050, clamps.
        run_line("over the range, 1040 LSB", 1040, 1023, 1, 0);
        run_line("over the range, crossing at conv's last step, 1050 LSB", 1050, 1023, 1, 0);
        run_line("over the range, crossing one step past conv, 1051 LSB", 1051, 1023, 1, 1);

        // ---- ends of the correction range, -32 to +31 LSB (design review R35) ----
        // The ramp stands at its start level (32) from 10 clocks before cal to cal's first rising
        // edge, so cal's first decision (j = 0) is on the same level as the sample before the
        // phase: no fixed offset puts the first high decision there. Cal's first step with a
        // level of its own is j = 1 (level 31), reached with an offset just above -32 LSB (count
        // 2), and its last counting step is j + d = 63, reached with offset plus delay just below
        // +31 LSB (count 64). One step outside each: the sample before cal reads high already (cal
        // never arms and counts all 64 clocks), or the crossing lands at j + d = 64, which cal's
        // end edge cannot see; both raise range_err and leave the line invalid. The offsets keep
        // 0.1 LSB from the ends, clear of a tie. The delay adds to the count and leaves the bottom
        // end to the offset alone: offset plus delay reaches -32 LSB only with no whole clock of
        // delay.
        set_shift(-31.9, 0);
        run_line("-32 LSB end: offset -31.9, delay 0", 500, 500, 1, 0, -2);
        set_shift(-31.9, 3);
        run_line("-32 LSB end of the offset, delay 3", 500, 500, 1, 0, -5);
        // conv: j = floor(532 - 32.1) + 1 = 500, k_sig = 501; 501 - 64 = 437
        set_shift(-32.1, 0);
        run_line("one step below -32 LSB: offset -32.1, delay 0", 500, 437, 0, 1, -64);
        set_shift(30.9, 0);
        run_line("+31 LSB end: offset 30.9, delay 0", 500, 500, 1, 0, -64);
        set_shift(27.9, 3);
        run_line("+31 LSB end: offset 27.9, delay 3", 500, 500, 1, 0, -64);
        // cal: j = 61, seen at 64; conv: j = floor(560.1) + 1 = 561, k_sig = 565; 565 - 64 = 501
        set_shift(28.1, 3);
        run_line("one step above +31 LSB: offset 28.1, delay 3", 500, 501, 0, 1, -64);
        // Cal's first sample, j = 0 (count 1): only a decision that turns high between the sample
        // before cal and cal's first one reaches it, as noise at the start level may. The offset
        // moves from -31.9 to -32.1 LSB at c + 0.1 clock: the sample before cal reads low (arms),
        // the first one high. conv at -32.1: k_sig = 501, code 500.
        set_shift(-31.9, 0);
        step0 = 1;
        run_line("cal's first sample: offset -31.9 to -32.1 LSB at cal", 500, 500, 1, 0, -1);
        set_shift(O0, D0);

        // ---- stale high decisions, and a reference that never trips ----
        // dec high when the phase starts: it must fall before the phase can stop (R2), so the
        // counts are the baseline's
        stale_cal = 1;
        run_line("stale high at cal", 500, 500, 1, 0, -K_REF0);
        stale_conv = 1;
        run_line("stale high at conv", 500, 500, 1, 0, -K_REF0);
        // the reference counts all 64 clocks: 538 - 64 = 474, range_err, not valid
        stuck_cal = 1;
        run_line("reference never trips: ramp at its start level through cal", 500, 474, 0, 1, -64);

        // One high decision and lows after it, as a noise spike far from the crossing gives: the
        // counter stops at the first high decision after arming and stays stopped. A spike at
        // cal's step 10, seen at 13: k_ref = 14, code 538 - 14 = 524; at conv's step 100, seen at
        // 103: k_sig = 104, code 104 - 38 = 66. Both valid: each phase stopped inside itself.
        spike_cal = 10;
        run_line("one high decision at cal's step 10", 500, 524, 1, 0, -14);
        spike_conv = 100;
        run_line("one high decision at conv's step 100", 500, 66, 1, 0, -K_REF0);

        // ---- reset within a line ----
        // No valid until a fresh reference; the count of a phase running at reset is partial:
        // reset in cal (2 clocks from its 20th) also closes the storage switches again (azo high
        // until 8 clocks after the release), so that line's count is not judged; reset in conv
        // (from its 300th clock) stops the count at 0. The sequencer then holds the next az 776
        // clocks after the release.
        disturbed("reset in cal", DIST_RST, FROM_C, 20, 2, 500, -1, 0, 0);
        disturbed("reset in conv", DIST_RST, FROM_S, 300, 2, 500, 0, 0, 0);
        run_line("line after a reset", 500, 500, 1, 0);

        // ---- en low in each phase: the counts go on, valid stays low; the next line is valid ----
        disturbed("en low in az", DIST_EN, FROM_L, 5, 5, 500, 500, 0, 0);
        run_line("line after en low in az", 500, 500, 1, 0);
        disturbed("en low in cal", DIST_EN, FROM_C, 20, 5, 500, 500, 0, 0);
        run_line("line after en low in cal", 500, 500, 1, 0);
        disturbed("en low in the gap", DIST_EN, FROM_C, 75, 5, 500, 500, 0, 0);
        run_line("line after en low in the gap", 500, 500, 1, 0);
        disturbed("en low in conv", DIST_EN, FROM_S, 500, 20, 500, 500, 0, 0);
        run_line("line after en low in conv", 500, 500, 1, 0);

        // ---- the enable guard ----
        // rtl/counter.sv's guard counts from the falling edge at which en rises (or rst_n is
        // released with en high) to the falling edge at which az falls: the synchroniser's two
        // edges and GUARD - 2 counted edges make guard_done true from the rising edge GUARD clocks
        // after en on, and az falling n clocks after en is first seen low at the edge n + 1 clocks
        // after it, where settled takes guard_done. So n = GUARD = 768 settles and n = GUARD - 1 =
        // 767 does not (the specification words this as 256 and 255 for a 256-clock guard).
        // en low for 10 clocks from az rising, reset for 2; az falls n clocks after either ends.
        naz_set = 10 + GUARD - 1;
        disturbed("az falling 767 clocks after en rises", DIST_EN, FROM_L, 0, 10, 500, 500, 0, 0);
        naz_set = 10 + GUARD;
        disturbed("az falling 768 clocks after en rises", DIST_EN, FROM_L, 0, 10, 500, 500, 1, 0);
        naz_set = 2 + GUARD - 1;
        disturbed("az falling 767 clocks after reset is released, en high", DIST_RST, FROM_L, 0, 2,
                  500, 500, 0, 0);
        naz_set = 2 + GUARD;
        disturbed("az falling 768 clocks after reset is released, en high", DIST_RST, FROM_L, 0, 2,
                  500, 500, 1, 0);

        // ---- lines with the model's noise on (the file's fixed seed and rms values) ----
        // Per-decision noise sigma, at the input in LSB, from the file. A conversion's first high
        // decision moves by two steps or more only if one decision's noise passes 1 LSB: a level
        // 1 + delta above the threshold must read high, or the two levels past it, delta and
        // 1 + delta below, must both read low. The frozen terms (q_az, stored with the offset at
        // az; q_azo, common to both conversions) move both crossings alike and cancel. So with
        // K = ceil(5 sigma) each count stays within K of its noiseless one unless a decision's
        // noise passes 5 sigma (5.7e-7 a decision), and the code within 2 K of vin: 2 LSB at the
        // file's 0.2 LSB (100 uV at the gate nodes). The offset of 1.9 LSB puts the threshold
        // 0.1 LSB from a ramp level, so that the noise shows in the codes: a line off vin at least
        // once in 32 (each line is off with a chance of about a third; all 32 on vin, under 1e-5).
        sigma = col.n_k_rms / gain / LSB;
        noise_bound = 2 * $rtoi($ceil(5.0 * sigma - 1e-9));
        if (noise_bound < 2) noise_bound = 2;
        set_shift(1.9, D0);
        col.set_value("noise_on", 1);
        lines_off = 0;
        worst = 0;
        for (int i = 0; i < NOISE_LINES; i++) begin
            vin = 16 + 31 * i;
            run_line($sformatf("noise line %0d, %0d LSB", i, vin), vin, -1, 1, 0);
            err = int'(code) - vin;
            if ($isunknown(code) || err > noise_bound || -err > noise_bound) begin
                failures++;
                $display("FAIL noise line %0d, %0d LSB: code: got %0d, want %0d +/- %0d", i, vin, code,
                         vin, noise_bound);
            end
            if (err != 0) lines_off++;
            if (err > worst) worst = err;
            if (-err > worst) worst = -err;
        end
        col.set_value("noise_on", 0);
        $display("noise lines: %0d of %0d off vin, worst %0d LSB, bound %0d LSB (sigma %.3f LSB)",
                 lines_off, NOISE_LINES, worst, noise_bound, sigma);
        if (lines_off == 0) begin
            failures++;
            $display("FAIL noise lines: lines off vin: got 0, want at least 1");
        end

        $display("failures = %0d", failures);
        $finish(0);
    end

    // watchdog, by clock count
    initial begin
        wait_to(MAX_CLOCKS * TCLK);
        $display("FAIL watchdog: no end within %0d clocks", MAX_CLOCKS);
        $display("failures = %0d", failures + 1);
        $finish_and_return(1);
    end

endmodule
