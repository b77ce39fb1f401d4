`timescale 1ns/1ps
// zarin_regs: the register block (architecture, section Logic, Registers).
// The bus is synchronous to REF: we, addr and wdata are sampled on REF's
// rising edge (a host changes them half a period away, on REF's falling edge);
// rdata is a combinational read of the addressed register.
//
//   0  N           reset 16; a write outside 16..31 is refused: N kept, NERR set
//   1  status      bit 0 LOCK, 1 LOL, 2 NERR, 3 RANGE_ERR; a write of 1 clears LOL or NERR
//   2  band        read only: the band the ring runs at
//   3  start band  bit 7 set: the next start skips the search and closes at
//                  bits 4:0 (bit 7 is cleared when a start uses it)
//
// Only RST_N resets these registers; EN keeps them (second review, case 1).
module zarin_regs (
    input  logic       clk,              // REF
    input  logic       arst_n,           // RST_N through its REF synchroniser
    input  logic       we,
    input  logic [1:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    // to and from the sequencer and the lock detector
    output logic [4:0] n_div,            // N, 16..31
    output logic       n_write,          // pulse: a valid write of N (the sequencer restarts)
    output logic       skip,             // start band register, bit 7
    output logic [4:0] start_band,       // start band register, bits 4:0
    input  logic       start_used,       // pulse: a start has used the start band (bit 7 cleared)
    input  logic [4:0] band,
    input  logic       lock,
    input  logic       lol_set,          // pulse: LOCK fell by the lock detector, or the watchdog holds
    input  logic       lol_async,        // the watchdog's hold: LOL at once, with no REF edge (review R9)
    output logic       lol,              // LOL as the port shows it
    input  logic       range_set,        // pulse: at band 0 or 31 lo or hi holds after the blanking
    input  logic       range_clear,      // pulse: a start begins
    output logic       range_err         // RANGE_ERR (LOCK stays low while it is set)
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
            // NERR: set by a refused write, cleared by writing 1; setting wins.
            if (wr_n && !n_ok)              nerr <= 1'b1;
            else if (wr_status && wdata[2]) nerr <= 1'b0;
            // LOL: sticky; setting wins over a clear in the same cycle.
            if (lol_set)                    lol_q <= 1'b1;
            else if (wr_status && wdata[1]) lol_q <= 1'b0;
            // RANGE_ERR: cleared when a start begins (review R8, second review case 2).
            if (range_clear)                range_err <= 1'b0;
            else if (range_set)             range_err <= 1'b1;
            // Start band: a write sets it; a start that uses it clears bit 7.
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

    // wdata[6:5] and [3] are read by the N check alone; the status bits
    // other than 1 and 2 are read-only.
endmodule
