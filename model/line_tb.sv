// Whole lines on the model: the column's real-number model (model/comparator.sv) driving the
// counter (rtl/counter.sv), one line after another in one simulation, each with its own auto-zero,
// its own 64-step reference conversion and its own signal conversion, timed as bench/line.inc
// times the transistor lines (in clocks of 50 ns, rising edges at k, controls at falling edges):
//
//   az      high 20 clocks (the first line from the start to clock 30.5, past the guard)
//   ramp    32 steps above its auto-zero level from clock a + 10, 10 clocks before cal rises
//   cal     c + 0.5 to c + 64.5 (c = a + 20); the ramp falls one step at each edge c + n, n = 1..64
//   ramp    back to +32 steps at c + 66; the pixel falls by vin at c + 67
//   conv    s + 0.5 to s + N + 0.5 (s = c + 98); the ramp falls one step at each edge s + n,
//           n = 1..N, whatever the trip: N = +ramp_steps, 1088 (1024 steps and the 64 that the
//           correction range needs)
//   read    code, valid and range_err at s + N + 2.5
//   rest    the ramp back at 0.6 V at s + N + 3, the pixel at 0.9 V at s + N + 11, the next az
//           rising at s + N + 14.5 (the ramp at rest 11.5 clocks before it, the pixel 3.5)
//
// The ramp reaches the column through 2 kOhm on 5 pF and the pixel through 10 kOhm on 1 pF: a
// staircase through a first-order lag follows it by the time constant, so the column sees each
// move 10 ns after the generator's edge (model/decision_tb.sv does the same).
//
// The model starts at its operating point (the bias is not modelled), so the counter is built
// with a short enable guard, as the transistor decks that judge no start-up build it (Makefile,
// SHORT_GUARD): GUARD = 16, and the first az falls 24 clocks after reset is released.
//
// Run-time arguments:
//   +params=PATH       the model's parameters (read by the model)
//   +vin_start=V +vin_step=V +lines=N   a sweep of N lines: vin_start + i vin_step
//   +vin_file=PATH     or a list: one vin (V) a line, '#' starts a comment line
//   +phase=F           reference-crossing phase added to the model's own, in LSB, 0 <= F < 1: an
//                      input-referred offset of F steps, the same in both conversions, applied
//                      as the ramp at the column standing F LSB below its staircase from the
//                      +32-step rise to its return to rest (default 0: the model's own offset)
//   +ramp_steps=N      clocks of conv and steps of the signal ramp (default 1088)
//
// Records, one 'line' a line, and for each of its conversions one 'cross' with the decision
// clock that the counter stopped on (the clock before dec_q's first rise inside the phase, as
// measure/hold.py takes it) and, for the clocks from 8 before it to 4 after it, the ramp level at
// the column and the latch input z = lp - ln (the model's latch_input, without vos_l) at the
// falling edge, where the model decides. conv=0 is the reference, conv=1 the signal conversion;
// clock=-1 says that the phase never tripped. Python takes the crossing levels from them
// (measure/linearity.py). Any bad argument stops the run with $fatal.
`timescale 1ns / 1fs

module line_tb;
    localparam real TCLK = 50e-9;
    localparam real LSB = 0.5e-3;
    localparam real R0 = 0.6;           // ramp at rest, V
    localparam real P0 = 0.9;           // pixel reset level, V
    localparam real T_LINE = 2e3 * 5e-12;
    localparam real EDGE = 0.5e-9;      // midpoint of a 1 ns edge
    localparam int GUARD = 16;          // short guard: the model starts at its operating point
    localparam int A1 = 30;             // clock after which the first az falls
    localparam int BEFORE = 8;          // clocks recorded before the decision that stopped
    localparam int AFTER = 4;           // and after it
    localparam int DEPTH = 4096;        // ring of recorded clocks, longer than a line
    localparam int MAXLINES = 100000;

    real pix, ramp;
    logic clk, rst_n, az, cal, conv;
    wire dec, azo, dec_q, valid, range_err;
    wire [9:0] code;

    comparator dut (.pix(pix), .ramp(ramp), .clk(clk), .az(az), .azo(azo), .dec(dec));
    counter #(.GUARD(GUARD)) ctr (.clk(clk), .rst_n(rst_n), .en(1'b1), .az(az), .cal(cal),
                                  .conv(conv), .dec(dec), .azo(azo), .dec_q(dec_q), .code(code),
                                  .valid(valid), .range_err(range_err));

    // ---- run-time arguments ----
    real vins [];
    real phase;
    integer steps;

    // a plusarg as a number: absent leaves found 0, anything but one number stops the run
    task automatic number_arg(input string name, input bit whole, output real value, output bit found);
        string text, rest;
        integer got, count;
        found = $value$plusargs({name, "=%s"}, text);
        if (!found) return;
        if (whole) begin
            got = $sscanf({text, " "}, "%d %s", count, rest);
            value = count;
        end else
            got = $sscanf({text, " "}, "%f %s", value, rest);
        if (got != 1 || value != value) $fatal(1, "line_tb: +%s=%s is not one number", name, text);
    endtask

    task automatic read_arguments;
        string path, text, word;
        real start, step, value, number_of;
        integer n, fd, got, number;
        bit found;
        number_arg("phase", 0, phase, found);
        if (!found) phase = 0.0;
        if (phase < 0.0 || phase >= 1.0) $fatal(1, "line_tb: +phase=%g is not in [0, 1) LSB", phase);
        number_arg("ramp_steps", 1, number_of, found);
        steps = found ? $rtoi(number_of) : 1088;
        if (steps < 64 || steps > 2000) $fatal(1, "line_tb: +ramp_steps=%0d is not in 64..2000", steps);
        if ($value$plusargs("vin_file=%s", path)) begin
            fd = $fopen(path, "r");
            if (fd == 0) $fatal(1, "line_tb: cannot open %s", path);
            n = 0;
            number = 0;
            vins = new [MAXLINES];
            while ($fgets(text, fd)) begin
                number++;
                text = {text, " "};
                got = $sscanf(text, "%s", word);
                if (got < 1 || word.substr(0, 0) == "#") continue;
                got = $sscanf(text, "%f %s", value, word);
                if (got != 1 || value != value)
                    $fatal(1, "line_tb: vin file line %0d is not one number: %s", number, text);
                if (n == MAXLINES) $fatal(1, "line_tb: more than %0d lines", MAXLINES);
                vins[n++] = value;
            end
            $fclose(fd);
            vins = new [n] (vins);
        end else begin
            number_arg("vin_start", 0, start, found);
            if (!found) $fatal(1, "line_tb: no +vin_start=V or +vin_file=PATH");
            number_arg("lines", 1, number_of, found);
            n = found ? $rtoi(number_of) : 1;
            number_arg("vin_step", 0, step, found);
            if (!found) begin
                if (n != 1) $fatal(1, "line_tb: a sweep of %0d lines needs +vin_step=V", n);
                step = 0.0;
            end
            if (n < 1 || n > MAXLINES) $fatal(1, "line_tb: +lines=%0d is not in 1..%0d", n, MAXLINES);
            vins = new [n];
            for (int i = 0; i < n; i++) vins[i] = start + i * step;
        end
        if (vins.size() == 0) $fatal(1, "line_tb: no input given");
        // the pixel moves 0 to 0.55 V at most: the model's input range, with the ramp's 32 steps
        foreach (vins[i])
            if (vins[i] < -0.02 || vins[i] > 0.55) $fatal(1, "line_tb: vin %g V is out of range", vins[i]);
    endtask

    // wait until absolute time t (s)
    task automatic wait_to(input real t);
        if (t * 1e9 > $realtime) #(t * 1e9 - $realtime);
        else if (t * 1e9 < $realtime - 1e-6) $fatal(1, "line_tb: schedule runs backwards at %g s", t);
    endtask

    // the clock's edge midpoint: rising at whole x, falling at x + 0.5
    function automatic real at_clock(input real x);
        at_clock = x * TCLK + EDGE;
    endfunction

    // ---- clock ----
    initial begin
        clk = 0;
        #(EDGE * 1e9);
        forever begin
            clk = 1;
            #(TCLK * 1e9 / 2) clk = 0;
            #(TCLK * 1e9 / 2);
        end
    end

    // ---- recording: z and the ramp at each falling edge, the trips at each rising edge ----
    integer kclk = -1;                 // rising edges so far, the first is clock 0
    real z_at [DEPTH], ramp_at [DEPTH];
    integer trip [2];                  // decision clock of the trip, reference and signal
    logic dq_before = 0;
    integer phase_before = -1;

    // z and the ramp of the decision at the falling edge before each rising edge: no input moves
    // between the two, so the model's state still stands at that falling edge (checked)
    always @(posedge clk) begin
        integer now_phase;
        real t;
        kclk++;
        if (kclk > 0) begin
            t = at_clock(kclk - 0.5);
            if (dut.t_now < t - 1e-15 || dut.t_now > t + 1e-15)
                $fatal(1, "line_tb: the model's state is not at the falling edge %g s", t);
            z_at[(kclk - 1) % DEPTH] = dut.latch_input(dut.t_now);
            ramp_at[(kclk - 1) % DEPTH] = ramp;
        end
        // cal and conv move at falling edges; dec_q takes its new value at this edge
        now_phase = cal ? 0 : conv ? 1 : -1;
        #1;
        if (now_phase >= 0 && now_phase != phase_before) trip[now_phase] = -1;
        if (now_phase >= 0 && trip[now_phase] < 0 && !dq_before && dec_q === 1'b1)
            trip[now_phase] = kclk - 1;
        dq_before = dec_q === 1'b1;
        phase_before = now_phase;
    end

    task automatic print_crossing(input integer n, input integer which);
        string text;
        integer k;
        text = $sformatf("cross n=%0d conv=%0d clock=%0d", n, which, trip[which]);
        if (trip[which] >= 0)
            for (int j = 0; j <= BEFORE + AFTER; j++) begin
                k = trip[which] - BEFORE + j;
                text = {text, $sformatf(" ramp_%0d=%.10e z_%0d=%.8e", j, ramp_at[k % DEPTH], j, z_at[k % DEPTH])};
            end
        $display("%s", text);
    endtask

    // ---- the lines ----
    initial begin
        integer a, c, s, next;
        real up;
        read_arguments();
        pix = P0;
        ramp = R0;
        az = 1;
        cal = 0;
        conv = 0;
        rst_n = 1;
        trip[0] = -1;
        trip[1] = -1;
        #1 rst_n = 0;
        $display("setup lines=%0d phase=%.6f ramp_steps=%0d noise_on=%g guard=%0d lsb=%g",
                 vins.size(), phase, steps, dut.noise_on, GUARD, LSB);
        wait_to(at_clock(6.5));
        rst_n = 1;
        a = A1;
        up = R0 + LSB * (32 - phase);
        foreach (vins[n]) begin
            if (n > 0) begin
                wait_to(at_clock(a - 20 + 0.5));
                az = 1;
            end
            c = a + 20;
            s = c + 98;
            next = s + steps + 14;
            wait_to(at_clock(a + 0.5));
            az = 0;
            wait_to(at_clock(a + 10) + T_LINE);
            ramp = up;
            wait_to(at_clock(c + 0.5));
            cal = 1;
            for (int k = 1; k <= 64; k++) begin
                wait_to(at_clock(c + k) + T_LINE);
                ramp = up - k * LSB;
            end
            wait_to(at_clock(c + 64.5));
            cal = 0;
            wait_to(at_clock(c + 66) + T_LINE);
            ramp = up;
            wait_to(at_clock(c + 67) + T_LINE);
            pix = P0 - vins[n];
            wait_to(at_clock(s + 0.5));
            conv = 1;
            for (int k = 1; k <= steps; k++) begin
                wait_to(at_clock(s + k) + T_LINE);
                ramp = up - k * LSB;
            end
            wait_to(at_clock(s + steps + 0.5));
            conv = 0;
            wait_to(at_clock(s + steps + 2.5));
            $display("line n=%0d vin=%.9e code=%0d valid=%0d range_err=%0d pix_ref=%.9e pix_sig=%.9e",
                     n, vins[n], code, valid === 1'b1, range_err !== 1'b0, P0, P0 - vins[n]);
            print_crossing(n, 0);
            print_crossing(n, 1);
            wait_to(at_clock(s + steps + 3) + T_LINE);
            ramp = R0;
            wait_to(at_clock(next - 3) + T_LINE);
            pix = P0;
            a = next + 20;
        end
        $display("end lines=%0d at=%.9e", vins.size(), $realtime * 1e-9);
        $finish;
    end
endmodule
