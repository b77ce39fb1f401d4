`timescale 1ns/1ps
// zarin_watchdog: loss of reference (review R9). REF counts its rising edges
// in a 4-bit Gray code; FB samples the code through two flops and counts its
// own edges since it last saw the code move. Four FB cycles with no REF edge
// trip it: trip clears LOCK and sets LOL at once, with no REF edge (the top
// level releases them through a REF synchroniser). The trip falls on the
// first FB edge that sees REF move again. FB runs during the trip: the ring
// keeps running (its floor unit, and park at VM) and the sequencer's hold
// leaves mmd_rst low.
//
// A single toggle would alias: with FB at half REF's rate (a search step at a
// slow band) it moves twice between FB's samples and looks still. The Gray
// code repeats only every 16 REF cycles (640 ns), longer than FB's period at
// the slowest band (about 250 ns at a quarter of band 0's plan frequency).
module zarin_watchdog #(
    parameter int LIMIT = 4              // FB cycles with no REF edge (architecture, section Logic)
) (
    input  logic ref_clk,
    input  logic ref_arst_n,             // RST_N through its synchroniser: the toggle runs whatever EN does
    input  logic fb,
    input  logic fb_arst_n,              // RST_N and EN, raw: EN low switches the PLL off and the watchdog with it
    output logic trip
);
    logic [3:0] ref_bin, ref_gray, ref_next;   // REF domain
    assign ref_next = ref_bin + 4'd1;

    always_ff @(posedge ref_clk or negedge ref_arst_n) begin
        if (!ref_arst_n) begin
            ref_bin  <= 4'd0;
            ref_gray <= 4'd0;
        end else begin
            ref_bin  <= ref_next;
            ref_gray <= ref_next ^ (ref_next >> 1);   // registered: one bit moves an edge
        end
    end

    // ---- FB domain
    logic [3:0] t_sync, t_last;
    logic seen;
    logic [2:0] quiet;                   // FB edges since the code last moved, held at LIMIT

    for (genvar i = 0; i < 4; i++) begin : g_sync
        zarin_sync u_bit (.clk(fb), .arst_n(fb_arst_n), .d(ref_gray[i]), .q(t_sync[i]));
    end
    assign seen = t_sync != t_last;

    always_ff @(posedge fb or negedge fb_arst_n) begin
        if (!fb_arst_n) begin
            t_last <= 4'd0;
            quiet  <= 3'd0;
            trip   <= 1'b0;
        end else begin
            t_last <= t_sync;
            if (seen) begin
                quiet <= 3'd0;
                trip  <= 1'b0;
            end else if (quiet != 3'(LIMIT)) begin
                quiet <= quiet + 3'd1;
                trip  <= quiet == 3'(LIMIT - 1);
            end
        end
    end
endmodule
