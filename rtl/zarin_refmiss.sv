`timescale 1ns/1ps
// zarin_refmiss: a missing REF edge while LOCK is high (review N2). FB samples
// REF's rise and fall toggles with no synchroniser (two flops would add two FB
// periods to the latency); the crossing is argued in the logic's description,
// section Missing REF edge. The restart is the watchdog's, not this check's.
module zarin_refmiss (
    input  logic ref_clk,
    input  logic ref_arst_n,             // rst_ok
    input  logic fb,
    input  logic fb_arst_n,              // raw RST_N and EN
    input  logic lock,                   // REF domain, unsynchronised
    output logic miss
);
    logic t_rise, t_fall;                // REF domain

    always_ff @(posedge ref_clk or negedge ref_arst_n) begin
        if (!ref_arst_n) t_rise <= 1'b0;
        else             t_rise <= !t_rise;
    end

    always_ff @(negedge ref_clk or negedge ref_arst_n) begin
        if (!ref_arst_n) t_fall <= 1'b0;
        else             t_fall <= !t_fall;
    end

    // ---- FB domain
    logic s_rise, s_fall, moved;         // s_*: may go metastable, read one FB period later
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
