// train_seq: training sequencer (reset, offset cancel, boost adaptation, threshold training, hold) with a time-out on every phase.
//
// Phases (phase output): 0 IDLE, 1 RESET (RESET_CYC word clocks with the detector cleared and safe
// codes), 2 OFFSET (os_en = 1, thr_train's offset cancel), 3 BOOST (boost_loop adapts, thresholds at
// the offset codes), 4 THRESH (thr_train's threshold training, boost held), 5 DONE (trained codes
// held), 6 FAILED (safe codes held). Training starts on start, or once after reset when auto_start
// is 1; start in any phase restarts from RESET.
// Each of OFFSET, BOOST and THRESH ends in FAILED when it runs longer than its time-out
// (to_os, to_boost, to_thr, in units of 16 word clocks; RESET has a fixed length), OFFSET and
// THRESH also when thr_train flags its result at the DAC's end (bad). BOOST succeeds only on
// boost_loop's convergence. FAILED and DONE are final: training ends and never hangs.
// Status: fail_phase is the phase that failed (2, 3 or 4; 0 if none), fail_cause bit 0 = time-out,
// bit 1 = out of reach (a thr_train result at the DAC's end, or boost pushed against 0 or 7).
// Safe codes, held in IDLE, RESET and FAILED: boost = 0 (least boost), thr_hi = thr_mid =
// thr_lo = 64 (+1 mV, the DAC's middle), os_en = 0; det_rst = 1 and det_ck = 0 (boost_loop idle).
`default_nettype none

module train_seq #(
    parameter int RESET_CYC = 16  // word clocks of the RESET phase, 1..255
) (
    input  wire        clk,         // 625 MHz word clock
    input  wire        rst_n,       // active-low asynchronous reset
    input  wire        start,       // 1 for a cycle: (re)start training
    input  wire        auto_start,  // 1: start once after reset without a start pulse
    input  wire [15:0] to_os,       // OFFSET time-out, units of 16 word clocks, 1..65535 (default 64)
    input  wire [15:0] to_boost,    // BOOST time-out, units of 16 word clocks (default 1024)
    input  wire [15:0] to_thr,      // THRESH time-out, units of 16 word clocks (default 1024)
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
    input  wire  [6:0] tt_thr_hi,     // trained thresholds
    input  wire  [6:0] tt_thr_mid,
    input  wire  [6:0] tt_thr_lo,
    // boost_loop
    output logic       bl_en,         // 1 in BOOST; reset 0
    input  wire        bl_converged,  // boost_loop converged
    input  wire        bl_pushed,     // boost_loop pushed against a rail
    input  wire  [2:0] bl_boost,      // boost_loop's code
    input  wire  [2:0] bl_init,       // boost code during OFFSET (boost_loop's start code)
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
    output logic [1:0] fail_cause     // bit 0 time-out, bit 1 out of reach; reset 0
);

    localparam logic [2:0] P_IDLE = 3'd0, P_RESET = 3'd1, P_OFFSET = 3'd2, P_BOOST = 3'd3,
                           P_THRESH = 3'd4, P_DONE = 3'd5, P_FAILED = 3'd6;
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
            P_DONE: begin
                boost = bl_boost; thr_hi = tt_thr_hi; thr_mid = tt_thr_mid; thr_lo = tt_thr_lo;
            end
            default: begin
                boost = SAFE_BOOST; thr_hi = SAFE_THR; thr_mid = SAFE_THR; thr_lo = SAFE_THR;
            end
        endcase
        bl_en    = (phase == P_BOOST);
        tt_abort = !(phase == P_OFFSET || phase == P_THRESH);
    end

    task automatic fail_now(input logic [1:0] cause);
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
            fail_cause   <= 2'd0;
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
                fail_cause <= 2'd0;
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
                            if (tt_bad) fail_now(2'b10);
                            else begin
                                phase   <= (phase == P_OFFSET) ? P_BOOST : P_DONE;
                                done    <= (phase == P_THRESH);
                                entered <= 1'b0;
                                pre     <= 4'd0;
                                ticks   <= 16'd0;
                            end
                        end else if (ticks >= to_cur) fail_now(2'b01);
                    end
                    P_BOOST: begin
                        // the first cycle lets boost_loop clear a convergence left from an earlier run
                        if (!entered) entered <= 1'b1;
                        else if (bl_converged) begin
                            phase   <= P_THRESH;
                            entered <= 1'b0;
                            pre     <= 4'd0;
                            ticks   <= 16'd0;
                        end else if (ticks >= to_cur) fail_now({bl_pushed, 1'b1});
                    end
                    default: ;  // IDLE, DONE, FAILED: hold
                endcase
            end
        end
    end

endmodule

`default_nettype wire
