`timescale 1ns/1ps
// zarin_watchdog: loss of reference (review R9). REF counts its rising edges
// in a 4-bit Gray code; FB samples the code through two flops and counts its
// own edges since it last saw the code move. LIMIT FB edges with no REF edge
// trip it: trip holds the sequencer, clears LOCK and sets LOL at once, with
// no REF edge (the top level releases them through a REF synchroniser); with
// LOCK high, zarin_refmiss has cleared LOCK and set LOL two FB periods after
// the loss already (review N2), and the trip is the restart. The trip falls
// on the first FB edge that sees REF move again. FB runs during the trip: the ring
// keeps running (its floor unit, and park at VM) and the sequencer's hold
// leaves mmd_rst low. It is armed in every state, park and the search
// included: a search whose REF stops would otherwise keep its FB-counted
// gate open and read an overfull count when REF returns.
//
// LIMIT (review M13): a fast FB must not look like a lost REF. The fastest FB
// the search or a no-band case can make is band 31 at Vctr = VDD at ff,
// -40 C: 1.86 GHz taken with the divider budget's 10 % over it (datasheet,
// budget_div_ff), doubled in the model bench's no-band case and divided by
// N = 16: 2 x 1.86 GHz / 16 = 233 MHz,
// 4.3 ns, so 40 ns / 4.3 ns = 9.3 FB edges a REF period. FB sees each move
// of the code on an FB edge, so at most ceil(9.3) = 10 FB periods pass
// between two seen moves and the quiet count reaches at most 9 (10 if one
// synchroniser sample resolves late). LIMIT = 16 trips only with no REF
// edge for 16 FB periods: with REF running that needs FB above
// 15 / 40 ns = 375 MHz, 1.6 times the fastest FB. The first limit, 4, held
// only below an FB of 75 to 100 MHz, an oscillator of 1.2 to 1.6 GHz at
// N = 16.
//
// Latency (review M11), REF's last edge to the trip: the code's last move
// reaches FB after two or three FB edges, then LIMIT quiet FB edges, while
// the pump's DN, no longer reset by REF, pulls Vctr down and FB slows: 0.77
// to 1.08 us in the logic bench on the plan's and each corner's figures,
// longer than a short loss. It is the latency of the restart and of a loss
// with LOCK low; LOCK and LOL in lock follow zarin_refmiss. The figures
// measured in the logic bench are in the logic's description (Watchdog).
//
// Aliasing: a single toggle would alias (with FB at half REF's rate, a search
// step at a slow band, it moves twice between FB's samples and looks still).
// The 4-bit code repeats every 16 REF cycles (640 ns): it looks still to FB
// only if FB's period is within one REF period of a multiple of 640 ns, that
// is FB below 1 / 600 ns = 1.67 MHz, and a trip needs LIMIT such samples in a
// row. The slowest FB with REF running is band 0 at Vctr = 0 at ss, 85 C
// (137.1 MHz, CI osc bench, osc.f_b0_v0_mhz), halved in the no-band case and
// divided by N = 31: 2.2 MHz, a period of 452 ns, so 4 bits still hold with
// the new limit (which only lengthens the run of aliased samples a trip
// would need).
module zarin_watchdog #(
    parameter int LIMIT = 16             // FB edges with no REF edge: 1.7 x the 9.3 of the fastest FB (above)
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
    localparam int QW = $clog2(LIMIT + 1);
    logic [QW-1:0] quiet;                // FB edges since the code last moved, held at LIMIT

    for (genvar i = 0; i < 4; i++) begin : g_sync
        zarin_sync u_bit (.clk(fb), .arst_n(fb_arst_n), .d(ref_gray[i]), .q(t_sync[i]));
    end
    assign seen = t_sync != t_last;

    always_ff @(posedge fb or negedge fb_arst_n) begin
        if (!fb_arst_n) begin
            t_last <= 4'd0;
            quiet  <= '0;
            trip   <= 1'b0;
        end else begin
            t_last <= t_sync;
            if (seen) begin
                quiet <= '0;
                trip  <= 1'b0;
            end else if (quiet != QW'(LIMIT)) begin
                quiet <= quiet + 1'b1;
                trip  <= quiet == QW'(LIMIT - 1);
            end
        end
    end
endmodule
