`timescale 1ns/1ps
// zarin_fbcount: the search's FB counter (review R1). FB is never sampled by
// REF: a counter clocked by FB counts FB edges while the REF-timed gate,
// passed through two FB flops, is open. The gate's FB-side state returns to
// REF through two REF flops (ack); once ack is low the counter is frozen and
// REF reads it. The sequencer takes the difference of two frozen readings,
// so the counter needs no clearing across the domains.
module zarin_fbcount #(
    parameter int CW = 10                // counter width: 1023 edges, FB up to 16 x REF over 64 cycles
) (
    input  logic          fb,
    input  logic          ref_clk,
    input  logic          arst_n,        // RST_N (raw, asynchronous): the counter's value itself needs no reset
    input  logic          gate,          // REF domain: open for M REF cycles
    output logic          ack,           // REF domain: the FB side's gate, two REF edges late
    output logic [CW-1:0] count          // FB domain, read by REF only while ack is low
);
    logic gate_fb;                       // the gate in the FB domain

    zarin_sync u_gate (.clk(fb), .arst_n(arst_n), .d(gate), .q(gate_fb));
    zarin_sync u_ack  (.clk(ref_clk), .arst_n(arst_n), .d(gate_fb), .q(ack));

    always_ff @(posedge fb or negedge arst_n) begin
        if (!arst_n)      count <= '0;
        else if (gate_fb) count <= count + 1'b1;
    end
endmodule
