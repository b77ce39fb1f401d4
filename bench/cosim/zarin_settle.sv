`timescale 1ns/1ps
// zarin_settle: the digital part of the loop bench's settling run
// (specification, Figures, loop: the settling run), held by the deck through
// d_cosim with Icarus. One input vector and one output vector, most
// significant bit first: the deck's port lists follow the concatenations
// below.
//
// It holds two things:
//  - the logic with its host bus, zarin_cosim (bench/cosim/zarin_cosim.sv):
//    register 3 with the start band, EN, and the logic's own park, closing
//    and LOCK;
//  - the behavioural divider (zarin_divbeh), clocked by the behavioural
//    oscillator of the band that the logic selects: one XSPICE d_osc a band
//    for the start band and its two neighbours, fitted to the bench's direct
//    oscillator runs. A band outside those three stops the clock and raises
//    off_band, which the bench reads as a failed run.
// The reference, with its 2 ns step, is the deck's own PWL source: a clock
// made here by Verilog delays ran Icarus ahead of the analog time, and the
// shim reported a time reversal at its edges (doc/failures/
// loop-settling-run.md).
//
// Built by the loop bench in its run folder, in the same run:
//   iverilog -g2012 -DSTART_BAND=b -DN_DIV=31 -DJUDGED_CYCLES=51 -DK_FIRST=k
//     -DFB_HIGH=15 -s zarin_settle -o zarin_settle.vvp bench/cosim/*.sv rtl/*.sv
module zarin_settle (
    input  wire [8:0]  d_in,    // {ref, fb, lo, hi, up_late, dn_late, osc_m, osc_0, osc_p}
    output wire [23:0] d_out    // {zarin_cosim's 22 outputs, fb_o, off_band}
);
`ifndef K_FIRST
    initial $fatal(1, "zarin_settle: K_FIRST not defined (iverilog -DK_FIRST=k, the divider's first edge)");
`define K_FIRST 1
`endif
`ifndef FB_HIGH
    initial $fatal(1, "zarin_settle: FB_HIGH not defined (iverilog -DFB_HIGH=cycles)");
`define FB_HIGH 1
`endif
    localparam int B = `START_BAND;

    wire osc_m = d_in[2], osc_0 = d_in[1], osc_p = d_in[0];

    wire [21:0] host;

    // ---- the logic with its host bus: its REF and FB come back from the deck
    zarin_cosim u_host (.d_in(d_in[8:3]), .d_out(host));

    // ---- the behavioural oscillator of the selected band, and the divider
    wire [4:0] band = host[21:17];
    wire mmd_rst = host[7];
    wire is_0 = band == 5'(B);
    wire is_m = B > 0 && band == 5'(B - 1);
    wire is_p = B < 31 && band == 5'(B + 1);
    wire off_band = !(is_0 || is_m || is_p);
    wire ck = is_0 ? osc_0 : is_m ? osc_m : is_p ? osc_p : 1'b0;
    wire fb_o;
    zarin_divbeh #(.N(`N_DIV), .K_FIRST(`K_FIRST), .HIGH(`FB_HIGH)) u_div (.clk(ck), .rst(mmd_rst), .fb(fb_o));

    assign d_out = {host, fb_o, off_band};
endmodule
