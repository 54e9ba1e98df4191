// Reset test: no output bit may be X or Z once reset has been applied
`timescale 1ns / 1ps

module reset_tb;

    logic       clk = 1'b0, rst_n = 1'b1;
    logic       en, az, cal, conv, dec; // X until reset is released
    logic       azo, dec_q, valid, range_err;
    logic [9:0] code;

    counter dut (.*);

    always #25 clk = ~clk;

    // one bit a flag, so each unknown output bit counts once
    logic [13:0] seen_unknown = '0;
    int          samples = 0;

    task automatic sample;
        logic [13:0] outs;
        outs = {azo, dec_q, code, valid, range_err};
        for (int i = 0; i < 14; i++)
            if (outs[i] === 1'bx || outs[i] === 1'bz) seen_unknown[i] = 1'b1;
        samples++;
    endtask

    int unknown_outputs;

    initial begin
        // flops start unknown; reset with the clock running and every input unknown
        #10 rst_n = 1'b0;
        #1 sample();
        repeat (4) @(posedge clk) #1 sample();

        // release with known inputs, and run through one short line
        @(negedge clk) {en, az, cal, conv, dec} = 5'b11000;
        rst_n = 1'b1;
        repeat (10) @(posedge clk) #1 sample();
        // en low and back: the enable flags clear and restart
        @(negedge clk) en = 1'b0;
        repeat (4) @(posedge clk) #1 sample();
        @(negedge clk) en = 1'b1;
        repeat (10) @(posedge clk) #1 sample();
        @(negedge clk) az = 1'b0;
        repeat (10) @(posedge clk) #1 sample();
        @(negedge clk) cal = 1'b1;
        repeat (8) @(posedge clk) #1 sample();
        @(negedge clk) dec = 1'b1;
        repeat (8) @(posedge clk) #1 sample();
        @(negedge clk) {cal, dec} = 2'b00;
        repeat (4) @(posedge clk) #1 sample();
        @(negedge clk) conv = 1'b1;
        repeat (20) @(posedge clk) #1 sample();
        @(negedge clk) dec = 1'b1;
        repeat (4) @(posedge clk) #1 sample();
        @(negedge clk) conv = 1'b0;
        repeat (4) @(posedge clk) #1 sample();

        unknown_outputs = $countones(seen_unknown);
        if (seen_unknown != 0)
            $display("unknown bits {azo, dec_q, code[9:0], valid, range_err} = %b", seen_unknown);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs != 0) $finish_and_return(1);
        $finish(0);
    end

endmodule
