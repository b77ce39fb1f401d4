`timescale 1ns/1ps
// zarin_rst_sync: a release synchroniser. ok falls at once when arst_n falls,
// with no clock edge (EN low with REF stopped, second review case 1; the
// watchdog's trip, review R9), and rises on the second clk edge after arst_n
// has risen, so that the logic it releases leaves reset on a clock edge
// (architecture, section Logic: EN and RST_N release through a REF
// synchroniser).
module zarin_rst_sync (
    input  logic clk,
    input  logic arst_n,                 // asynchronous request, active low
    output logic ok                      // low while held; released synchronously
);
    logic meta;

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            meta <= 1'b0;
            ok   <= 1'b0;
        end else begin
            meta <= 1'b1;
            ok   <= meta;
        end
    end
endmodule
