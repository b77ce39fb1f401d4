`timescale 1ns/1ps
// zarin_watchdog: FB-clocked loss-of-reference watchdog (review R9). FB keeps
// clocking it through the trip (the hold leaves mmd_rst low), so the trip falls
// on REF's return. A 4-bit Gray code, not a toggle: a toggle aliased with a
// slow FB (failure note "Logic: the watchdog's REF toggle aliased with a slow
// FB"). LIMIT, its latency and aliasing: the logic's description, section
// Watchdog (review M11, M13).
module zarin_watchdog #(
    parameter int LIMIT = 16             // FB edges with no REF edge: 1.7 x the 9.3 of the fastest FB (review M13)
) (
    input  logic ref_clk,
    input  logic ref_arst_n,             // rst_ok: the code runs whatever EN does
    input  logic fb,
    input  logic fb_arst_n,              // raw RST_N and EN: EN low switches the watchdog off with the PLL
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
    logic [QW-1:0] quiet;                // FB edges since the code moved, held at LIMIT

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
