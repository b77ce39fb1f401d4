`timescale 1ns/1ps
// zarin_settle: the digital part of the loop bench's settling run, in the deck through
// d_cosim: zarin_cosim and the behavioural divider, clocked by the XSPICE d_osc of the
// band the logic selects (the start band or a neighbour; any other raises off_band, a
// failed run). REF with its 2 ns step is the deck's PWL source: a clock made here from
// Verilog delays ran Icarus ahead of the analog time, and the shim reported a time
// reversal (doc/failures/loop-settling-run.md).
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

    // ---- logic and host
    zarin_cosim u_host (.d_in(d_in[8:3]), .d_out(host));

    // ---- the selected band's oscillator, and the divider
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
