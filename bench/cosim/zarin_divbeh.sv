`timescale 1ns/1ps
// zarin_divbeh: the settling run's behavioural divider, counting as zarin_mmd does: held
// while rst is high, its first FB edge on the K_FIRST-th clock edge after the release,
// then one every N, high for HIGH clock cycles; the clock-to-FB delay is the deck's.
// XSPICE's d_fdiv has no reset and loads its count at time 0 only, so it could not
// restart on mmd_rst (review M8).
module zarin_divbeh #(
    parameter int N = 31,
    parameter int K_FIRST = 1,
    parameter int HIGH = 15
) (
    input  wire clk,
    input  wire rst,
    output reg  fb
);
    // after the j-th edge pos = (N - K_FIRST + j) mod N: 0 on edge K_FIRST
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
