`timescale 1ns/1ps
// zarin_flow_tb: the logic in lock, for the flow bench's power figure
// (bench/flow.py). The same test runs the RTL and the routed netlist (with
// the kit's cell models); the bench compares their outputs cycle by cycle
// and reads the netlist's VCD into the power analysis.
//
// The loop is not simulated: FB is REF delayed by FB_DELAY_NS (a locked
// loop, FB at REF's rate with a small static phase), held low while mmd_rst
// holds the divider. The comparators (lo, hi) and the detector's late flags
// (up_late, dn_late) stay low, as in lock with Vctr inside its window. N is
// written to 31 (775 MHz, the specification's power point) and the start
// band register skips the search (bit 7), so that the sequencer goes from
// park to the closing; the lock detector then raises LOCK after its 64 clean
// cycles.
//
// Plusargs: +trace=FILE (the outputs at every REF falling edge, from the
// first one after RST_N rises), +vcd=FILE (the dut's nets and its cells'
// pins, two levels, over the locked window only), +cycles=N (the locked
// window, REF cycles).
module zarin_flow_tb;
    localparam real FB_DELAY_NS = 0.3;   // FB's edge after REF's in lock
    localparam int  START_BAND  = 16;
    localparam int  LOCK_WAIT   = 400;   // REF cycles from EN to LOCK at most
    localparam int  SETTLE      = 20;    // REF cycles after LOCK before the window

    logic       ref_clk = 1'b0, rst_n = 1'b0, en = 1'b0, we = 1'b0;
    logic [1:0] addr = 2'd1;             // status, read while idle
    logic [7:0] wdata = 8'd0;
    logic       lo = 1'b0, hi = 1'b0, up_late = 1'b0, dn_late = 1'b0;
    logic       fb_div = 1'b0;
    wire        fb;
    wire  [7:0] rdata;
    wire  [4:0] band, n;
    wire  [3:0] p;
    wire        mmd_rst, cp_en, park, parkb, bias_en, lock, lol;

    zarin_logic dut (
        .\ref (ref_clk), .rst_n(rst_n), .en(en), .we(we), .addr(addr), .wdata(wdata), .rdata(rdata),
        .fb(fb), .lo(lo), .hi(hi), .up_late(up_late), .dn_late(dn_late),
        .band(band), .p(p), .n(n), .mmd_rst(mmd_rst), .cp_en(cp_en), .park(park), .parkb(parkb),
        .bias_en(bias_en), .lock(lock), .lol(lol));

    always #20 ref_clk = !ref_clk;       // 25 MHz

    // The divider's output: REF delayed (transport), held low in reset.
    always @(ref_clk) fb_div <= #(FB_DELAY_NS) ref_clk;
    assign fb = fb_div && !mmd_rst;

    // The bus: the host changes it on REF's falling edge (the logic's description, Registers).
    task automatic bus_write(input logic [1:0] a, input logic [7:0] d);
        @(negedge ref_clk);
        we = 1'b1; addr = a; wdata = d;
        @(negedge ref_clk);
        we = 1'b0; addr = 2'd1; wdata = 8'd0;
    endtask

    integer trace = 0, cycles = 500, k;
    string  path;
    bit     tracing = 1'b0;

    always @(negedge ref_clk)
        if (tracing)
            $fdisplay(trace, "%b %b %b %b %b %b %b %b %b %b %b", band, p, n, mmd_rst, cp_en, park, parkb,
                      bias_en, lock, lol, rdata);

    initial begin
        if ($value$plusargs("trace=%s", path)) trace = $fopen(path, "w");
        void'($value$plusargs("cycles=%d", cycles));
        repeat (4) @(negedge ref_clk);
        rst_n = 1'b1;
        tracing = trace != 0;
        repeat (4) @(negedge ref_clk);
        bus_write(2'd0, 8'd31);
        bus_write(2'd3, 8'h80 | 8'(START_BAND));
        repeat (2) @(negedge ref_clk);
        en = 1'b1;
        for (k = 0; k < LOCK_WAIT && lock !== 1'b1; k++) @(negedge ref_clk);
        if (lock !== 1'b1) begin
            $display("zarin_flow_tb: FAIL: no LOCK within %0d REF cycles of EN", LOCK_WAIT);
            $finish;
        end
        $display("zarin_flow_tb: LOCK %0d REF cycles after EN, band %0d", k, band);
        repeat (SETTLE) @(negedge ref_clk);
        if ($value$plusargs("vcd=%s", path)) begin
            $dumpfile(path);
            $dumpvars(2, dut);
        end
        $display("zarin_flow_tb: window from %0t ps, %0d REF cycles", $time, cycles);
        repeat (cycles) @(negedge ref_clk);
        if (lock !== 1'b1 || cp_en !== 1'b1 || park !== 1'b0) begin
            $display("zarin_flow_tb: FAIL: the loop left lock in the window (lock %b cp_en %b park %b)",
                     lock, cp_en, park);
            $finish;
        end
        $display("zarin_flow_tb: PASS: locked through the window");
        $finish;
    end
endmodule
