`timescale 1ns/1ps
// zarin_slip: cycle slips (review R1). FB's Gray count is sampled at REF's rise
// and half a period later, and the pairing is learnt on clean cycles, not
// assumed: the rise alone cannot tell theta's sign at lock (failure note
// "Logic: the slip count learnt a pairing one edge off"). The argument: the
// logic's description, section Cycle slips.
module zarin_slip (
    input  logic fb,
    input  logic fb_arst,                // mmd_rst
    input  logic ref_clk,
    input  logic arst_n,                 // sequencer's reset
    input  logic clean,                  // up_late and dn_late low
    input  logic lock,                   // pairing frozen and checked
    output logic slip                    // pulse
);
    // ---- FB domain: registered Gray count, one bit moves an edge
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
