`timescale 1ns/1ps
// zarin_sync: two-flop synchroniser of a level into the clock domain of clk
// (architecture, section Logic: lo and hi pass two-flop synchronisers; the
// PFD's late flags and the FB-side handshake take the same).
module zarin_sync #(
    parameter logic RESET_VALUE = 1'b0   // what the flops hold in reset
) (
    input  logic clk,
    input  logic arst_n,                 // asynchronous reset, active low
    input  logic d,                      // level from another domain
    output logic q                       // d, two clk edges later
);
    logic meta;                          // first flop: may go metastable, never used but by the second

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            meta <= RESET_VALUE;
            q    <= RESET_VALUE;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end
endmodule
