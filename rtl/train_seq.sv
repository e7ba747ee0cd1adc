// train_seq: training sequencer (reset, offset cancel, boost adaptation, threshold training, link check, hold) with a time-out on every phase.
//
// Phases (phase output): 0 IDLE, 1 RESET (RESET_CYC word clocks with the detector cleared and safe
// codes), 2 OFFSET (os_en = 1, thr_train's offset cancel), 3 BOOST (boost_loop adapts, thresholds at
// the offset codes), 4 THRESH (thr_train's threshold training, boost held), 7 LINK (the link check,
// trained codes held), 5 DONE (trained codes held), 6 FAILED (safe codes held). LINK runs between
// THRESH and DONE; it is numbered 7 so that DONE and FAILED keep their numbers. Training starts on
// start, or once after reset when auto_start is 1; start in any phase restarts from RESET.
// Each of OFFSET, BOOST, THRESH and LINK ends in FAILED when it runs longer than its time-out
// (to_os, to_boost, to_thr, to_link, in units of 16 word clocks; RESET has a fixed length).
// OFFSET: FAILED also when thr_train flags an offset code at the DAC's end (bad).
// BOOST: ends on boost_loop's convergence, either across the detector's balance point or at a
//   rail (bl_at_limit: the boost held at 0 or 7 with the detector asking past it for N_REV steps
//   in a row); the latter sets at_limit and training goes on: the CTLE at the end of its range is
//   not a failure in itself, a link that does not work is, and the link check decides that.
// THRESH: FAILED when thr_train flags a median at the DAC's end (bad: out of reach), or when the
//   medians show the eye closed: med_hi < off_hi + eye_min or med_lo > off_lo - eye_min (an outer
//   level's median within eye_min - 1 codes of its slicer's offset code, default eye_min 6:
//   12 mV of the nominal DAC law, a sixth of the nominal channel's outer-level distance).
// LINK: with the trained codes held, LINK_SETTLE word clocks are let pass (the codes' way through
//   the lane, the demux and the checker's pipeline), then the PRBS7 PAM4 checker must lock and
//   compare n_link symbols (in words of 16) with no wrong symbol, within to_link: a wrong symbol in
//   a compared word ends FAILED at once (link errors); the time-out with no word compared ends
//   FAILED (no lock); DONE when n_link symbols are compared clean.
// FAILED and DONE are final: training ends and never hangs.
// Status: fail_phase is the phase that failed (2, 3, 4 or 7; 0 if none); fail_cause bit 0 =
// time-out, bit 1 = out of reach (a thr_train result at the DAC's end), bit 2 = eye closed
// (THRESH), bit 3 = no lock (LINK, with bit 0), bit 4 = link errors (LINK). at_limit: the boost
// converged at a rail (kept to the end of the training, cleared on a start).
// Safe codes, held in IDLE, RESET and FAILED: boost = 0 (least boost), thr_hi = thr_mid =
// thr_lo = 64 (+1 mV, the DAC's middle), os_en = 0; det_rst = 1 and det_ck = 0 (boost_loop idle).
`default_nettype none

module train_seq #(
    parameter int RESET_CYC   = 16, // word clocks of the RESET phase, 1..255
    parameter int LINK_SETTLE = 32  // word clocks of LINK before the checker's words count, 1..255
) (
    input  wire        clk,         // 625 MHz word clock
    input  wire        rst_n,       // active-low asynchronous reset
    input  wire        start,       // 1 for a cycle: (re)start training
    input  wire        auto_start,  // 1: start once after reset without a start pulse
    input  wire [15:0] to_os,       // OFFSET time-out, units of 16 word clocks, 1..65535 (default 64)
    input  wire [15:0] to_boost,    // BOOST time-out, units of 16 word clocks (default 1024)
    input  wire [15:0] to_thr,      // THRESH time-out, units of 16 word clocks (default 1024)
    input  wire [15:0] to_link,     // LINK time-out, units of 16 word clocks (default 1024)
    input  wire [19:0] n_link,      // LINK: symbols to compare clean, 1..1048575 (default 16384)
    input  wire  [6:0] eye_min,     // THRESH: least median-to-offset distance, codes (default 6)
    // thr_train
    output logic       tt_start_os,   // 1 for a cycle: start offset cancel; reset 0
    output logic       tt_start_thr,  // 1 for a cycle: start threshold training; reset 0
    output logic       tt_abort,      // 1 outside OFFSET and THRESH; reset 1
    input  wire        tt_done,       // thr_train's done pulse
    input  wire        tt_bad,        // thr_train's result flag (valid with done)
    input  wire  [6:0] tt_code_hi,    // thr_train's codes under test
    input  wire  [6:0] tt_code_mid,
    input  wire  [6:0] tt_code_lo,
    input  wire  [6:0] tt_off_hi,     // offset codes
    input  wire  [6:0] tt_off_mid,
    input  wire  [6:0] tt_off_lo,
    input  wire  [6:0] tt_med_hi,     // outer levels' medians
    input  wire  [6:0] tt_med_lo,
    input  wire  [6:0] tt_thr_hi,     // trained thresholds
    input  wire  [6:0] tt_thr_mid,
    input  wire  [6:0] tt_thr_lo,
    // boost_loop
    output logic       bl_en,         // 1 in BOOST; reset 0
    input  wire        bl_converged,  // boost_loop converged
    input  wire        bl_pushed,     // boost_loop pushed against a rail
    input  wire        bl_at_limit,   // boost_loop converged at a rail
    input  wire  [2:0] bl_boost,      // boost_loop's code
    input  wire  [2:0] bl_init,       // boost code during OFFSET (boost_loop's start code)
    // PRBS7 PAM4 checker
    input  wire        chk_cmp,       // a word of 16 symbols compared while locked
    input  wire        chk_err,       // that word had a wrong symbol
    // codes and status
    output logic [2:0] boost,         // boost code to the CTLE; reset 0 (safe)
    output logic [6:0] thr_hi,        // threshold codes to the DACs; reset 64 (safe)
    output logic [6:0] thr_mid,
    output logic [6:0] thr_lo,
    output logic       os_en,         // offset-cancel short; reset 0
    output logic [2:0] phase,         // current phase (see above); reset 0
    output logic       done,          // training ended in DONE; reset 0
    output logic       fail,          // training ended in FAILED; reset 0
    output logic [2:0] fail_phase,    // phase that failed; reset 0
    output logic [4:0] fail_cause,    // bit 0 time-out, 1 out of reach, 2 eye closed, 3 no lock, 4 link errors; reset 0
    output logic       at_limit,      // the boost converged at a rail (0 or 7); reset 0
    output logic [20:0] link_sym      // symbols compared clean in LINK (kept after it); reset 0
);

    localparam logic [2:0] P_IDLE = 3'd0, P_RESET = 3'd1, P_OFFSET = 3'd2, P_BOOST = 3'd3,
                           P_THRESH = 3'd4, P_DONE = 3'd5, P_FAILED = 3'd6, P_LINK = 3'd7;
    localparam logic [4:0] C_TIMEOUT = 5'b00001, C_REACH = 5'b00010, C_CLOSED = 5'b00100,
                           C_NOLOCK = 5'b01000, C_ERRORS = 5'b10000;
    localparam logic [2:0] SAFE_BOOST = 3'd0;
    localparam logic [6:0] SAFE_THR   = 7'd64;

    logic [3:0]  pre;       // prescaler of the time-out, 16 word clocks a tick
    logic [15:0] ticks;     // ticks in this phase
    logic [7:0]  rcnt;      // RESET phase counter
    logic        ran;       // auto start has been taken
    logic        entered;   // first cycle of a phase done (start pulse sent)

    logic [15:0] to_cur;
    always_comb begin
        case (phase)
            P_OFFSET: to_cur = to_os;
            P_BOOST:  to_cur = to_boost;
            P_LINK:   to_cur = to_link;
            default:  to_cur = to_thr;
        endcase
    end

    // codes by phase
    always_comb begin
        os_en = 1'b0;
        case (phase)
            P_OFFSET: begin
                boost = bl_init; thr_hi = tt_code_hi; thr_mid = tt_code_mid; thr_lo = tt_code_lo;
                os_en = 1'b1;
            end
            P_BOOST: begin
                // boost_loop loads bl_init at the phase's first edge
                boost = entered ? bl_boost : bl_init; thr_hi = tt_off_hi; thr_mid = tt_off_mid; thr_lo = tt_off_lo;
            end
            P_THRESH: begin
                boost = bl_boost; thr_hi = tt_code_hi; thr_mid = tt_code_mid; thr_lo = tt_code_lo;
            end
            P_LINK, P_DONE: begin
                boost = bl_boost; thr_hi = tt_thr_hi; thr_mid = tt_thr_mid; thr_lo = tt_thr_lo;
            end
            default: begin
                boost = SAFE_BOOST; thr_hi = SAFE_THR; thr_mid = SAFE_THR; thr_lo = SAFE_THR;
            end
        endcase
        bl_en    = (phase == P_BOOST);
        tt_abort = !(phase == P_OFFSET || phase == P_THRESH);
    end

    // the medians show the eye closed: an outer median within eye_min - 1 codes of its offset
    logic eye_closed;
    always_comb begin
        eye_closed = ({1'b0, tt_med_hi} < {1'b0, tt_off_hi} + {1'b0, eye_min}) ||
                     ({1'b0, tt_med_lo} + {1'b0, eye_min} > {1'b0, tt_off_lo});
    end

    task automatic fail_now(input logic [4:0] cause);
        fail_phase <= phase;
        fail_cause <= cause;
        fail       <= 1'b1;
        phase      <= P_FAILED;
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= P_IDLE;
            done         <= 1'b0;
            fail         <= 1'b0;
            fail_phase   <= 3'd0;
            fail_cause   <= 5'd0;
            at_limit     <= 1'b0;
            link_sym     <= 21'd0;
            pre          <= 4'd0;
            ticks        <= 16'd0;
            rcnt         <= 8'd0;
            ran          <= 1'b0;
            entered      <= 1'b0;
            tt_start_os  <= 1'b0;
            tt_start_thr <= 1'b0;
        end else begin
            tt_start_os  <= 1'b0;
            tt_start_thr <= 1'b0;
            // time-out counter: cleared on every change of phase below
            pre <= pre + 4'd1;
            if (pre == 4'd15 && ticks != 16'hFFFF) ticks <= ticks + 16'd1;

            if (start || (auto_start && !ran)) begin
                ran        <= 1'b1;
                phase      <= P_RESET;
                done       <= 1'b0;
                fail       <= 1'b0;
                fail_phase <= 3'd0;
                fail_cause <= 5'd0;
                at_limit   <= 1'b0;
                link_sym   <= 21'd0;
                rcnt       <= 8'd0;
                entered    <= 1'b0;
                pre        <= 4'd0;
                ticks      <= 16'd0;
            end else begin
                case (phase)
                    P_RESET: begin
                        if (rcnt + 8'd1 >= 8'(RESET_CYC)) begin
                            phase   <= P_OFFSET;
                            entered <= 1'b0;
                            pre     <= 4'd0;
                            ticks   <= 16'd0;
                        end else rcnt <= rcnt + 8'd1;
                    end
                    P_OFFSET, P_THRESH: begin
                        if (!entered) begin
                            entered      <= 1'b1;
                            tt_start_os  <= (phase == P_OFFSET);
                            tt_start_thr <= (phase == P_THRESH);
                        end else if (tt_done) begin
                            if (tt_bad) fail_now(C_REACH);
                            else if (phase == P_THRESH && eye_closed) fail_now(C_CLOSED);
                            else begin
                                phase   <= (phase == P_OFFSET) ? P_BOOST : P_LINK;
                                entered <= 1'b0;
                                rcnt    <= 8'd0;
                                pre     <= 4'd0;
                                ticks   <= 16'd0;
                            end
                        end else if (ticks >= to_cur) fail_now(C_TIMEOUT);
                    end
                    P_BOOST: begin
                        // the first cycle lets boost_loop clear a convergence left from an earlier run
                        if (!entered) entered <= 1'b1;
                        else if (bl_converged) begin
                            at_limit <= bl_at_limit;
                            phase    <= P_THRESH;
                            entered  <= 1'b0;
                            pre      <= 4'd0;
                            ticks    <= 16'd0;
                        end else if (ticks >= to_cur) fail_now(bl_pushed ? (C_TIMEOUT | C_REACH) : C_TIMEOUT);
                    end
                    P_LINK: begin
                        // entered: LINK_SETTLE word clocks have passed (rcnt counts them)
                        if (!entered) begin
                            if (rcnt + 8'd1 >= 8'(LINK_SETTLE)) entered <= 1'b1;
                            else rcnt <= rcnt + 8'd1;
                            if (ticks >= to_cur) fail_now(C_TIMEOUT | C_NOLOCK);
                        end else if (chk_cmp && chk_err) fail_now(C_ERRORS);
                        else if (chk_cmp && link_sym + 21'd16 >= {1'b0, n_link}) begin
                            link_sym <= link_sym + 21'd16;
                            done     <= 1'b1;
                            phase    <= P_DONE;
                        end else begin
                            if (chk_cmp) link_sym <= link_sym + 21'd16;
                            if (ticks >= to_cur)
                                fail_now((link_sym == 21'd0 && !chk_cmp) ? (C_TIMEOUT | C_NOLOCK) : C_TIMEOUT);
                        end
                    end
                    default: ;  // IDLE, DONE, FAILED: hold
                endcase
            end
        end
    end

endmodule

`default_nettype wire
