`timescale 1ns/1ps
// zarin_fbcount: the search's FB-clocked counter and its gate handshake (review R1).
// REF reads the difference of two frozen counts, so nothing is cleared across
// the domains.
module zarin_fbcount #(
    parameter int CW = 10                // 1023 edges: FB up to 16 x REF over 64 cycles
) (
    input  logic          fb,
    input  logic          ref_clk,
    input  logic          arst_n,        // raw RST_N: the count itself needs no reset
    input  logic          gate,          // REF domain
    output logic          ack,           // FB side's gate, back in REF
    output logic [CW-1:0] count          // read by REF only while ack is low
);
    logic gate_fb;

    zarin_sync u_gate (.clk(fb), .arst_n(arst_n), .d(gate), .q(gate_fb));
    zarin_sync u_ack  (.clk(ref_clk), .arst_n(arst_n), .d(gate_fb), .q(ack));

    always_ff @(posedge fb or negedge arst_n) begin
        if (!arst_n)      count <= '0;
        else if (gate_fb) count <= count + 1'b1;
    end
endmodule
