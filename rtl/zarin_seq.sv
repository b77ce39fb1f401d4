`timescale 1ns/1ps
// zarin_seq: start-up sequencer, band search, closing and drift tracking. States,
// timing and the search's rule: the logic's description, section Sequencer.
module zarin_seq #(
    parameter int W        = 40,         // bias and park: 1.60 us (zarin_logic)
    parameter int M_COARSE = 32,         // bits 4..2
    parameter int M_FINE   = 64,         // bits 1..0 and the neighbour (review R4)
    parameter int SETTLE   = 4,          // 160 ns: band switch, divider restart
    parameter int P        = 8,          // tracking: consecutive cycles of hi or lo
    parameter int BLANK    = 128,        // 5.12 us >= 5 us (architecture)
    parameter int CW       = 10
) (
    input  logic          clk,           // REF
    input  logic          arst_n,        // EN, RST_N, the watchdog's hold
    input  logic          band_arst_n,   // RST_N alone
    input  logic          restart,       // valid write of N
    input  logic          reacquire,     // pulse: REF back after a missing edge (review N2)
    input  logic          skip,          // start band bit 7
    input  logic [4:0]    start_band,
    output logic          start,         // pulse
    output logic          start_used,    // pulse
    input  logic          lo,            // synchronised
    input  logic          hi,
    output logic          gate,
    input  logic          ack,
    input  logic [CW-1:0] fb_count,
    output logic [4:0]    band,
    output logic          park,
    output logic          cp_en,
    output logic          mmd_rst,       // the top adds EN low
    output logic          closed,
    output logic          range_set      // pulse
);
    typedef enum logic [2:0] {S_START, S_PARK, S_SETTLE, S_GATE, S_WAIT, S_PRECLOSE, S_TRACK} state_t;
    localparam int TIMEOUT = 32;         // FB stopped: read the frozen count anyway

    state_t        state, state_n;
    logic [7:0]    cnt, cnt_n;           // cycles in the state
    logic [2:0]    step, step_n;         // 0..4: bits 4..0; 5: the neighbour
    logic [4:0]    base, base_n;         // bits decided so far
    logic [4:0]    band_n;
    logic [4:0]    lower, lower_n;       // the straddling pair after bit 0
    logic          upper_cnt, upper_cnt_n; // the neighbour counted is the upper one
    logic [CW-1:0] c0, c0_n;             // frozen reading before the gate
    logic [CW-1:0] c_keep, c_keep_n;     // the bit-0 trial's count
    logic          park_n, cp_en_n, mmd_rst_n, gate_n, closed_n;
    logic          start_n, start_used_n, range_set_n;
    logic [7:0]    blank, blank_n;       // blanking cycles left
    logic [3:0]    hi_n_cnt, hi_n_cnt_n, lo_n_cnt, lo_n_cnt_n;

    logic [7:0]    m;                    // this step's gate
    logic [CW-1:0] meas;                 // FB edges in this step's gate
    logic          keep;                 // trial band no faster than the target
    logic [4:0]    trial_bit;
    logic [CW:0]   dist_lo, dist_hi;     // |count - M_FINE| of the pair
    logic [CW-1:0] c_lo, c_hi;

    assign m         = step <= 3'd2 ? 8'(M_COARSE) : 8'(M_FINE);
    assign meas      = fb_count - c0;
    assign keep      = meas <= CW'(m);
    assign trial_bit = 5'b10000 >> step;
    assign c_lo      = upper_cnt ? c_keep : meas;
    assign c_hi      = upper_cnt ? meas : c_keep;
    assign dist_lo   = c_lo >= CW'(M_FINE) ? {1'b0, c_lo} - (CW+1)'(M_FINE) : (CW+1)'(M_FINE) - {1'b0, c_lo};
    assign dist_hi   = c_hi >= CW'(M_FINE) ? {1'b0, c_hi} - (CW+1)'(M_FINE) : (CW+1)'(M_FINE) - {1'b0, c_hi};

    always_comb begin
        state_n      = state;
        cnt_n        = cnt == 8'hff ? cnt : cnt + 8'd1;
        step_n       = step;
        base_n       = base;
        band_n       = band;
        lower_n      = lower;
        upper_cnt_n  = upper_cnt;
        c0_n         = c0;
        c_keep_n     = c_keep;
        park_n       = park;
        cp_en_n      = cp_en;
        mmd_rst_n    = mmd_rst;
        gate_n       = gate;
        closed_n     = closed;
        blank_n      = blank;
        hi_n_cnt_n   = hi_n_cnt;
        lo_n_cnt_n   = lo_n_cnt;
        start_n      = 1'b0;
        start_used_n = 1'b0;
        range_set_n  = 1'b0;

        case (state)
            S_START: begin
                start_n = 1'b1;
                state_n = S_PARK;
                cnt_n   = 8'd0;
            end
            S_PARK: if (cnt == 8'(W - 1)) begin
                cnt_n = 8'd0;
                if (skip) begin
                    start_used_n = 1'b1;
                    band_n       = start_band;
                    mmd_rst_n    = 1'b1;
                    state_n      = S_PRECLOSE;
                end else begin
                    step_n  = 3'd0;
                    base_n  = 5'd0;
                    band_n  = 5'b10000;
                    state_n = S_SETTLE;
                end
            end
            S_SETTLE: if ((cnt >= 8'(SETTLE - 1) && !ack) || cnt == 8'(TIMEOUT)) begin
                c0_n    = fb_count;
                gate_n  = 1'b1;
                cnt_n   = 8'd0;
                state_n = S_GATE;
            end
            S_GATE: if (cnt == m - 8'd1) begin
                gate_n  = 1'b0;
                cnt_n   = 8'd0;
                state_n = S_WAIT;
            end
            S_WAIT: if ((cnt >= 8'd1 && !ack) || cnt == 8'(TIMEOUT)) begin
                cnt_n   = 8'd0;
                state_n = S_SETTLE;
                if (step <= 3'd3) begin                 // bits 4..1
                    base_n = keep ? band : base;
                    step_n = step + 3'd1;
                    band_n = (keep ? band : base) | (trial_bit >> 1);
                end else if (step == 3'd4) begin        // bit 0: the pair that straddles the target
                    c_keep_n = meas;
                    step_n   = 3'd5;
                    if (keep && band == 5'd31) begin    // band 31 runs no faster: close there
                        mmd_rst_n = 1'b1;
                        state_n   = S_PRECLOSE;
                    end else if (keep) begin            // count the band above
                        lower_n     = band;
                        upper_cnt_n = 1'b1;
                        band_n      = band + 5'd1;
                    end else begin                      // count the band below
                        lower_n     = band - 5'd1;
                        upper_cnt_n = 1'b0;
                        band_n      = band - 5'd1;
                    end
                end else begin                          // the neighbour: the nearer of the pair
                    band_n    = dist_lo <= dist_hi ? lower : lower + 5'd1;
                    mmd_rst_n = 1'b1;
                    state_n   = S_PRECLOSE;
                end
            end
            S_PRECLOSE: if (cnt == 8'(SETTLE - 1)) begin
                // closing edge (review R3)
                mmd_rst_n  = 1'b0;
                park_n     = 1'b0;
                cp_en_n    = 1'b1;
                closed_n   = 1'b1;
                blank_n    = 8'(BLANK);
                hi_n_cnt_n = 4'd0;
                lo_n_cnt_n = 4'd0;
                state_n    = S_TRACK;
            end
            S_TRACK: begin
                if (reacquire) begin
                    // back from the rail after a missing REF edge: no hop, no RANGE_ERR
                    blank_n    = 8'(BLANK);
                    hi_n_cnt_n = 4'd0;
                    lo_n_cnt_n = 4'd0;
                end else if (blank != 8'd0) begin
                    blank_n    = blank - 8'd1;
                    hi_n_cnt_n = 4'd0;
                    lo_n_cnt_n = 4'd0;
                end else begin
                    hi_n_cnt_n = hi ? (hi_n_cnt == 4'(P) ? hi_n_cnt : hi_n_cnt + 4'd1) : 4'd0;
                    lo_n_cnt_n = lo ? (lo_n_cnt == 4'(P) ? lo_n_cnt : lo_n_cnt + 4'd1) : 4'd0;
                    if (hi && hi_n_cnt == 4'(P - 1)) begin
                        if (band != 5'd31) begin
                            band_n     = band + 5'd1;
                            blank_n    = 8'(BLANK);
                            hi_n_cnt_n = 4'd0;
                            lo_n_cnt_n = 4'd0;
                        end else begin
                            range_set_n = 1'b1;
                        end
                    end else if (lo && lo_n_cnt == 4'(P - 1)) begin
                        if (band != 5'd0) begin
                            band_n     = band - 5'd1;
                            blank_n    = 8'(BLANK);
                            hi_n_cnt_n = 4'd0;
                            lo_n_cnt_n = 4'd0;
                        end else begin
                            range_set_n = 1'b1;
                        end
                    end
                end
            end
            default: state_n = S_START;
        endcase

        if (restart) begin                      // a write of N: start again from park
            state_n   = S_START;
            park_n    = 1'b1;
            cp_en_n   = 1'b0;
            mmd_rst_n = 1'b0;
            gate_n    = 1'b0;
            closed_n  = 1'b0;
        end
    end

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            state      <= S_START;
            cnt        <= 8'd0;
            step       <= 3'd0;
            base       <= 5'd0;
            lower      <= 5'd0;
            upper_cnt  <= 1'b0;
            c0         <= '0;
            c_keep     <= '0;
            park       <= 1'b1;
            cp_en      <= 1'b0;
            mmd_rst    <= 1'b0;
            gate       <= 1'b0;
            closed     <= 1'b0;
            blank      <= 8'd0;
            hi_n_cnt   <= 4'd0;
            lo_n_cnt   <= 4'd0;
            start      <= 1'b0;
            start_used <= 1'b0;
            range_set  <= 1'b0;
        end else begin
            state      <= state_n;
            cnt        <= cnt_n;
            step       <= step_n;
            base       <= base_n;
            lower      <= lower_n;
            upper_cnt  <= upper_cnt_n;
            c0         <= c0_n;
            c_keep     <= c_keep_n;
            park       <= park_n;
            cp_en      <= cp_en_n;
            mmd_rst    <= mmd_rst_n;
            gate       <= gate_n;
            closed     <= closed_n;
            blank      <= blank_n;
            hi_n_cnt   <= hi_n_cnt_n;
            lo_n_cnt   <= lo_n_cnt_n;
            start      <= start_n;
            start_used <= start_used_n;
            range_set  <= range_set_n;
        end
    end

    // only RST_N: the band holds through EN low and a trip, so the parked ring
    // keeps a sensible frequency
    always_ff @(posedge clk or negedge band_arst_n) begin
        if (!band_arst_n) band <= 5'd16;
        else              band <= band_n;
    end
endmodule
