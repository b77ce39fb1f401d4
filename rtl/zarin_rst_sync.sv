`timescale 1ns/1ps
// zarin_rst_sync: release synchroniser (asynchronous assert, release on the
// second clk edge): EN low and the watchdog's trip act with REF stopped
// (second review, case 1; review R9).
module zarin_rst_sync (
    input  logic clk,
    input  logic arst_n,
    output logic ok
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
