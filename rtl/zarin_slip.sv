`timescale 1ns/1ps
// zarin_slip: cycle slips (review R1; specification, Figures, loop: FB's edges
// paired with REF's, a slip is |theta| >= one REF period). A Gray-coded count
// of FB edges, clocked by FB, crosses into REF through two flops, at two
// sampling points: REF's rising edge k (pos) and half a period later (neg),
// each followed by a REF flop, so both reach the comparison on edge k + 1,
// with REF's own edge count delayed to match.
//
//   neg: FB edges before REF_k + 20 ns. While |theta| < 20 ns this counts
//        FB's edge k whatever theta's sign: d_neg = REF count - neg is the
//        pairing's constant c. It is learnt on clean cycles (up_late and
//        dn_late low: |theta| inside the 2 ns lock window) while LOCK is
//        low, and frozen while LOCK is high.
//   pos: FB edges before REF_k: FB's edge k counts only if theta_k < 0, so
//        d_pos - c is 0 or 1 exactly while -40 ns < theta_k < 40 ns, and
//        leaves that pair exactly when a slip occurs.
//
// The pairing is learnt, not assumed, so the divider's first edge after its
// restart (the closing REF edge's partner) and slips while the loop acquires
// need no special case. Sampling at REF's rising edge alone could not tell
// theta's sign at lock, and could learn a pairing one edge off.
module zarin_slip (
    input  logic fb,
    input  logic fb_arst,                // the divider's restart (mmd_rst): holds the FB count
    input  logic ref_clk,
    input  logic arst_n,                 // the sequencer's reset (REF domain)
    input  logic clean,                  // this cycle: up_late and dn_late both low (synchronised)
    input  logic lock,                   // LOCK: the pairing is frozen and checked
    output logic slip                    // pulse: a cycle slip with LOCK high
);
    // ---- FB domain: Gray-coded FB edge count (registered: one bit moves an edge)
    logic [3:0] fb_bin, fb_gray, fb_next;
    assign fb_next = fb_bin + 4'd1;

    always_ff @(posedge fb or posedge fb_arst) begin
        if (fb_arst) begin
            fb_bin  <= 4'd0;
            fb_gray <= 4'd0;
        end else begin
            fb_bin  <= fb_next;
            fb_gray <= fb_next ^ (fb_next >> 1);
        end
    end

    // ---- REF domain
    logic [3:0] p1, p2, n1, n2, r, r1, c, d_pos, d_neg;

    always_ff @(negedge ref_clk or negedge arst_n) begin
        if (!arst_n) n1 <= 4'd0;
        else         n1 <= fb_gray;      // half a period after REF's edge
    end

    always_ff @(posedge ref_clk or negedge arst_n) begin
        if (!arst_n) begin
            p1 <= 4'd0; p2 <= 4'd0; n2 <= 4'd0;
            r  <= 4'd0; r1 <= 4'd0;
        end else begin
            p1 <= fb_gray;               // at REF's edge k
            p2 <= p1;                    // edge k + 1
            n2 <= n1;                    // edge k + 1
            r  <= r + 4'd1;
            r1 <= r;                     // REF's count, delayed as p2 and n2
        end
    end

    function automatic logic [3:0] gray2bin(input logic [3:0] g);
        return {g[3], g[3] ^ g[2], g[3] ^ g[2] ^ g[1], g[3] ^ g[2] ^ g[1] ^ g[0]};
    endfunction

    assign d_pos = r1 - gray2bin(p2);
    assign d_neg = r1 - gray2bin(n2);

    logic out_of_pair;
    assign out_of_pair = !(d_pos == c || d_pos == c + 4'd1);

    always_ff @(posedge ref_clk or negedge arst_n) begin
        if (!arst_n) begin
            c    <= 4'd0;
            slip <= 1'b0;
        end else begin
            slip <= lock && out_of_pair;
            if (!lock && clean) c <= d_neg;
        end
    end
endmodule
