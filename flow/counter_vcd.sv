// Switching activity for the counter's power: a second top beside tb/counter_tb.sv that dumps
// every net and cell pin of the routed counter (flow/counter_routed.sv) while that bench runs
// (20 MHz clock, all of its cases); OpenSTA's read_vcd takes the cells' pins by name.
// The logic bench around the real-number model (tb/logic_tb.sv) is to replace counter_tb here
// once it exists. flow/run.sh compiles both tops: iverilog -s counter_tb -s counter_vcd.
`timescale 1ns / 1ps

module counter_vcd;
    string path;
    initial begin
        if (!$value$plusargs("activity=%s", path)) begin
            $display("counter_vcd: no +activity=FILE given");
            $finish_and_return(2);
        end
        $dumpfile(path);
        $dumpvars(0, counter_tb.dut.gates);
    end
endmodule
