`timescale 1ns/1ps
// zarin_refmiss: a missing REF edge while LOCK is high (review N2). While
// LOCK is high FB is within a per cent of REF, so every FB period holds at
// least one REF edge of either polarity (REF toggles every 20 ns, FB's period
// is 40 ns). A second FB edge with no REF edge since the first sets miss: the
// top level clears LOCK and sets LOL at once, with no REF edge, and releases
// them through a REF synchroniser. miss holds until an FB edge sees REF move
// again. The restart of the sequencer is the watchdog's (zarin_watchdog, its
// own limit of 16 FB edges, review M13); miss does not hold the sequencer.
//
// Latency: REF stopped low, its last edge (the fall) lies between FB edges
// k and k + 1, so miss rises on FB edge k + 2, within two FB periods of REF's
// last edge; stopped high, on edge k + 1 or k + 2 after its last rise.
//
// Crossing (FB samples REF's toggles with no synchroniser; see the logic's
// description, section Missing REF edge):
//   - s_rise and s_fall sample the toggles on every FB edge and may go
//     metastable; their value is used only on the next FB edge, a whole FB
//     period later, and a late resolution only moves a REF edge into the next
//     FB period, where it still counts as seen.
//   - miss samples moved, which changes with REF's edges. With REF running,
//     every FB period longer than half a REF period holds a REF edge well
//     before its end, so moved is steady high at the FB edge; in lock the
//     rise coincides with FB's edge, but the fall, 20 ns earlier, has already
//     set moved. With LOCK low and miss low the AND holds miss's input at 0,
//     so the search's fast FB cannot disturb it.
//   - lock comes from the REF domain unsynchronised: it moves on REF's rising
//     edge, where moved is steady high and the AND steady low.
module zarin_refmiss (
    input  logic ref_clk,
    input  logic ref_arst_n,             // RST_N through its synchroniser
    input  logic fb,
    input  logic fb_arst_n,              // RST_N and EN, raw
    input  logic lock,                   // LOCK (REF domain)
    output logic miss
);
    logic t_rise, t_fall;                // REF domain: a toggle on each edge

    always_ff @(posedge ref_clk or negedge ref_arst_n) begin
        if (!ref_arst_n) t_rise <= 1'b0;
        else             t_rise <= !t_rise;
    end

    always_ff @(negedge ref_clk or negedge ref_arst_n) begin
        if (!ref_arst_n) t_fall <= 1'b0;
        else             t_fall <= !t_fall;
    end

    // ---- FB domain
    logic s_rise, s_fall, moved;         // the toggles at the last FB edge
    assign moved = (t_rise != s_rise) || (t_fall != s_fall);

    always_ff @(posedge fb or negedge fb_arst_n) begin
        if (!fb_arst_n) begin
            s_rise <= 1'b0;
            s_fall <= 1'b0;
            miss   <= 1'b0;
        end else begin
            s_rise <= t_rise;
            s_fall <= t_fall;
            miss   <= !moved && (lock || miss);
        end
    end
endmodule
