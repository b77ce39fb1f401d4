`timescale 1ns/1ps
// zarin_cosim: the logic in the loop bench's ngspice deck through d_cosim (Icarus), with
// a host that holds RST_N low, writes N and the start band with bit 7 set (register 3:
// close at that band, no search) and raises EN; the rest is the logic's own doing.
// d_cosim's vectors are MSB first: the deck's port lists follow the concatenations below.
// Bus changes come on REF's falling edge, half a period clear of the sampling edge.
// done, one bit past the logic's outputs, stops the deck: LOCK held for JUDGED_CYCLES
// REF cycles without a break.
module zarin_cosim (
    input  wire [5:0]  d_in,    // {ref, fb, lo, hi, up_late, dn_late}
    output wire [21:0] d_out    // {band[4:0], p[3:0], n[4:0], mmd_rst, cp_en, park, parkb, bias_en, lock, lol, done}
);
`ifndef START_BAND
    initial $fatal(1, "zarin_cosim: START_BAND not defined (iverilog -DSTART_BAND=0..31)");
`define START_BAND 0
`endif
`ifndef N_DIV
    initial $fatal(1, "zarin_cosim: N_DIV not defined (iverilog -DN_DIV=16..31)");
`define N_DIV 16
`endif
`ifndef JUDGED_CYCLES
    initial $fatal(1, "zarin_cosim: JUDGED_CYCLES not defined (iverilog -DJUDGED_CYCLES=cycles)");
`define JUDGED_CYCLES 1
`endif
    localparam [4:0] START_BAND = `START_BAND;
    localparam [7:0] N_DIV = `N_DIV;

    wire ref_i = d_in[5], fb = d_in[4], lo = d_in[3], hi = d_in[2];
    wire up_late = d_in[1], dn_late = d_in[0];

    // host bus, in REF cycles: the writes wait for RST_N's synchroniser
    localparam integer T_RST = 4, T_WN = 6, T_WB = 7, T_EN = 9;
    reg        rst_n = 1'b0, en = 1'b0, we = 1'b0;
    reg [1:0]  addr  = 2'd0;
    reg [7:0]  wdata = 8'd0;
    integer    cycle = 0;

    always @(negedge ref_i) begin
        cycle <= cycle + 1;
        rst_n <= cycle + 1 >= T_RST;
        en    <= cycle + 1 >= T_EN;
        we    <= cycle + 1 == T_WN || cycle + 1 == T_WB;
        addr  <= cycle + 1 == T_WB ? 2'd3 : 2'd0;
        wdata <= cycle + 1 == T_WB ? {3'b100, START_BAND} : N_DIV;
    end

    wire [4:0] band, n;
    wire [3:0] p;
    wire [7:0] rdata;
    wire       mmd_rst, cp_en, park, parkb, bias_en, lock, lol;

    zarin_logic u_logic (
        .\ref (ref_i), .rst_n(rst_n), .en(en), .we(we), .addr(addr), .wdata(wdata), .rdata(rdata),
        .fb(fb), .lo(lo), .hi(hi), .up_late(up_late), .dn_late(dn_late),
        .band(band), .p(p), .n(n), .mmd_rst(mmd_rst), .cp_en(cp_en), .park(park), .parkb(parkb),
        .bias_en(bias_en), .lock(lock), .lol(lol));

    // done
    integer held = 0;
    reg     done = 1'b0;
    always @(posedge ref_i) begin
        held <= lock ? held + 1 : 0;
        if (lock && held + 1 >= `JUDGED_CYCLES) done <= 1'b1;
    end

    assign d_out = {band, p, n, mmd_rst, cp_en, park, parkb, bias_en, lock, lol, done};
endmodule
