// Self-checking bench of the column counter, ideal ramp and comparator
`timescale 1ns / 1ps

module counter_tb;

    // 20 MHz clock
    localparam real TCLK = 50.0;
    localparam int  NCAL = 64;
    localparam int  NCONV = 1088;
    localparam int  GUARD = 768;    // clocks from en rising to az falling

    logic       clk = 1'b0, rst_n = 1'b1, en = 1'b1;
    logic       az = 1'b1, cal = 1'b0, conv = 1'b0, dec = 1'b0;
    logic       azo, dec_q, valid, range_err;
    logic [9:0] code;

    counter dut (.*);

    always #(TCLK / 2) clk = ~clk;

    int failures = 0;
    logic signed [11:0] held;   // count held between cal and conv
    int checks = 0;

    task automatic check(input string what, input logic [31:0] got, input int want);
        checks++;
        if (got !== want) begin
            failures++;
            $display("FAIL %0t  %s: got %0d, want %0d", $time, what, got, want);
        end
    endtask

    // ideal comparator
    // The ramp steps at each rising edge of a phase; the latch decides at the falling edge,
    // so dec first reads high after step `trip` and the counter holds k = trip + 1.
    // stale: dec reads high up to step `stale`, then follows the ramp.
    // trip < 0: never crosses; trip = 0: high from the phase's first sample on.
    int step, trip, stale;

    function automatic logic ideal_dec(input int s);
        if (stale > 0 && s <= stale) return 1'b1;
        return trip >= 0 && s >= trip;
    endfunction

    // stimulus changes at falling edges, away from the sampling edge
    task automatic clocks(input int n);
        repeat (n) @(negedge clk);
    endtask

    // high_before: dec at the last sample before the phase
    task automatic phase(input bit is_cal, input int len, input int trip_at, input int stale_n,
                         input bit high_before);
        @(negedge clk) dec = high_before;
        @(negedge clk);
        step  = 0;
        trip  = trip_at;
        stale = stale_n;
        dec   = ideal_dec(0);
        if (is_cal) cal = 1'b1; else conv = 1'b1;
        repeat (len) begin
            @(posedge clk) step++;
            @(negedge clk) dec = ideal_dec(step);
        end
        cal  = 1'b0;
        conv = 1'b0;
    endtask

    // a line from az falling: 10 clocks to settle, cal, 10 for transfer, conv, 4 to read
    task automatic after_az(input int ref_trip, input int sig_trip,
                            input int ref_stale = 0, input int sig_stale = 0,
                            input bit ref_high = 1'b0, input bit sig_high = 1'b0,
                            input int conv_len = NCONV);
        clocks(10);
        phase(1'b1, NCAL, ref_trip, ref_stale, ref_high);
        clocks(10);
        held = dut.cnt;
        phase(1'b0, conv_len, sig_trip, sig_stale, sig_high);
        clocks(4);
    endtask

    // a line: auto-zero 20 clocks, then as above
    // Relative to its call at a falling edge: az high at edge 1, falls at 21, cal from 33 to 97,
    // conv from 109 to 1197, read at 1201.
    task automatic line(input int ref_trip, input int sig_trip,
                        input int ref_stale = 0, input int sig_stale = 0,
                        input bit ref_high = 1'b0, input bit sig_high = 1'b0,
                        input int conv_len = NCONV);
        @(negedge clk) az = 1'b1;
        clocks(20);
        az = 1'b0;
        after_az(ref_trip, sig_trip, ref_stale, sig_stale, ref_high, sig_high, conv_len);
    endtask

    // en low for len clocks, from falling edge at of the line running alongside
    task automatic en_drop(input int at, input int len);
        clocks(at);
        en = 1'b0;
        clocks(len);
        en = 1'b1;
    endtask

    // a line whose az falls n clocks after en rises (en low during the first 20 clocks of az)
    task automatic line_after_en(input int n);
        @(negedge clk) az = 1'b1;
        en = 1'b0;
        clocks(20);
        en = 1'b1;
        clocks(n);
        az = 1'b0;
        after_az(37, 937);
    endtask

    // a line whose az falls n clocks after a 2-clock reset is released, en high throughout
    task automatic line_after_reset(input int n);
        @(negedge clk) az = 1'b1;
        rst_n = 1'b0;
        clocks(2);
        rst_n = 1'b1;
        clocks(n);
        az = 1'b0;
        after_az(37, 937);
    endtask

    task automatic expect_result(input string name, input int want_code, input bit want_valid,
                                 input bit want_err);
        check({name, ": valid"}, valid, want_valid);
        check({name, ": range_err"}, range_err, want_err);
        if (want_valid) check({name, ": code"}, code, want_code);
    endtask

    // reset for two clocks
    task automatic do_reset;
        @(negedge clk) rst_n = 1'b0;
        clocks(2);
        rst_n = 1'b1;
    endtask

    int n;

    initial begin
        if ($test$plusargs("vcd")) begin
            $dumpfile("build/rtl/counter_tb.vcd");
            $dumpvars(0, counter_tb);
        end

        $timeformat(-9, 0, " ns", 0);

        // reset state
        #1 rst_n = 1'b0;
        #1;
        check("reset: azo", azo, 1);
        check("reset: valid", valid, 0);
        check("reset: range_err", range_err, 0);
        check("reset: code", code, 0);
        check("reset: dec_q", dec_q, 0);
        clocks(3);
        rst_n = 1'b1;

        // azo follows az 8 clocks later, both edges
        clocks(4);
        check("azo high while az high", azo, 1);
        az = 1'b0;
        n = 0;
        while (azo === 1'b1 && n < 20) begin
            @(posedge clk) #1;
            n++;
        end
        check("azo falls after az (clocks)", n, 8);
        az = 1'b1;
        n = 0;
        while (azo === 1'b0 && n < 20) begin
            @(posedge clk) #1;
            n++;
        end
        check("azo rises after az (clocks)", n, 8);

        // dec_q is dec at the last rising edge
        @(negedge clk) dec = 1'b1;
        @(posedge clk) #1 check("dec_q follows dec", dec_q, 1);
        @(negedge clk) dec = 1'b0;
        @(posedge clk) #1 check("dec_q follows dec low", dec_q, 0);

        // no valid without a reference conversion since reset
        @(negedge clk) az = 1'b0;
        clocks(10);
        conv = 1'b1;
        clocks(20);
        conv = 1'b0;
        clocks(3);
        check("conv without cal: valid", valid, 0);

        // en high since before reset: the guard runs from reset release
        clocks(GUARD);

        // normal line: reference trip 37, signal trip 937
        line(37, 937);
        expect_result("normal", 900, 1, 0);
        check("normal: held -k_ref", held, -38);
        check("normal: azo low in conversion", azo, 0);
        @(negedge clk) az = 1'b1;
        @(posedge clk) #1;
        check("valid drops at az", valid, 0);

        // counts in both orders, small and mid scale
        line(5, 6);
        expect_result("code 1", 1, 1, 0);
        line(60, 560);
        expect_result("code 500", 500, 1, 0);

        // stale high at the start of cal, and of conv
        line(37, 937, 3, 0, 1'b1, 1'b0);
        expect_result("stale at cal", 900, 1, 0);
        line(37, 937, 0, 4, 1'b0, 1'b1);
        expect_result("stale at conv", 900, 1, 0);
        line(20, 520, 2, 2, 1'b1, 1'b1);
        expect_result("stale at both", 500, 1, 0);
        // stale high lasting into the reference trip region
        line(12, 400, 10, 0, 1'b1, 1'b0);
        expect_result("long stale at cal", 388, 1, 0);

        // the sample before a phase arms it (R35): low there, high from the first sample on is a
        // crossing at step 0 (k = 1); the ramp stands at the start level before each phase (R2)
        line(0, 500);
        expect_result("cal high from its start", 500, 1, 0);
        line(37, 0);
        expect_result("conv high from its start", 0, 1, 0);
        check("conv high from its start: count", dut.cnt, 1 - 38);

        // reference never trips: low throughout
        line(-1, 500);
        expect_result("cal untripped", 0, 0, 1);
        // reference never arms: high throughout
        line(0, 500, NCAL + 2, 0, 1'b1, 1'b0);
        expect_result("cal unarmed", 0, 0, 1);
        // range_err clears at the next line
        @(negedge clk) az = 1'b1;
        @(posedge clk) #1;
        check("range_err clears at az", range_err, 0);
        line(37, 937);
        expect_result("after range_err", 900, 1, 0);

        // signal never trips: full scale, flagged
        line(30, -1);
        expect_result("conv untripped", 1023, 1, 1);

        // clamps
        line(50, 10);
        expect_result("clamp low", 0, 1, 0);
        line(40, 39);
        expect_result("clamp -1", 0, 1, 0);
        line(40, 40);
        expect_result("code 0", 0, 1, 0);
        line(2, 1025);
        expect_result("code 1023", 1023, 1, 0);
        line(2, 1026);
        expect_result("clamp 1024", 1023, 1, 0);
        line(1, 1080);
        expect_result("clamp high", 1023, 1, 0);

        // ---- ends of the correction range, -32 to +31 LSB (R35) ----
        // offset plus delay v puts the reference crossing at step 32 + v of cal, k_ref = 33 + v
        line(0, 900);
        expect_result("-32 LSB: reference crossing at step 0", 900, 1, 0);
        check("-32 LSB: held -k_ref", held, -1);
        line(63, 963);
        expect_result("+31 LSB: reference crossing at step 63", 900, 1, 0);
        check("+31 LSB: held -k_ref", held, -64);
        // one step beyond each: high at the sample before cal already, and a crossing at step 64
        line(0, 900, 0, 0, 1'b1, 1'b0);
        expect_result("-33 LSB: cal high from before its start", 0, 0, 1);
        line(64, 964);
        expect_result("+32 LSB: reference crossing at step 64", 0, 0, 1);
        // the top end after a stale high at the start of cal: it must fall first (R2)
        line(63, 963, 10, 0, 1'b1, 1'b0);
        expect_result("+31 LSB after a stale high at cal", 900, 1, 0);
        // both conversions at the ends, no input: code 0 by the counts, not by the clamp
        line(0, 0);
        expect_result("-32 LSB, no input", 0, 1, 0);
        check("-32 LSB, no input: count", dut.cnt, 0);
        line(63, 63);
        expect_result("+31 LSB, no input", 0, 1, 0);
        check("+31 LSB, no input: count", dut.cnt, 0);

        // the signal conversion's own ends: its first step, its last, and one beyond each
        // (a conv of 538 clocks keeps the code below the clamp: last step 537)
        line(37, 537, 0, 0, 1'b0, 1'b0, 538);
        expect_result("signal crossing at the last step", 500, 1, 0);
        line(37, 538, 0, 0, 1'b0, 1'b0, 538);
        expect_result("signal crossing one step past the end", 500, 1, 1);
        line(63, 1087);
        expect_result("signal crossing at step 1087 of a whole conv", 1023, 1, 0);
        check("signal crossing at step 1087: count", dut.cnt, 1088 - 64);
        line(63, 1088);
        expect_result("signal crossing at step 1088 of a whole conv", 1023, 1, 1);
        line(0, 0, 0, 0, 1'b0, 1'b1, 538);
        expect_result("conv high from before its start", 537, 1, 1);
        line(5, 0);
        expect_result("signal crossing at step 0", 0, 1, 0);
        check("signal crossing at step 0: count", dut.cnt, 1 - 6);

        // reset mid-line, in cal: no valid until a fresh complete reference conversion
        line(37, 937);
        expect_result("before reset", 900, 1, 0);
        fork
            line(37, 937);
            begin
                clocks(20 + 10 + 20);
                do_reset();
            end
        join
        expect_result("reset in cal", 0, 0, 0);
        check("reset in cal: azo", azo, 0);
        // reset in conv
        fork
            line(37, 937);
            begin
                clocks(20 + 10 + 2 + NCAL + 10 + 300);
                do_reset();
            end
        join
        expect_result("reset in conv", 0, 0, 0);
        // a line after reset whose cal is complete gives valid again
        line(37, 937);
        expect_result("after reset", 900, 1, 0);

        // a conv with no cal since the last conv: the held count is no reference
        @(negedge clk) az = 1'b1;
        clocks(20);
        az = 1'b0;
        clocks(10);
        phase(1'b0, NCONV, 500, 0, 1'b0);
        clocks(4);
        expect_result("conv without its cal", 0, 0, 0);

        // ---- enable ----
        // en low in each phase of a line: not valid; the next line, long after, is valid
        fork
            line(37, 937);
            en_drop(5, 5);
        join
        expect_result("en low in auto-zero", 0, 0, 0);
        fork
            line(37, 937);
            en_drop(50, 5);
        join
        expect_result("en low in cal", 0, 0, 0);
        line(37, 937);
        expect_result("after en low in cal", 900, 1, 0);
        fork
            line(37, 937);
            begin
                en_drop(100, 5);
                #1 check("en low in transfer gap: reference cleared", dut.ref_ok, 0);
            end
        join
        expect_result("en low in transfer gap", 0, 0, 0);
        line(37, 937);
        expect_result("after en low in transfer gap", 900, 1, 0);
        fork
            line(37, 937);
            en_drop(500, 20);
        join
        expect_result("en low in conv", 0, 0, 0);
        clocks(GUARD);  // the guard runs again from en
        line(37, 937);
        expect_result("after en low in conv", 900, 1, 0);
        // en low for 10 ns between two edges, in conv: the synchroniser clears at once
        fork
            line(37, 937);
            begin
                clocks(600);
                en = 1'b0;
                #10 en = 1'b1;
            end
        join
        expect_result("en glitch in conv", 0, 0, 0);
        clocks(GUARD);  // the guard runs again from en
        line(37, 937);
        expect_result("after en glitch", 900, 1, 0);
        // en low in the last clock of conv
        fork
            line(37, 937);
            en_drop(1196, 1);
        join
        expect_result("en low at the end of conv", 0, 0, 0);
        clocks(GUARD);

        // en low clears valid at once
        line(37, 937);
        expect_result("before en low", 900, 1, 0);
        @(negedge clk) en = 1'b0;
        #1 check("en low clears valid", valid, 0);
        clocks(3);
        en = 1'b1;
        // a line right after en rises: the guard has not run
        line(37, 937);
        expect_result("line right after en", 900, 0, 0);

        // az falling GUARD - 1 and GUARD clocks after en rises
        line_after_en(GUARD - 1);
        expect_result("az one clock inside the guard after en", 900, 0, 0);
        line_after_en(GUARD);
        expect_result("az at the guard after en", 900, 1, 0);
        line(37, 937);
        expect_result("next line after the guard", 900, 1, 0);

        // en already high at reset release: the guard runs from the release, not from en
        @(negedge clk) {az, en, rst_n} = 3'b100;
        clocks(4);
        en = 1'b1;
        clocks(GUARD + 50);
        rst_n = 1'b1;
        clocks(GUARD - 21 - 1);
        line(37, 937);
        expect_result("en high before reset release, az one clock inside the guard", 900, 0, 0);
        @(negedge clk) {az, rst_n} = 2'b10;
        clocks(4);
        rst_n = 1'b1;
        clocks(GUARD - 21);
        line(37, 937);
        expect_result("en high before reset release, az at the guard", 900, 1, 0);

        // a reset pulse with en steady high
        line_after_reset(GUARD - 1);
        expect_result("az one clock inside the guard after a reset pulse", 900, 0, 0);
        line_after_reset(GUARD);
        expect_result("az at the guard after a reset pulse", 900, 1, 0);

        // long conv: the count holds at 1024 instead of wrapping
        line(3, -1, 0, 0, 1'b0, 1'b0, 2500);
        expect_result("long conv", 1023, 1, 1);
        check("long conv: held count", dut.cnt, 1024);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures != 0) $finish_and_return(1);
        $finish(0);
    end

    // watchdog
    initial begin
        #(TCLK * 100000);
        $display("FAIL watchdog");
        $display("failures = %0d", failures + 1);
        $finish_and_return(1);
    end

endmodule
