`timescale 1ns/1ps
// zarin_lockdet: the lock detector (review R2).
// restart beside closed: closed is registered and falls only on the edge that
// takes a write of N, so LOCK read from it alone would stay high one REF cycle
// with the loop open (review M10).
module zarin_lockdet #(
    parameter int GOOD = 64,
    parameter int BAD  = 256             // a band hop's transient: about 20 to 40 bad cycles at the plan's bandwidth
) (
    input  logic clk,                    // REF
    input  logic arst_n,                 // sequencer's reset or a missing REF edge
    input  logic up_late,                // synchronised
    input  logic dn_late,
    input  logic closed,
    input  logic restart,                // valid write of N: the loop opens on this edge
    input  logic range_err,
    input  logic slip,
    output logic lock,
    output logic lol_set                 // a fall by the detector itself
);
    // with RANGE_ERR: 4096 cycles of 40 ns; a rail 0.05 % short drifts theta 20 ps a cycle,
    // a whole 40 ns in 2000 cycles, and the window is narrower than that
    localparam int GOOD_RANGE = 4096;
    localparam int GW = $clog2(GOOD_RANGE + 1);

    logic          bad, fall, enough;
    logic [GW-1:0] good_n;               // consecutive clean cycles, held at GOOD_RANGE
    logic [8:0]    bad_n;                // consecutive bad cycles while locked

    assign bad     = up_late || dn_late;
    assign enough  = good_n >= (range_err ? GW'(GOOD_RANGE - 1) : GW'(GOOD - 1));
    assign fall    = closed && lock && (slip || (bad && (range_err || bad_n == 9'(BAD - 1))));
    assign lol_set = fall;

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            lock    <= 1'b0;
            good_n  <= '0;
            bad_n   <= 9'd0;
        end else begin
            if (!closed || restart) begin
                lock   <= 1'b0;      // loop open: no LOL
                good_n <= '0;
                bad_n  <= 9'd0;
            end else if (fall) begin
                lock    <= 1'b0;
                good_n  <= '0;
                bad_n   <= 9'd0;
            end else begin
                good_n <= bad ? '0 : (good_n == GW'(GOOD_RANGE) ? good_n : good_n + 1'b1);
                bad_n  <= (bad && lock) ? bad_n + 9'd1 : 9'd0;
                if (!lock && !bad && enough) lock <= 1'b1;
            end
        end
    end
endmodule
