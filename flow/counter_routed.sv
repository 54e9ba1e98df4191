// The routed counter under the name the benches instantiate: run.sh renames the flow's netlist
// (build/flow/.../6_final.v) to counter_routed and puts this shell around it, so that the logic
// bench (tb/logic_tb.sv) and the unit bench (tb/counter_tb.sv) run unchanged on the gates, with the
// Liberty cells' Verilog models and no delays. The shell gives back the two inner signals that the
// benches read by name (cnt, ref_ok).
`timescale 1ns / 1ps

module counter #(
    parameter int GUARD = 768   // the netlist is the product's counter; nothing else is accepted
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       az,
    input  logic       cal,
    input  logic       conv,
    input  logic       dec,
    output logic       azo,
    output logic       dec_q,
    output logic [9:0] code,
    output logic       valid,
    output logic       range_err
);
    initial if (GUARD != 768) begin
        $display("counter_routed: the routed netlist has GUARD 768, not %0d", GUARD);
        $finish_and_return(2);
    end

    counter_routed gates (.*);

    logic signed [11:0] cnt;
    logic               ref_ok;
    assign cnt = {gates.\cnt[11] , gates.\cnt[10] , gates.\cnt[9] , gates.\cnt[8] , gates.\cnt[7] ,
                  gates.\cnt[6] , gates.\cnt[5] , gates.\cnt[4] , gates.\cnt[3] , gates.\cnt[2] ,
                  gates.\cnt[1] , gates.\cnt[0] };
    assign ref_ok = gates.ref_ok;
endmodule
