`timescale 1ns/1ps
// zarin_regs: the register block, on a REF-synchronous bus. Register map: the
// logic's description, section Registers.
module zarin_regs (
    input  logic       clk,              // REF
    input  logic       arst_n,           // rst_ok: EN keeps the registers (second review, case 1)
    input  logic       we,
    input  logic [1:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    // sequencer and lock detector
    output logic [4:0] n_div,
    output logic       n_write,          // pulse: valid write of N
    output logic       skip,             // start band bit 7
    output logic [4:0] start_band,
    input  logic       start_used,       // pulse
    input  logic [4:0] band,
    input  logic       lock,
    input  logic       lol_set,
    input  logic       lol_async,        // LOL at once, with no REF edge (review R9)
    output logic       lol,
    input  logic       range_set,        // pulse
    input  logic       range_clear,      // pulse: a start begins
    output logic       range_err
);
    logic nerr, lol_q;
    logic wr_n, wr_status, wr_start, n_ok;

    assign wr_n      = we && addr == 2'd0;
    assign wr_status = we && addr == 2'd1;
    assign wr_start  = we && addr == 2'd3;
    assign n_ok      = wdata[7:5] == 3'b000 && wdata[4];   // 16..31
    assign n_write   = wr_n && n_ok;
    assign lol       = lol_q || lol_async;

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            n_div      <= 5'd16;
            nerr       <= 1'b0;
            lol_q      <= 1'b0;
            range_err  <= 1'b0;
            skip       <= 1'b0;
            start_band <= 5'd0;
        end else begin
            if (n_write) n_div <= wdata[4:0];
            if (wr_n && !n_ok)              nerr <= 1'b1;
            else if (wr_status && wdata[2]) nerr <= 1'b0;
            if (lol_set)                    lol_q <= 1'b1;
            else if (wr_status && wdata[1]) lol_q <= 1'b0;
            // range_err: cleared at a start (review R8, second review case 2)
            if (range_clear)                range_err <= 1'b0;
            else if (range_set)             range_err <= 1'b1;
            if (wr_start) begin
                skip       <= wdata[7];
                start_band <= wdata[4:0];
            end else if (start_used) begin
                skip       <= 1'b0;
            end
        end
    end

    always_comb begin
        case (addr)
            2'd0:    rdata = {3'b000, n_div};
            2'd1:    rdata = {4'b0000, range_err, nerr, lol, lock};
            2'd2:    rdata = {3'b000, band};
            default: rdata = {skip, 2'b00, start_band};
        endcase
    end

    // wdata[6:5] and [3]: read by the N check alone (status bits other than
    // 1 and 2 are read-only)
endmodule
