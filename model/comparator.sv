// Groundquiet column, real-number model: sampler, preamp, output storage and latch.
// Time in s, levels in V. Solved event by event: between two events the inputs are constant and
// the gate nodes drift at a constant rate, so the preamp's first-order equation has a closed form
// and the state is advanced exactly to each event, with no time step.
//
//   sampling  after az falls: x = a_p (pix - pix_az) - a_n (ramp - ramp_az) + q_az + g t
//   preamp    y' = (A(cm) (x + vos_p(cm)) - y) / tau(cm), A, tau, vos_p linear in cm between the
//             two ends of the input range (cm drop 0 at vaz, cm_drop_bot at the bottom)
//   storage   after azo falls: z = k_st (y - y_azo) + q_azo + s t
//   latch     at each falling clk edge stage 1 takes sign(z + vos_l + n_k); dec follows t_l later
//             and stands until a later decision differs
//
// x = inp - inn, y = outp - outn, z = lp - ln; dec = 1 when lp > ln. The parameters come from a
// plain text file, one "name value" a line (SI units), given by +params=PATH; '#' starts a comment
// line. A missing, unknown, repeated or unreadable parameter stops the simulation.
`timescale 1ns / 1fs

module comparator (
    input  real  pix,    // pixel line at the column, V
    input  real  ramp,   // ramp line at the column, V
    input  logic clk,    // latch resets while high, decides when it falls
    input  logic az,     // input switches closed while high
    input  logic azo,    // storage switches closed while high
    output logic dec     // latch decision
);

    // ---- parameters ----
    real a_p, a_n;                     // pixel and ramp coupling to the gate nodes
    real cm_drop_bot;                  // V: bottom end of the input range below vaz
    real gain_top, gain_bot;           // A at both ends
    real tau_top, tau_bot;             // s
    real vos_top, vos_bot;             // V, input-referred
    real k_st;                         // storage divider to the latch
    real vos_l;                        // V at lp - ln
    real t_l;                          // s, falling clk edge to dec
    real droop_g, droop_s;             // V/s on the gate and storage nodes (differential)
    real q_az_rms, q_azo_rms, n_k_rms; // V rms: frozen at az, at azo (latch input), per decision
    real noise_on;                     // 1: noise terms drawn, 0: noiseless
    integer seed;

    localparam int NPAR = 19;
    string names [NPAR] = '{"a_p", "a_n", "cm_drop_bot", "gain_top", "gain_bot", "tau_top",
                            "tau_bot", "vos_top", "vos_bot", "k_st", "vos_l", "t_l", "droop_g",
                            "droop_s", "q_az_rms", "q_azo_rms", "n_k_rms", "noise_on", "seed"};
    bit seen [NPAR];

    task automatic set_param(input string name, input real value, input string where);
        int i;
        for (i = 0; i < NPAR; i++)
            if (names[i] == name) break;
        if (i == NPAR) $fatal(1, "comparator: %s: unknown parameter '%s'", where, name);
        if (seen[i]) $fatal(1, "comparator: %s: parameter '%s' given twice", where, name);
        seen[i] = 1;
        case (i)
            0: a_p = value;        1: a_n = value;        2: cm_drop_bot = value;
            3: gain_top = value;   4: gain_bot = value;   5: tau_top = value;
            6: tau_bot = value;    7: vos_top = value;    8: vos_bot = value;
            9: k_st = value;       10: vos_l = value;     11: t_l = value;
            12: droop_g = value;   13: droop_s = value;   14: q_az_rms = value;
            15: q_azo_rms = value; 16: n_k_rms = value;   17: noise_on = value;
            18: seed = $rtoi(value);
        endcase
    endtask

    task automatic read_params;
        string path, line, name, rest;
        integer fd, got, number;
        real value;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "comparator: no +params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "comparator: cannot open %s", path);
        number = 0;
        while ($fgets(line, fd)) begin
            number++;
            name = "";
            got = $sscanf(line, "%s", name);
            if (got < 1 || name.substr(0, 0) == "#") continue;
            got = $sscanf(line, "%s %f %s", name, value, rest);
            if (got != 2)
                $fatal(1, "comparator: %s line %0d: not 'name value': %s", path, number, line);
            if (value != value) $fatal(1, "comparator: %s line %0d: %s is not a number", path, number, name);
            set_param(name, value, $sformatf("%s line %0d", path, number));
        end
        $fclose(fd);
        for (int i = 0; i < NPAR; i++)
            if (!seen[i]) $fatal(1, "comparator: %s: parameter '%s' missing", path, names[i]);
        if (tau_top <= 0 || tau_bot <= 0) $fatal(1, "comparator: tau must be positive");
        if (gain_top <= 0 || gain_bot <= 0 || k_st <= 0) $fatal(1, "comparator: gains must be positive");
        if (cm_drop_bot <= 0) $fatal(1, "comparator: cm_drop_bot must be positive");
        if (t_l < 0) $fatal(1, "comparator: t_l must not be negative");
    endtask

    function automatic real gaussian(input real rms);
        gaussian = (noise_on != 0) ? rms * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
    endfunction

    // ---- state ----
    real t_now;            // s, time the state was last advanced to
    real x0;               // gate-node difference since the last input change (without the drift)
    real drop0;            // common-mode drop below vaz since the last input change
    real y;                // preamp output difference at t_now
    real pix_az, ramp_az;  // inputs when az fell
    real q_az, q_azo;      // frozen samples
    real y_azo, t_azo;     // preamp output and time when azo fell
    real t_az;             // time az fell
    logic sampling, stored, decided;

    function automatic real now_s();
        now_s = $realtime * 1.0e-9;
    endfunction

    // parameters at the common mode: linear in the drop below vaz, held outside the range
    function automatic real at_cm(input real top, input real bot, input real drop);
        real f;
        f = drop / cm_drop_bot;
        if (f < 0) f = 0;
        if (f > 1) f = 1;
        at_cm = top + f * (bot - top);
    endfunction

    function automatic real gate_diff();
        gate_diff = sampling ? 0.0 : a_p * (pix - pix_az) - a_n * (ramp - ramp_az) + q_az;
    endfunction

    function automatic real cm_drop();
        cm_drop = sampling ? 0.0 : -(a_p * (pix - pix_az) + a_n * (ramp - ramp_az)) / 2;
    endfunction

    // exact solution over [t_now, t], inputs unchanged since t_now: x = x0 + g (t - t_az)
    task automatic advance(input real t);
        real u, gain, tau, vos, slope, xs, drift;
        u = t - t_now;
        if (u <= 0) return;
        gain = at_cm(gain_top, gain_bot, drop0);
        tau = at_cm(tau_top, tau_bot, drop0);
        vos = at_cm(vos_top, vos_bot, drop0);
        slope = sampling ? 0.0 : droop_g;
        drift = sampling ? 0.0 : droop_g * (t_now - t_az);
        xs = x0 + drift + vos;
        // y_p(u) = A (xs + slope (u - tau)); y = y_p + (y(0) - y_p(0)) exp(-u / tau)
        y = gain * (xs + slope * (u - tau)) + (y - gain * (xs - slope * tau)) * $exp(-u / tau);
        t_now = t;
    endtask

    function automatic real latch_input(input real t);
        latch_input = stored ? k_st * (y - y_azo) + q_azo + droop_s * (t - t_azo) : 0.0;
    endfunction

    // Run-time override of one parameter, for benches whose stimulus is a parameter (an offset,
    // a delay, noise on or off; seed reseeds the noise). The state runs up to now on the old
    // value, then the new one holds, with the file's checks; the droop rates act from az falling,
    // as in the equations. Only after the file is read; an unknown name stops the simulation.
    task automatic set_value(input string name, input real value);
        int i;
        for (i = 0; i < NPAR; i++)
            if (names[i] == name) break;
        if (i == NPAR) $fatal(1, "comparator: set_value: unknown parameter '%s'", name);
        if (!seen[i]) $fatal(1, "comparator: set_value: '%s' before the parameter file was read", name);
        if (value != value) $fatal(1, "comparator: set_value: %s is not a number", name);
        advance(now_s());
        seen[i] = 0;
        set_param(name, value, "set_value");
        if (tau_top <= 0 || tau_bot <= 0) $fatal(1, "comparator: set_value: tau must be positive");
        if (gain_top <= 0 || gain_bot <= 0 || k_st <= 0)
            $fatal(1, "comparator: set_value: gains must be positive");
        if (cm_drop_bot <= 0) $fatal(1, "comparator: set_value: cm_drop_bot must be positive");
        if (t_l < 0) $fatal(1, "comparator: set_value: t_l must not be negative");
        x0 = gate_diff();
        drop0 = cm_drop();
    endtask

    initial begin
        read_params();
        t_now = 0;
        y = gain_top * vos_top;
        sampling = 1;
        stored = 0;
        decided = 0;
        pix_az = 0;
        ramp_az = 0;
        q_az = 0;
        q_azo = 0;
        x0 = 0;
        drop0 = 0;
        dec = 0;
    end

    // inputs: the state runs up to the change, then x takes the new inputs
    always @(pix or ramp) begin
        advance(now_s());
        x0 = gate_diff();
        drop0 = cm_drop();
    end

    always @(negedge az) begin
        advance(now_s());
        pix_az = pix;
        ramp_az = ramp;
        q_az = gaussian(q_az_rms);
        t_az = now_s();
        sampling = 0;
        x0 = gate_diff();
        drop0 = cm_drop();
    end

    always @(posedge az) begin
        advance(now_s());
        sampling = 1;
        x0 = 0;
        drop0 = 0;
    end

    always @(negedge azo) begin
        advance(now_s());
        y_azo = y;
        t_azo = now_s();
        q_azo = gaussian(q_azo_rms);
        stored = 1;
    end

    always @(posedge azo) begin
        advance(now_s());
        stored = 0;
    end

    always @(negedge clk) begin
        logic d;
        advance(now_s());
        d = (latch_input(now_s()) + vos_l + gaussian(n_k_rms)) > 0;
        dec <= #(t_l * 1.0e9) d;
    end

endmodule
