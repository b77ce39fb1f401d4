`timescale 1ns/1ps
// zarin_logic: ZARIN's logic, top level. Resets, clocks and ports: the logic's
// description (sections Ports, Clocks and resets).
module zarin_logic #(
    // bias and park wait: 1.60 us, 57 % over the tail's 1.02 us at ss and 35 %
    // over the park's slowest 1.18 us (ss, 1.71 V, -40 C; datasheet)
    parameter int W = 40
) (
    input  logic       \ref ,            // ref: a keyword, escaped
    input  logic       rst_n,
    input  logic       en,
    input  logic       we,
    input  logic [1:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    input  logic       fb,
    input  logic       lo,
    input  logic       hi,
    input  logic       up_late,
    input  logic       dn_late,
    output logic [4:0] band,
    output logic [3:0] p,                // divider: N = 16 + p
    output logic [4:0] n,                // pump: N x Iu
    output logic       mmd_rst,
    output logic       cp_en,
    output logic       park,
    output logic       parkb,
    output logic       bias_en,
    output logic       lock,
    output logic       lol
);
    localparam int CW = 10;

    logic rst_ok, en_ok, wd_ok, seq_rst_n, wd_trip, miss, miss_ok, miss_ok_q, lock_rst_n, lol_armed;
    logic lo_s, hi_s, up_s, dn_s;
    logic [4:0] n_div, start_band;
    logic n_write, skip, start, start_used, range_set, range_err, lock_lol;
    logic gate, ack, closed, slip, mmd_rst_q, park_q;
    logic [CW-1:0] fb_count;

    // ---- resets
    zarin_rst_sync u_rst (.clk(\ref ), .arst_n(rst_n), .ok(rst_ok));
    zarin_rst_sync u_en  (.clk(\ref ), .arst_n(rst_n && en), .ok(en_ok));
    zarin_rst_sync u_wdrel (.clk(\ref ), .arst_n(!wd_trip), .ok(wd_ok));
    assign seq_rst_n = en_ok && wd_ok;

    // ---- asynchronous inputs into REF
    zarin_sync u_lo (.clk(\ref ), .arst_n(rst_ok), .d(lo),      .q(lo_s));
    zarin_sync u_hi (.clk(\ref ), .arst_n(rst_ok), .d(hi),      .q(hi_s));
    zarin_sync u_up (.clk(\ref ), .arst_n(rst_ok), .d(up_late), .q(up_s));
    zarin_sync u_dn (.clk(\ref ), .arst_n(rst_ok), .d(dn_late), .q(dn_s));

    zarin_regs u_regs (
        .clk(\ref ), .arst_n(rst_ok), .we(we), .addr(addr), .wdata(wdata), .rdata(rdata),
        .n_div(n_div), .n_write(n_write), .skip(skip), .start_band(start_band),
        .start_used(start_used), .band(band), .lock(lock),
        .lol_set(lock_lol || !wd_ok || !miss_ok), .lol_async(lol_armed && (!wd_ok || !miss_ok)), .lol(lol),
        .range_set(range_set), .range_clear(start), .range_err(range_err));

    zarin_seq #(.W(W), .CW(CW)) u_seq (
        .clk(\ref ), .arst_n(seq_rst_n), .band_arst_n(rst_ok),
        .restart(n_write), .reacquire(miss_ok && !miss_ok_q), .skip(skip), .start_band(start_band),
        .start(start), .start_used(start_used), .lo(lo_s), .hi(hi_s),
        .gate(gate), .ack(ack), .fb_count(fb_count),
        .band(band), .park(park_q), .cp_en(cp_en), .mmd_rst(mmd_rst_q), .closed(closed),
        .range_set(range_set));

    zarin_fbcount #(.CW(CW)) u_fbcount (
        .fb(fb), .ref_clk(\ref ), .arst_n(rst_n), .gate(gate), .ack(ack), .count(fb_count));

    zarin_slip u_slip (
        .fb(fb), .fb_arst(mmd_rst), .ref_clk(\ref ), .arst_n(seq_rst_n),
        .clean(!up_s && !dn_s), .lock(lock), .slip(slip));

    zarin_lockdet u_lockdet (
        .clk(\ref ), .arst_n(lock_rst_n), .up_late(up_s), .dn_late(dn_s),
        .closed(closed), .restart(n_write), .range_err(range_err), .slip(slip), .lock(lock),
        .lol_set(lock_lol));

    zarin_watchdog u_watchdog (
        .ref_clk(\ref ), .ref_arst_n(rst_ok), .fb(fb), .fb_arst_n(rst_n && en), .trip(wd_trip));

    zarin_refmiss u_refmiss (
        .ref_clk(\ref ), .ref_arst_n(rst_ok), .fb(fb), .fb_arst_n(rst_n && en), .lock(lock), .miss(miss));
    zarin_rst_sync u_missrel (.clk(\ref ), .arst_n(!miss), .ok(miss_ok));
    assign lock_rst_n = seq_rst_n && miss_ok;

    // LOL reads wd_ok and miss_ok one edge after rst_ok: until REF's second edge they hold power-up values (review M9)
    always_ff @(posedge \ref or negedge rst_ok) begin
        if (!rst_ok) lol_armed <= 1'b0;
        else         lol_armed <= 1'b1;
    end

    // miss_ok's release: one pulse restarts the blanking
    always_ff @(posedge \ref or negedge rst_ok) begin
        if (!rst_ok) miss_ok_q <= 1'b1;
        else         miss_ok_q <= miss_ok;
    end

    // ---- outputs
    assign p       = n_div[3:0];
    assign n       = n_div;
    assign mmd_rst = mmd_rst_q || !en_ok;
    assign park    = park_q;             // closed by the sequencer's reset
    assign parkb   = !park_q;
    assign bias_en = en_ok;
endmodule
