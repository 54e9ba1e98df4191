// Decision bench on the model: the decision deck's stimulus (bench/decision.sp), 8 crossings
// spread over one clock period at the real ramp slope.
// Times of the deck: tclk 50 ns, az falls at clock a + 0.5, azo 8 clocks later; window j starts at
// clock b + 30 j with a jump to 12 + j/8 steps above the auto-zero level, and 7 clocks later the
// ramp falls one 0.5 mV step a clock, 24 steps. Each edge is taken at its midpoint (the deck's
// clock and control edges take 1 ns, the ramp's steps 0.02 clocks, the jumps one clock). The ramp
// reaches the column through the deck's 2 kOhm onto 5 pF: a staircase through a first-order lag
// follows it by the lag's time constant, so the column sees the generator 10 ns late.
// Prints 'crossing at=T end=T' as the deck does and 'dec at=T level=L' at each change of dec.
`timescale 1ns / 1fs

module decision_tb;
    localparam real TCLK = 50e-9;
    localparam real LSB = 0.5e-3;
    localparam real A = 140;            // az falls after clock a
    localparam real B = A + 14;         // first window
    localparam real SPAN = 30;          // clocks a window
    localparam real R0 = 0.6;           // ramp at rest, V
    localparam real P0 = 0.9;           // pixel, V
    localparam real T_LINE = 2e3 * 5e-12;
    localparam real EDGE = 0.5e-9;      // midpoint of a 1 ns edge
    localparam real T_STOP = (B + 8 * SPAN + 4) * TCLK;

    real pix, ramp;
    logic clk, az, azo, dec;

    comparator dut (.pix(pix), .ramp(ramp), .clk(clk), .az(az), .azo(azo), .dec(dec));

    // wait until absolute time t (s)
    task automatic wait_to(input real t);
        if (t * 1e9 > $realtime) #(t * 1e9 - $realtime);
    endtask

    initial begin
        clk = 0;
        forever begin
            #(EDGE * 1e9) clk = 1;
            #(TCLK * 1e9 / 2) clk = 0;
            #(TCLK * 1e9 / 2 - EDGE * 1e9);
        end
    end

    initial begin
        az = 1;
        azo = 1;
        wait_to((A + 0.5) * TCLK + EDGE);
        az = 0;
        wait_to((A + 8.5) * TCLK + EDGE);
        azo = 0;
    end

    // ramp at the column, in steps above its rest level
    initial begin
        pix = P0;
        ramp = R0;
        for (int j = 0; j < 8; j++) begin
            wait_to((B + j * SPAN + 0.5) * TCLK + T_LINE);
            ramp = R0 + LSB * (12 + j / 8.0);
            for (int n = 0; n < 24; n++) begin
                wait_to((B + j * SPAN + 7 + n + 0.01) * TCLK + T_LINE);
                ramp = R0 + LSB * (12 + j / 8.0 - (n + 1));
            end
        end
        wait_to((B + 8 * SPAN + 0.5) * TCLK + T_LINE);
        ramp = R0;
    end

    initial begin
        for (int k = 0; k < 8; k++)
            $display("crossing at=%.9e end=%.9e", (B + k * SPAN + 18 + k / 8.0) * TCLK,
                     (B + k * SPAN + SPAN) * TCLK);
        $display("clock period=%.9e rise=%.9e stop=%.9e", TCLK, EDGE, T_STOP);
        wait_to(T_STOP);
        $display("end at=%.9e", T_STOP);
        $finish;
    end

    always @(dec) $display("dec at=%.9e level=%0d", $realtime * 1e-9, dec);
endmodule
