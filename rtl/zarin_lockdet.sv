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
module zarin_lockdet #(
    parameter int GOOD = 64,
    parameter int BAD  = 256
) (
    input  logic clk,                    // REF
    input  logic arst_n,                 // the sequencer's reset: EN, RST_N, the watchdog's hold
    input  logic up_late,                // synchronised
    input  logic dn_late,                // synchronised
    input  logic closed,                 // the loop is closed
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
            if (!closed) begin
                lock   <= 1'b0;      // the loop opened: a restart (write of N), no LOL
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
