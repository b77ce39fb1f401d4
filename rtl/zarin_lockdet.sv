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
    logic       bad, fall;
    logic [6:0] good_n;                  // held at GOOD
    logic [8:0] bad_n;                   // consecutive bad cycles while locked

    assign bad     = up_late || dn_late;
    assign fall    = closed && lock && (slip || range_err || (bad && bad_n == 9'(BAD - 1)));
    assign lol_set = fall;

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            lock    <= 1'b0;
            good_n  <= 7'd0;
            bad_n   <= 9'd0;
        end else begin
            if (!closed || restart) begin
                lock   <= 1'b0;      // loop open: no LOL
                good_n <= 7'd0;
                bad_n  <= 9'd0;
            end else if (fall) begin
                lock    <= 1'b0;
                good_n  <= 7'd0;
                bad_n   <= 9'd0;
            end else begin
                good_n <= bad ? 7'd0 : (good_n == 7'(GOOD) ? good_n : good_n + 7'd1);
                bad_n  <= (bad && lock) ? bad_n + 9'd1 : 9'd0;
                if (!lock && !bad && !range_err && good_n == 7'(GOOD - 1)) lock <= 1'b1;
            end
        end
    end
endmodule
