// thr_train: offset cancel of the three slicers, then threshold training to the outer levels' medians and the 2/3 rule.
//
// A step sets the codes under test, waits lat word clocks (codes reach the DACs, and the
// decisions made with them reach this block through the demux and deser2), ignores settle
// decisions, then counts each slicer's ones over the next n decisions (decisions are the 16
// symbols of a word clock, counted exactly, not rounded to whole words).
// Offset cancel (start_os; the sequencer holds os_en = 1), all three slicers at once:
//   code = 0; for b = 6 downto 0: try code | (1 << b), count ones over N_OS; keep the bit if
//   ones > N_OS/2. Then count at k and at k+1 (k+1 only if k < 127) and keep the code whose count
//   is nearer N_OS/2 (ties: k). The result is the slicer's offset code off_*.
// Threshold training (start_thr, with data): the same search on the upper slicer keeps a bit if
//   ones > N_THR/8 (med_hi, the top level's median) and on the lower slicer if ones > 7*N_THR/8
//   (med_lo, the bottom level's median), both at once, the middle slicer at off_mid. Then
//   thr_hi = off_hi + round(2/3 * (med_hi - off_hi)), thr_lo = off_lo + round(2/3 * (med_lo - off_lo))
//   (round half away from zero, clamp 0..127) and thr_mid = off_mid.
// bad (with the done pulse) flags a result at the DAC's end: an offset code of 0 or 127 (offset out
// of the DAC's reach); med_hi = 127, med_lo = 0, med_hi <= off_hi or med_lo >= off_lo (an outer level
// out of reach or no data). DAC law: code k is a threshold of (2k - 127) mV; a larger code gives fewer ones.
`default_nettype none

module thr_train (
    input  wire        clk,        // 625 MHz word clock
    input  wire        rst_n,      // active-low asynchronous reset
    input  wire        start_os,   // 1 for a cycle: start offset cancel (from idle)
    input  wire        start_thr,  // 1 for a cycle: start threshold training (from idle; uses off_*)
    input  wire        abort,      // 1: return to idle at once (results kept)
    input  wire [11:0] n_os,       // N_OS, decisions counted a step in offset cancel, 1..4095 (default 64)
    input  wire [11:0] n_thr,      // N_THR, decisions counted a step in threshold training, 1..4095 (default 2048)
    input  wire [7:0]  settle,     // SETTLE, decisions ignored after the wait, 0..255 (default 8)
    input  wire [3:0]  lat,        // word clocks waited after a code change before settle, 0..15 (default 4)
    input  wire [15:0] hi,         // upper slicer's 16 decisions of this word clock, bit 0 the earliest
    input  wire [15:0] mid,        // middle slicer's decisions
    input  wire [15:0] lo,         // lower slicer's decisions
    output logic [6:0] code_hi,    // codes under test (drive the DACs while this block trains); reset 64
    output logic [6:0] code_mid,   // reset 64
    output logic [6:0] code_lo,    // reset 64
    output logic [6:0] off_hi,     // offset codes found by offset cancel; reset 64
    output logic [6:0] off_mid,    // reset 64
    output logic [6:0] off_lo,     // reset 64
    output logic [6:0] med_hi,     // top level's median code; reset 64
    output logic [6:0] med_lo,     // bottom level's median code; reset 64
    output logic [6:0] thr_hi,     // trained thresholds; reset 64
    output logic [6:0] thr_mid,    // reset 64
    output logic [6:0] thr_lo,     // reset 64
    output logic       busy,       // 1 while a search runs; reset 0
    output logic       done,       // 1 for a cycle when a search ends (with bad valid); reset 0
    output logic       bad         // the last search ended at the DAC's end (see above); reset 0
);

    typedef enum logic [2:0] {S_IDLE, S_SET, S_WAIT, S_COUNT, S_DECIDE, S_FIN} state_t;
    state_t state;

    logic        mode_thr;          // 0 offset cancel, 1 threshold training
    logic [3:0]  step;              // 0..6 SAR bits 6..0; 7, 8: counts at k, k+1 (offset cancel)
    logic [3:0]  wcnt;              // wait counter
    logic [12:0] d;                 // decisions seen in this step's window so far
    logic [11:0] ones_hi, ones_mid, ones_lo;   // ones counted in this step
    logic [11:0] ck_hi, ck_mid, ck_lo;         // counts at k (offset cancel, step 7)
    logic [6:0]  res_hi, res_mid, res_lo;      // SAR results

    // ---- window of counted decisions within this word clock
    logic [11:0] n_cur;
    logic [12:0] w_start, w_end;
    logic [15:0] mask;
    logic [4:0]  c_hi, c_mid, c_lo;

    function automatic logic [4:0] clamp16(input logic [12:0] a, input logic [12:0] b);
        // a - b limited to 0..16
        if (a <= b)              return 5'd0;
        else if (a - b >= 13'd16) return 5'd16;
        else                     return 5'(a - b);
    endfunction

    function automatic logic [4:0] popcnt16(input logic [15:0] v);
        logic [4:0] c;
        c = 5'd0;
        for (int i = 0; i < 16; i++) c = c + {4'd0, v[i]};
        return c;
    endfunction

    always_comb begin
        logic [4:0] lo_i, hi_i;
        n_cur   = mode_thr ? n_thr : n_os;
        w_start = {5'd0, settle};
        w_end   = {5'd0, settle} + {1'b0, n_cur};
        lo_i    = clamp16(w_start, d);
        hi_i    = clamp16(w_end, d);
        for (int i = 0; i < 16; i++) mask[i] = (5'(i) >= lo_i) && (5'(i) < hi_i);
        c_hi  = popcnt16(hi  & mask);
        c_mid = popcnt16(mid & mask);
        c_lo  = popcnt16(lo  & mask);
    end

    // ---- keep-bit decisions
    logic keep_os_hi, keep_os_mid, keep_os_lo, keep_thr_hi, keep_thr_lo;
    always_comb begin
        keep_os_hi  = {ones_hi,  1'b0} > {1'b0, n_os};
        keep_os_mid = {ones_mid, 1'b0} > {1'b0, n_os};
        keep_os_lo  = {ones_lo,  1'b0} > {1'b0, n_os};
        keep_thr_hi = {ones_hi, 3'b000} > {3'b000, n_thr};
        keep_thr_lo = {ones_lo, 3'b000} > ({n_thr, 3'b000} - {3'b000, n_thr});
    end

    // ---- offset cancel's last choice: k or k+1, whichever count is nearer N_OS/2 (ties: k)
    function automatic logic [12:0] dist_half(input logic [11:0] ones, input logic [11:0] n);
        logic [12:0] two;
        two = {ones, 1'b0};
        return (two >= {1'b0, n}) ? two - {1'b0, n} : {1'b0, n} - two;
    endfunction

    function automatic logic [6:0] pick(input logic [6:0] k, input logic [11:0] cnt_k,
                                        input logic [11:0] cnt_k1, input logic [11:0] n);
        if (k != 7'd127 && dist_half(cnt_k1, n) < dist_half(cnt_k, n)) return k + 7'd1;
        else return k;
    endfunction

    // ---- 2/3 rule: off + round(2/3 * (med - off)), half away from zero, clamped 0..127
    function automatic logic [6:0] two_thirds(input logic [6:0] off, input logic [6:0] med);
        logic signed [9:0] x, q, t;
        logic        [9:0] ax;
        x  = $signed({3'b000, med}) - $signed({3'b000, off});
        ax = (x < 0) ? 10'(-x) : 10'(x);
        // 2|x|/3 never has a fraction of exactly 1/2, so rounding is floor((2|x| + 1) / 3)
        q  = $signed((10'd2 * ax + 10'd1) / 10'd3);
        if (x < 0) q = -q;
        t  = $signed({3'b000, off}) + q;
        if (t < 0)        return 7'd0;
        else if (t > 127) return 7'd127;
        else              return t[6:0];
    endfunction

    function automatic logic [6:0] bitmask(input logic [3:0] st);
        return 7'(7'd64 >> st);
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= S_IDLE;
            mode_thr <= 1'b0;
            step     <= 4'd0;
            wcnt     <= 4'd0;
            d        <= 13'd0;
            ones_hi  <= 12'd0; ones_mid <= 12'd0; ones_lo <= 12'd0;
            ck_hi    <= 12'd0; ck_mid   <= 12'd0; ck_lo   <= 12'd0;
            res_hi   <= 7'd0;  res_mid  <= 7'd0;  res_lo  <= 7'd0;
            code_hi  <= 7'd64; code_mid <= 7'd64; code_lo <= 7'd64;
            off_hi   <= 7'd64; off_mid  <= 7'd64; off_lo  <= 7'd64;
            med_hi   <= 7'd64; med_lo   <= 7'd64;
            thr_hi   <= 7'd64; thr_mid  <= 7'd64; thr_lo  <= 7'd64;
            busy     <= 1'b0;
            done     <= 1'b0;
            bad      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                state <= S_IDLE;
                busy  <= 1'b0;
            end else begin
                case (state)
                    S_IDLE: begin
                        if (start_os || start_thr) begin
                            mode_thr <= start_thr & ~start_os;
                            step     <= 4'd0;
                            res_hi   <= 7'd0; res_mid <= 7'd0; res_lo <= 7'd0;
                            busy     <= 1'b1;
                            state    <= S_SET;
                        end
                    end
                    S_SET: begin
                        if (!mode_thr) begin
                            if (step < 4'd7) begin
                                code_hi  <= res_hi  | bitmask(step);
                                code_mid <= res_mid | bitmask(step);
                                code_lo  <= res_lo  | bitmask(step);
                            end else if (step == 4'd7) begin
                                code_hi  <= res_hi;
                                code_mid <= res_mid;
                                code_lo  <= res_lo;
                            end else begin
                                code_hi  <= (res_hi  == 7'd127) ? res_hi  : res_hi  + 7'd1;
                                code_mid <= (res_mid == 7'd127) ? res_mid : res_mid + 7'd1;
                                code_lo  <= (res_lo  == 7'd127) ? res_lo  : res_lo  + 7'd1;
                            end
                        end else begin
                            code_hi  <= res_hi | bitmask(step);
                            code_mid <= off_mid;
                            code_lo  <= res_lo | bitmask(step);
                        end
                        wcnt  <= lat;
                        state <= S_WAIT;
                    end
                    S_WAIT: begin
                        if (wcnt == 4'd0) begin
                            d       <= 13'd0;
                            ones_hi <= 12'd0; ones_mid <= 12'd0; ones_lo <= 12'd0;
                            state   <= S_COUNT;
                        end else begin
                            wcnt <= wcnt - 4'd1;
                        end
                    end
                    S_COUNT: begin
                        ones_hi  <= ones_hi  + {7'd0, c_hi};
                        ones_mid <= ones_mid + {7'd0, c_mid};
                        ones_lo  <= ones_lo  + {7'd0, c_lo};
                        d        <= d + 13'd16;
                        if (d + 13'd16 >= w_end) state <= S_DECIDE;
                    end
                    S_DECIDE: begin
                        state <= S_SET;
                        step  <= step + 4'd1;
                        if (!mode_thr) begin
                            if (step < 4'd7) begin
                                if (keep_os_hi)  res_hi  <= res_hi  | bitmask(step);
                                if (keep_os_mid) res_mid <= res_mid | bitmask(step);
                                if (keep_os_lo)  res_lo  <= res_lo  | bitmask(step);
                            end else if (step == 4'd7) begin
                                ck_hi <= ones_hi; ck_mid <= ones_mid; ck_lo <= ones_lo;
                            end else begin
                                off_hi  <= pick(res_hi,  ck_hi,  ones_hi,  n_os);
                                off_mid <= pick(res_mid, ck_mid, ones_mid, n_os);
                                off_lo  <= pick(res_lo,  ck_lo,  ones_lo,  n_os);
                                state   <= S_FIN;
                            end
                        end else begin
                            if (keep_thr_hi) res_hi <= res_hi | bitmask(step);
                            if (keep_thr_lo) res_lo <= res_lo | bitmask(step);
                            if (step == 4'd6) state <= S_FIN;
                        end
                    end
                    S_FIN: begin
                        // results of the search are registered by now
                        if (!mode_thr) begin
                            bad     <= (off_hi  == 7'd0) || (off_hi  == 7'd127) ||
                                       (off_mid == 7'd0) || (off_mid == 7'd127) ||
                                       (off_lo  == 7'd0) || (off_lo  == 7'd127);
                            code_hi <= off_hi; code_mid <= off_mid; code_lo <= off_lo;
                        end else begin
                            med_hi  <= res_hi;
                            med_lo  <= res_lo;
                            thr_hi  <= two_thirds(off_hi, res_hi);
                            thr_mid <= off_mid;
                            thr_lo  <= two_thirds(off_lo, res_lo);
                            bad     <= (res_hi == 7'd127) || (res_lo == 7'd0) ||
                                       (res_hi <= off_hi) || (res_lo >= off_lo);
                            code_hi <= two_thirds(off_hi, res_hi);
                            code_mid <= off_mid;
                            code_lo <= two_thirds(off_lo, res_lo);
                        end
                        done  <= 1'b1;
                        busy  <= 1'b0;
                        state <= S_IDLE;
                    end
                    default: state <= S_IDLE;
                endcase
            end
        end
    end

endmodule

`default_nettype wire
