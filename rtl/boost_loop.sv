// boost_loop: CTLE boost adaptation (an up/down counter with a dead band on the band-energy detector's sign) and the detector's offset calibration (an 8-step SAR on det_trim), both made of the same vote.
//
// One vote (word clocks of clk; the counts are register settings; the detector's offset cancel,
// "detector offset cancel" in docs/logic.md):
//   RST_A  rst_cyc clocks  det_rst = 1, det_sw = 0, det_smp = 1   (integrator cleared; the CDS
//                          gates follow the trim DAC's outputs)
//   INT_A  int_cyc clocks  det_rst = 0                            (window A integrates: high band
//                          to rectifier a, low band to b)
//   HOLD   1 clock         det_smp = 0, det_rst still 0           (the CDS capacitors hold VA)
//   RST_B  rst_cyc clocks  det_rst = 1, det_sw = 1                (cleared; the rectifiers settle
//                          on the swapped bands)
//   INT_B  int_cyc clocks  det_rst = 0                            (window B integrates)
//   CK     3 clocks        det_ck = 1                             (det_cmp decides on the rise:
//                          det_q = 1 <=> (rp - rn) + att (VA - VB) + Ocmp > 0)
//   then det_ck = 0, det_smp = 1, det_sw = 0, det_rst = 1: the next vote's RST_A.
// Window B starts int_cyc + 1 + rst_cyc clocks after window A (8 clocks, 128 UI, with rst_cyc 1
// and int_cyc 6). det_q = 1 asks for more boost (the low band's weighted energy exceeds the high
// band's: under-equalised), det_q = 0 for less; in calibration det_q = 1 says the trim is too high.
// Timing of the read (edges of clk; k = the edge at which this module's det_ck flop rises; every
// control passes one more flop in notar_core before its pin):
//   k+1  notar_core's output flop: the det_ck pin rises, det_cmp decides within that clock
//   k+2  q_m takes det_q: the first sample after the pin's rise
//   k+3  det_q_s takes q_m; this module's det_ck falls (the pin at k+4)
//   k+4  the vote is read from det_q_s: this window's decision (the read pending flag rd)
// So the read lands at the first edge of the next vote's RST_A, one clock after det_ck's fall; a
// boost step or a trim bit set there reaches its pin at k+5, before window A integrates (at the
// pin from k+4 + rst_cyc) and long before det_smp's fall holds VA. Reading at k+3 (as before the
// repair of docs/failures/logic-boost-vote-previous-window.md) took q_m's sample of edge k+1,
// before the pin had risen: the previous window's decision.
//
// Adaptation (en = 1, cal = 0). Dead band: a signed vote counter acc moves +1 (det_q = 1) or -1
// (det_q = 0); when it reaches +db the boost steps up, at -db down, and acc returns to 0, so
// |acc| < db moves nothing. A step that would leave 0..7 is not taken and sets pushed (the
// CTLE's reach is exhausted). A step opposite to the one before is a reversal; converged rises
// when n_rev reversals are seen (the loop dithers across the detector's balance point) and the
// boost is then held. At a rail: n_rev steps in a row that would leave 0..7 (the boost held at 0
// or 7 while the detector keeps asking past it) also end the adaptation: converged and at_limit
// rise and the boost is held at the rail. This is the CTLE at the end of its range, not a
// failure in itself: whether the link works there is the link check's question (train_seq). A
// step taken resets the count of pushes in a row. det_trim is held meanwhile.
// Calibration (en = 1, cal = 1; train_seq's DCAL with os_en = 1, no band energy): det_trim
// starts at 0; for bit 7 down to 0: the bit is set, one vote runs, and the bit is cleared again
// if det_q = 1. det_trim then holds the largest code that decides 0 (the flip lies between it and
// the next code) and cal_done rises; the boost is held at init. 8 votes.
// While en = 0 the loop is idle with det_rst = 1, det_ck = 0, det_sw = 0, det_smp = 1; a rise of
// en, or a change of cal while en = 1, restarts: both load boost = init, calibration starts its
// SAR. det_trim keeps its value outside calibration (reset 128, the DAC's middle).
`default_nettype none

module boost_loop (
    input  wire        clk,        // 625 MHz word clock
    input  wire        rst_n,      // active-low asynchronous reset
    input  wire        en,         // 1: run (adapt, or calibrate when cal = 1); its rise restarts
    input  wire        cal,        // 1: calibrate det_trim (SAR), 0: adapt the boost
    input  wire [2:0]  init,       // boost code to start from, 0..7 (default 3)
    input  wire [15:0] int_cyc,    // word clocks of a window's integration, 1..65535 (default 32)
    input  wire [3:0]  rst_cyc,    // word clocks of integrator reset before a window, 1..15 (default 2)
    input  wire [3:0]  db,         // dead band: net votes for a step, 1..15 (default 3)
    input  wire [3:0]  n_rev,      // reversals for convergence, 1..15 (default 4)
    input  wire        det_q,      // detector's sign (asynchronous to clk until det_ck's edge)
    output logic [2:0] boost,      // CTLE boost code; reset 0
    output logic       det_rst,    // integrator reset, level, 1 = clear; reset 1
    output logic       det_ck,     // detector comparator clock, decides on its rise; reset 0
    output logic       det_sw,     // band swap, 0 = window A, 1 = window B; reset 0
    output logic       det_smp,    // CDS sample, 1 = the gates follow the trim DAC, its fall holds VA; reset 1
    output logic [7:0] det_trim,   // trim DAC code; reset 128
    output logic       det_q_s,    // det_q after the synchroniser; reset 0
    output logic       converged,  // adaptation: n_rev reversals seen, boost held; reset 0
    output logic       pushed,     // a step beyond 0..7 was asked since the restart; reset 0
    output logic       at_limit,   // converged at a rail: n_rev pushes in a row at 0 or 7; reset 0
    output logic       cal_done,   // calibration: the SAR's 8 votes done, det_trim holds its result (cleared when a calibration starts); reset 0
    output logic [7:0] votes       // votes since the restart (saturating at 255); reset 0
);

    typedef enum logic [2:0] {B_IDLE, B_RSTA, B_INTA, B_HOLD, B_RSTB, B_INTB, B_CK} bstate_t;
    bstate_t state;

    logic [15:0]       cnt;
    logic              q_m;          // first synchroniser flop
    logic signed [4:0] acc;          // dead-band vote counter, -db..+db
    logic [3:0]        revs;         // reversals seen
    logic              last_up;      // direction of the last step
    logic              stepped;      // a step has been taken since the restart
    logic              en_q;         // en, one cycle late (edge detect)
    logic              cal_q;        // cal, one cycle late (change detect)
    logic [3:0]        npush;        // steps in a row asked beyond the rail
    logic              rd;           // a vote's decision is read at this edge (see the header)
    logic [7:0]        sar_bit;      // calibration: the bit under test (one-hot), 0 when done

    logic signed [4:0] acc_n;        // acc after this vote
    logic signed [4:0] db_s;
    logic              up_req;       // this vote reaches +db (else, if at -db, a step down)
    logic              rail;         // the step asked would leave 0..7
    logic [7:0]        trim_kept;    // det_trim with the bit under test cleared if det_q = 1
    always_comb begin
        db_s      = $signed({1'b0, db});
        acc_n     = det_q_s ? acc + 5'sd1 : acc - 5'sd1;
        up_req    = (acc_n >= db_s);
        rail      = up_req ? (boost == 3'd7) : (boost == 3'd0);
        trim_kept = det_q_s ? (det_trim & ~sar_bit) : det_trim;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q_m     <= 1'b0;
            det_q_s <= 1'b0;
        end else begin
            q_m     <= det_q;
            det_q_s <= q_m;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= B_IDLE;
            cnt       <= 16'd0;
            boost     <= 3'd0;
            det_rst   <= 1'b1;
            det_ck    <= 1'b0;
            det_sw    <= 1'b0;
            det_smp   <= 1'b1;
            det_trim  <= 8'd128;
            converged <= 1'b0;
            pushed    <= 1'b0;
            at_limit  <= 1'b0;
            cal_done  <= 1'b0;
            votes     <= 8'd0;
            acc       <= 5'sd0;
            revs      <= 4'd0;
            last_up   <= 1'b0;
            stepped   <= 1'b0;
            en_q      <= 1'b0;
            cal_q     <= 1'b0;
            npush     <= 4'd0;
            rd        <= 1'b0;
            sar_bit   <= 8'd0;
        end else begin
            en_q  <= en;
            cal_q <= cal;
            rd    <= 1'b0;
            if (!en) begin
                state   <= B_IDLE;
                det_rst <= 1'b1;
                det_ck  <= 1'b0;
                det_sw  <= 1'b0;
                det_smp <= 1'b1;
            end else if (!en_q || cal != cal_q) begin
                // en rose or the mode changed: restart
                boost <= init;
                if (cal) begin
                    det_trim <= 8'h80;   // from 0, bit 7 set for the first vote
                    sar_bit  <= 8'h80;
                    cal_done <= 1'b0;    // kept through the adaptation that follows
                end
                converged <= 1'b0;
                pushed    <= 1'b0;
                at_limit  <= 1'b0;
                votes     <= 8'd0;
                acc       <= 5'sd0;
                revs      <= 4'd0;
                stepped   <= 1'b0;
                npush     <= 4'd0;
                det_rst   <= 1'b1;
                det_ck    <= 1'b0;
                det_sw    <= 1'b0;
                det_smp   <= 1'b1;
                cnt       <= 16'd0;
                state     <= B_RSTA;
            end else begin
                case (state)
                    B_IDLE: begin
                        det_rst <= 1'b1;
                        det_ck  <= 1'b0;
                        det_sw  <= 1'b0;
                        det_smp <= 1'b1;
                    end
                    B_RSTA, B_RSTB: begin
                        if (cnt + 16'd1 >= {12'd0, rst_cyc}) begin
                            cnt     <= 16'd0;
                            det_rst <= 1'b0;
                            if (state == B_RSTA) state <= B_INTA;
                            else                 state <= B_INTB;
                        end else cnt <= cnt + 16'd1;
                    end
                    B_INTA: begin
                        if (cnt + 16'd1 >= int_cyc) begin
                            cnt     <= 16'd0;
                            det_smp <= 1'b0;     // the CDS holds VA
                            state   <= B_HOLD;
                        end else cnt <= cnt + 16'd1;
                    end
                    B_HOLD: begin
                        det_rst <= 1'b1;
                        det_sw  <= 1'b1;
                        state   <= B_RSTB;
                    end
                    B_INTB: begin
                        if (cnt + 16'd1 >= int_cyc) begin
                            cnt    <= 16'd0;
                            det_ck <= 1'b1;
                            state  <= B_CK;
                        end else cnt <= cnt + 16'd1;
                    end
                    B_CK: begin
                        if (cnt >= 16'd2) begin
                            // det_ck falls; the next vote's RST_A starts; the decision is read at
                            // the next edge (rd), when det_q_s holds det_q sampled after the pin's rise
                            cnt     <= 16'd0;
                            det_ck  <= 1'b0;
                            det_rst <= 1'b1;
                            det_sw  <= 1'b0;
                            det_smp <= 1'b1;
                            state   <= B_RSTA;
                            rd      <= 1'b1;
                        end else cnt <= cnt + 16'd1;
                    end
                    default: state <= B_IDLE;
                endcase
                if (rd) begin
                    // the vote: det_q_s is this window's decision (header: timing of the read)
                    if (votes != 8'd255) votes <= votes + 8'd1;
                    if (cal) begin
                        // SAR: keep or clear the bit under test, set the next one
                        det_trim <= trim_kept | (sar_bit >> 1);
                        sar_bit  <= sar_bit >> 1;
                        if (sar_bit == 8'd1) begin
                            cal_done <= 1'b1;
                            state    <= B_IDLE;
                            det_rst  <= 1'b1;
                        end
                    end else if (acc_n >= db_s || acc_n <= -db_s) begin
                        acc     <= 5'sd0;
                        last_up <= up_req;
                        stepped <= 1'b1;
                        if (rail) begin
                            pushed <= 1'b1;
                            if (npush != 4'd15) npush <= npush + 4'd1;
                            if (npush + 4'd1 >= n_rev) begin
                                // held at the rail, the detector still asking past it
                                converged <= 1'b1;
                                at_limit  <= 1'b1;
                                state     <= B_IDLE;
                                det_rst   <= 1'b1;
                            end
                        end else begin
                            npush <= 4'd0;
                            if (up_req) boost <= boost + 3'd1;
                            else        boost <= boost - 3'd1;
                        end
                        if (stepped && (last_up != up_req)) begin
                            if (revs != 4'd15) revs <= revs + 4'd1;
                            if (revs + 4'd1 >= n_rev) begin
                                converged <= 1'b1;
                                state     <= B_IDLE;
                                det_rst   <= 1'b1;
                            end
                        end
                    end else begin
                        acc <= acc_n;
                    end
                end
            end
        end
    end

endmodule

`default_nettype wire
