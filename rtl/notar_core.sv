// notar_core: top of the NOTAR logic on the 625 MHz word clock: 1:2 stage, Gray decode, PRBS7 checker, training, boost loop, registers.
//
// din -> deser2 (48 thermometer bits) -> therm2gray -> rx_word (16 Gray symbols) -> prbs7_pam4_chk.
// The thermometer bits also feed thr_train (slicer decisions); train_seq runs reset, offset
// cancel, boost adaptation (boost_loop with det_rst, det_ck, det_q), threshold training and a link
// check (the PRBS7 checker locked and clean over N_LINK symbols with the trained codes), and
// drives the codes, each of which the registers can override. rst_n is asserted asynchronously
// and released through a two-flop synchroniser on clk. Every output is a flop or a constant
// (pready), so all are defined from reset. Latencies: din word to rx_word 2 clk cycles.
`default_nettype none

module notar_core (
    input  wire         clk,      // 625 MHz word clock (see deser2 for its phase to ck1g25)
    input  wire         rst_n,    // active-low reset, asynchronous assert
    // data path
    input  wire  [23:0] din,      // 1.25 GHz demux word {hi[7:0], mid[7:0], lo[7:0]}, bit 0 the earliest
    output logic [31:0] rx_word,  // 16 Gray symbols a word clock, symbol i in [2i+1:2i] (MSB first), 0 the earliest; reset 0
    // analog controls
    output logic [2:0]  boost,    // CTLE boost code b2:b0; reset 0
    output logic [6:0]  thr_hi,   // upper slicer's DAC code d6:d0; reset 64
    output logic [6:0]  thr_mid,  // middle slicer's DAC code; reset 64
    output logic [6:0]  thr_lo,   // lower slicer's DAC code; reset 64
    output logic        os_en,    // os_short across the CTLE outputs, 1 = shorted (offset cancel); reset 0
    output logic        det_ck,   // detector comparator clock, decides on its rise; reset 0
    output logic        det_rst,  // detector integrator reset, 1 = clear; reset 1
    input  wire         det_q,    // detector sign, 1 = more boost (asynchronous; synchronised inside)
    // APB register port
    input  wire         psel,     // select
    input  wire         penable,  // access phase
    input  wire         pwrite,   // 1 write
    input  wire  [7:0]  paddr,    // byte address (map in regs.sv)
    input  wire  [31:0] pwdata,   // write data
    output logic [31:0] prdata,   // read data; reset 0
    output logic        pready,   // 1 (no wait states)
    output logic        pslverr   // unmapped address; reset 0
);

    // ---- reset synchroniser
    logic [1:0] rst_sync;
    logic       rst_n_s;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    assign rst_n_s = rst_sync[1];

    // ---- data path
    logic [47:0] therm;
    logic [4:0]  bub_word;
    deser2 u_deser2 (.clk, .rst_n(rst_n_s), .din, .therm);
    therm2gray u_t2g (.clk, .rst_n(rst_n_s), .therm, .rx_word, .bubbles(bub_word));

    // ---- registers
    logic        start, auto_start, clear, ovr_os_en;
    logic [4:0]  ovr_en;
    logic [2:0]  ovr_boost, boost_init;
    logic [6:0]  ovr_hi, ovr_mid, ovr_lo;
    logic [11:0] n_os, n_thr;
    logic [7:0]  settle;
    logic [3:0]  lat, db, n_rev, rst_cyc;
    logic [15:0] int_cyc, to_os, to_boost, to_thr, to_link;
    logic [19:0] n_link;
    logic [6:0]  eye_min;
    logic [29:0] status;
    logic [31:0] codes, prbs_sym, prbs_err;
    logic [31:0] bub_cnt;

    // ---- PRBS checker and bubble counter
    logic locked, chk_cmp, chk_err;
    prbs7_pam4_chk u_chk (.clk, .rst_n(rst_n_s), .word(rx_word), .clear,
                          .locked, .sym_cnt(prbs_sym), .err_cnt(prbs_err), .cmp(chk_cmp), .cmp_err(chk_err));

    always_ff @(posedge clk or negedge rst_n_s) begin
        if (!rst_n_s)                          bub_cnt <= 32'd0;
        else if (clear)                        bub_cnt <= 32'd0;
        else if (bub_cnt <= 32'hFFFF_FFEF)     bub_cnt <= bub_cnt + {27'd0, bub_word};
        else                                   bub_cnt <= 32'hFFFF_FFFF;
    end

    // ---- training
    logic       tt_start_os, tt_start_thr, tt_abort, tt_done, tt_bad, tt_busy;
    logic [6:0] tt_code_hi, tt_code_mid, tt_code_lo, tt_off_hi, tt_off_mid, tt_off_lo;
    logic [6:0] tt_med_hi, tt_med_lo, tt_thr_hi, tt_thr_mid, tt_thr_lo;
    thr_train u_thr (
        .clk, .rst_n(rst_n_s), .start_os(tt_start_os), .start_thr(tt_start_thr), .abort(tt_abort),
        .n_os, .n_thr, .settle, .lat,
        .hi(therm[47:32]), .mid(therm[31:16]), .lo(therm[15:0]),
        .code_hi(tt_code_hi), .code_mid(tt_code_mid), .code_lo(tt_code_lo),
        .off_hi(tt_off_hi), .off_mid(tt_off_mid), .off_lo(tt_off_lo),
        .med_hi(tt_med_hi), .med_lo(tt_med_lo),
        .thr_hi(tt_thr_hi), .thr_mid(tt_thr_mid), .thr_lo(tt_thr_lo),
        .busy(tt_busy), .done(tt_done), .bad(tt_bad));

    logic       bl_en, bl_converged, bl_pushed, bl_at_limit, det_q_s, bl_det_rst, bl_det_ck;
    logic [2:0] bl_boost;
    logic [7:0] bl_votes;
    boost_loop u_boost (
        .clk, .rst_n(rst_n_s), .en(bl_en), .init(boost_init), .int_cyc, .rst_cyc, .db, .n_rev,
        .det_q, .boost(bl_boost), .det_rst(bl_det_rst), .det_ck(bl_det_ck), .det_q_s,
        .converged(bl_converged), .pushed(bl_pushed), .at_limit(bl_at_limit), .votes(bl_votes));

    logic [2:0] ts_boost, phase, fail_phase;
    logic [6:0] ts_hi, ts_mid, ts_lo;
    logic        ts_os_en, done, fail, at_limit;
    logic [4:0]  fail_cause;
    logic [20:0] link_sym;
    train_seq u_seq (
        .clk, .rst_n(rst_n_s), .start, .auto_start, .to_os, .to_boost, .to_thr, .to_link, .n_link, .eye_min,
        .tt_start_os, .tt_start_thr, .tt_abort, .tt_done, .tt_bad,
        .tt_code_hi, .tt_code_mid, .tt_code_lo, .tt_off_hi, .tt_off_mid, .tt_off_lo,
        .tt_med_hi, .tt_med_lo, .tt_thr_hi, .tt_thr_mid, .tt_thr_lo,
        .bl_en, .bl_converged, .bl_pushed, .bl_at_limit, .bl_boost, .bl_init(boost_init),
        .chk_cmp, .chk_err,
        .boost(ts_boost), .thr_hi(ts_hi), .thr_mid(ts_mid), .thr_lo(ts_lo), .os_en(ts_os_en),
        .phase, .done, .fail, .fail_phase, .fail_cause, .at_limit, .link_sym);

    // ---- overrides, registered outputs
    always_ff @(posedge clk or negedge rst_n_s) begin
        if (!rst_n_s) begin
            boost   <= 3'd0;
            thr_hi  <= 7'd64;
            thr_mid <= 7'd64;
            thr_lo  <= 7'd64;
            os_en   <= 1'b0;
            det_ck  <= 1'b0;
            det_rst <= 1'b1;
        end else begin
            boost   <= ovr_en[0] ? ovr_boost : ts_boost;
            thr_hi  <= ovr_en[1] ? ovr_hi    : ts_hi;
            thr_mid <= ovr_en[2] ? ovr_mid   : ts_mid;
            thr_lo  <= ovr_en[3] ? ovr_lo    : ts_lo;
            os_en   <= ovr_en[4] ? ovr_os_en : ts_os_en;
            det_ck  <= bl_det_ck;
            det_rst <= bl_det_rst;
        end
    end

    assign status = {fail_cause[4:2], bl_boost, bl_votes, 1'b0, at_limit, tt_busy, bl_pushed, det_q_s, locked,
                     fail_cause[1:0], fail_phase, fail, done, phase};
    assign codes  = {1'b0, thr_lo, 1'b0, thr_mid, 1'b0, thr_hi, 4'd0, os_en, boost};

    regs u_regs (
        .clk, .rst_n(rst_n_s), .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .start, .auto_start, .clear, .ovr_en, .ovr_boost, .ovr_os_en, .ovr_hi, .ovr_mid, .ovr_lo,
        .n_os, .settle, .lat, .n_thr, .int_cyc, .db, .n_rev, .boost_init, .rst_cyc,
        .to_os, .to_boost, .to_thr, .to_link, .n_link, .eye_min,
        .status, .codes, .offsets({tt_off_lo, 1'b0, tt_off_mid, 1'b0, tt_off_hi}),
        .medians({tt_med_lo, 1'b0, tt_med_hi}), .prbs_sym, .prbs_err, .bubbles(bub_cnt), .link_sym);

endmodule

`default_nettype wire
