// prbs7_pam4_chk: self-synchronising PRBS7 (x^7 + x^6 + 1) PAM4 checker with lock flag, symbol and error counters.
//
// Bit stream: the symbols of rx_word in time order (symbol 0 first), each MSB then LSB, i.e.
// stream bit 2i = word[2i+1] and 2i+1 = word[2i]; the source obeys a[n] = a[n-7] XOR a[n-6].
// Acquisition (unlocked): each received bit is predicted from the 7 received before it; after
// LOCK_WORDS successive words with no wrong prediction and not all zeros (the recursion's stuck
// state, which a dead input gives) the checker locks and loads its own
// generator with the last 7 received bits. Locked: the generator runs free, 32 bits a word, and
// a symbol counts as an error when either of its bits differs from the generator's. A locked word
// with more than LOSS_ERRS wrong symbols drops the lock (the checker re-acquires).
// sym_cnt counts the symbols compared while locked, err_cnt the wrong ones; both saturate at
// 2^32 - 1 and are cleared by clear. A word's comparison reaches the counters and the lock one
// clk cycle later (pipelined); a word compared while locked counts even if the lock then drops.
// cmp and cmp_err show that word to the training's link check (train_seq) in the cycle the
// counters take it: cmp = 1 for a word compared while locked (16 symbols), cmp_err = 1 when one
// or more of its symbols were wrong (clear does not touch them).
`default_nettype none

module prbs7_pam4_chk #(
    parameter int LOCK_WORDS = 4,  // clean words (32 bits each) needed to lock, 1..15; 4 covers the 127-bit period
    parameter int LOSS_ERRS  = 4   // wrong symbols in one locked word that drop the lock, 0..15
) (
    input  wire         clk,      // 625 MHz word clock
    input  wire         rst_n,    // active-low asynchronous reset
    input  wire  [31:0] word,     // 16 Gray symbols as therm2gray gives them (symbol i in [2i+1:2i])
    input  wire         clear,    // 1 for a cycle: clear both counters (the lock is kept)
    output logic        locked,   // 1 while the generator is locked to the stream; reset 0
    output logic [31:0] sym_cnt,  // symbols compared while locked (saturating); reset 0
    output logic [31:0] err_cnt,  // wrong symbols while locked (saturating); reset 0
    output logic        cmp,      // the counters take a word compared while locked this cycle; reset 0
    output logic        cmp_err   // that word had a wrong symbol (valid with cmp); reset 0
);

    logic [6:0]  hist;      // the last 7 received bits, hist[6] the newest
    logic [6:0]  ref_hist;  // the generator's last 7 bits, ref_hist[6] the newest
    logic [3:0]  clean;     // successive clean words while acquiring

    logic [31:0] s;         // received stream bits, s[0] the earliest
    logic [38:0] e;         // e[6:0] = hist, e[38:7] = s
    logic [38:0] r;         // generator: r[6:0] = ref_hist, r[38:7] its next 32 bits
    logic        mism_any;  // a wrong self-synchronised prediction in this word
    logic [4:0]  nerr;      // wrong symbols against the generator in this word
    logic [4:0]  nerr_q;    // nerr of the last word (the counters take it one clock later)
    logic        cmp_q;     // the last word was compared while locked
    assign cmp     = cmp_q;
    assign cmp_err = (nerr_q != 5'd0);

    // the generator's next 32 bits after the 7 in h (h[6] the newest), with h below them
    function automatic logic [38:0] gen32(input logic [6:0] h);
        logic [38:0] g;
        g = {32'd0, h};
        for (int k = 7; k < 39; k++) g[k] = g[k-7] ^ g[k-6];
        return g;
    endfunction

    always_comb begin
        for (int i = 0; i < 16; i++) begin
            s[2*i]   = word[2*i+1];
            s[2*i+1] = word[2*i];
        end
        e = {s, hist};
        r = gen32(ref_hist);
        mism_any = 1'b0;
        for (int k = 7; k < 39; k++) mism_any = mism_any | (e[k] ^ e[k-7] ^ e[k-6]);
        nerr = 5'd0;
        for (int i = 0; i < 16; i++)
            if ((e[7+2*i] ^ r[7+2*i]) | (e[8+2*i] ^ r[8+2*i])) nerr = nerr + 5'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hist     <= 7'd0;
            ref_hist <= 7'd0;
            clean    <= 4'd0;
            locked   <= 1'b0;
            sym_cnt  <= 32'd0;
            err_cnt  <= 32'd0;
            nerr_q   <= 5'd0;
            cmp_q    <= 1'b0;
        end else begin
            nerr_q <= nerr;
            cmp_q  <= locked;
            hist <= s[31:25];
            if (!locked) begin
                // all zeros obeys the recursion too (a dead input): it never counts as clean
                if (mism_any || s == 32'd0) clean <= 4'd0;
                else if (clean < 4'(LOCK_WORDS - 1)) clean <= clean + 4'd1;
                else begin
                    locked   <= 1'b1;
                    ref_hist <= s[31:25];
                    clean    <= 4'd0;
                end
            end else begin
                ref_hist <= r[38:32];
                if (cmp_q && nerr_q > 5'(LOSS_ERRS)) locked <= 1'b0;
            end
            if (clear) begin
                sym_cnt <= 32'd0;
                err_cnt <= 32'd0;
            end else if (cmp_q) begin
                if (sym_cnt <= 32'hFFFF_FFEF) sym_cnt <= sym_cnt + 32'd16;
                else                          sym_cnt <= 32'hFFFF_FFFF;
                if (err_cnt <= 32'hFFFF_FFEF) err_cnt <= err_cnt + 32'(nerr_q);
                else                          err_cnt <= 32'hFFFF_FFFF;
            end
        end
    end

endmodule

`default_nettype wire
