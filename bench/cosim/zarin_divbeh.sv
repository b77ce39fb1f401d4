`timescale 1ns/1ps
// zarin_divbeh: the behavioural divider of the loop bench's settling run
// (specification, Figures, loop). It counts as the transistor divider
// zarin_mmd does, measured at the corner by the bench (bench/blocks.py,
// divider): held while rst is high; after rst falls, its first FB rising
// edge comes on the K_FIRST-th clock rising edge, then one every N; FB stays
// high for HIGH clock cycles (8 + 4 p2 + 2 p1 + p0 of zarin_mmd: 15 at
// N = 31). The measured clock-edge-to-FB delay is the deck's, on the FB
// output's XSPICE buffer; this module has none.
// XSPICE's d_fdiv has no reset and loads its count at time 0 only, so it
// could not restart on mmd_rst (review M8).
module zarin_divbeh #(
    parameter int N = 31,
    parameter int K_FIRST = 1,
    parameter int HIGH = 15
) (
    input  wire clk,
    input  wire rst,
    output reg  fb
);
    // pos after the j-th clock edge since the release is (N - K_FIRST + j) mod N:
    // 0 on edges K_FIRST, K_FIRST + N, ...; FB is high while pos < HIGH.
    localparam int START = (N - (K_FIRST % N)) % N;
    integer pos = START;
    initial fb = 1'b0;
    always @(posedge clk or posedge rst) begin
        if (rst) begin
            pos <= START;
            fb  <= 1'b0;
        end else begin
            pos <= pos == N - 1 ? 0 : pos + 1;
            fb  <= (pos == N - 1 ? 0 : pos + 1) < HIGH;
        end
    end
endmodule
