// Switching activity for the counter's power: a second top beside the logic bench (tb/logic_tb.sv,
// the counter around the real-number model) that dumps every net and cell pin of the routed counter
// (flow/counter_routed.sv) while that bench runs (20 MHz clock, all of its cases); OpenSTA's
// read_vcd takes the cells' pins by name. flow/run.sh compiles both tops: iverilog -s logic_tb -s counter_vcd.
`timescale 1ns / 1ps

module counter_vcd;
    string path;
    initial begin
        if (!$value$plusargs("activity=%s", path)) begin
            $display("counter_vcd: no +activity=FILE given");
            $finish_and_return(2);
        end
        $dumpfile(path);
        $dumpvars(0, logic_tb.ctr.gates);
    end
endmodule
