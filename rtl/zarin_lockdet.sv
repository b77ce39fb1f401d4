`timescale 1ns/1ps
// zarin_lockdet: the lock detector (architecture, section Logic; review R2).
// It reads up_late and dn_late, the PFD's samplers (UP still high at
// REF + tau, DN still high at FB + tau), after two REF flops each: a cycle is
// clean when both are low, that is when |theta| is inside the lock window
// tau - t_rst. LOCK rises after GOOD consecutive clean cycles of the closed
// loop; it falls on a cycle slip, or after BAD consecutive bad cycles, never
// on a band hop's transient alone (about 20 to 40 bad cycles at the plan's
// bandwidth). lol_set marks a fall by the detector itself; a fall by EN,
// RST_N or a write of N (the loop opens, or the reset clears LOCK) sets no LOL.
//
// LOCK falls on the very REF edge that takes a valid write of N (restart),
// the edge on which the sequencer opens the loop at the new ratio: `closed`
// is registered and falls only on that same edge, so LOCK read from it would
// stay high one more REF cycle with the loop open (review M10). EN low, RST_N,
// the watchdog's hold and a missing REF edge in lock (zarin_refmiss, review
// N2) clear it at once through arst_n; a refused write of N (outside 16..31)
// is no restart and leaves LOCK as it is.
module zarin_lockdet #(
    parameter int GOOD = 64,
    parameter int BAD  = 256
) (
    input  logic clk,                    // REF
    input  logic arst_n,                 // the sequencer's reset (EN, RST_N, the watchdog's hold) or a missing REF edge
    input  logic up_late,                // synchronised
    input  logic dn_late,                // synchronised
    input  logic closed,                 // the loop is closed
    input  logic restart,                // a valid write of N on this edge: the loop opens on it
    input  logic range_err,              // RANGE_ERR: LOCK stays low
    input  logic slip,                   // a cycle slip while locked
    output logic lock,
    output logic lol_set                 // LOCK falls on this edge by the detector (slip, bad cycles, RANGE_ERR):
                                         // the register block sets LOL on the same edge
);
    logic       bad, fall;
    logic [6:0] good_n;                  // consecutive clean cycles, held at GOOD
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
                lock   <= 1'b0;      // the loop opens on this edge (write of N) or is open: no LOL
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
