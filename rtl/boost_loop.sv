// boost_loop: CTLE boost adaptation, an up/down counter with a dead band on the band-energy detector's sign.
//
// One vote: det_rst = 1 for rst_cyc word clocks (clears the integrator), det_rst = 0 for int_cyc
// word clocks (the detector integrates the two bands' energies), then det_ck rises and stays high
// for 3 word clocks while det_q crosses a two-flop synchroniser, and det_q is read; det_ck falls and
// the next vote starts with det_rst = 1. det_q = 1 asks for more boost (the low band's weighted
// energy exceeds the high band's: under-equalised), det_q = 0 for less.
// Dead band: a signed vote counter acc moves +1 (det_q = 1) or -1 (det_q = 0); when it reaches
// +db the boost steps up, at -db down, and acc returns to 0, so |acc| < db moves nothing.
// A step that would leave 0..7 is not taken and sets pushed (the CTLE's reach is exhausted).
// A step opposite to the one before is a reversal; converged rises when n_rev reversals are seen
// (the loop dithers across the detector's balance point) and the boost is then held.
// At a rail: n_rev steps in a row that would leave 0..7 (the boost held at 0 or 7 while the
// detector keeps asking past it) also end the adaptation: converged and at_limit rise and the
// boost is held at the rail. This is the CTLE at the end of its range, not a failure in itself:
// whether the link works there is the link check's question (train_seq). A step taken resets
// the count of pushes in a row.
// While en = 0 the loop is idle with det_rst = 1 and det_ck = 0; raising en loads boost = init.
`default_nettype none

module boost_loop (
    input  wire        clk,        // 625 MHz word clock
    input  wire        rst_n,      // active-low asynchronous reset
    input  wire        en,         // 1: adapt; its rise restarts from init
    input  wire [2:0]  init,       // boost code to start from, 0..7 (default 3)
    input  wire [15:0] int_cyc,    // word clocks of integration a vote, 1..65535 (default 32)
    input  wire [3:0]  rst_cyc,    // word clocks of integrator reset a vote, 1..15 (default 2)
    input  wire [3:0]  db,         // dead band: net votes for a step, 1..15 (default 3)
    input  wire [3:0]  n_rev,      // reversals for convergence, 1..15 (default 4)
    input  wire        det_q,      // detector's sign (asynchronous to clk until det_ck's edge)
    output logic [2:0] boost,      // CTLE boost code; reset 0
    output logic       det_rst,    // integrator reset, level, 1 = clear; reset 1
    output logic       det_ck,     // detector comparator clock, decides on its rise; reset 0
    output logic       det_q_s,    // det_q after the synchroniser; reset 0
    output logic       converged,  // n_rev reversals seen, boost held; reset 0
    output logic       pushed,     // a step beyond 0..7 was asked since en rose; reset 0
    output logic       at_limit,   // converged at a rail: n_rev pushes in a row at 0 or 7; reset 0
    output logic [7:0] votes       // votes since en rose (saturating at 255); reset 0
);

    typedef enum logic [1:0] {B_IDLE, B_RST, B_INT, B_CK} bstate_t;
    bstate_t state;

    logic [15:0]       cnt;
    logic              q_m;          // first synchroniser flop
    logic signed [4:0] acc;          // dead-band vote counter, -db..+db
    logic [3:0]        revs;         // reversals seen
    logic              last_up;      // direction of the last step
    logic              stepped;      // a step has been taken since en rose
    logic              en_q;         // en, one cycle late (edge detect)
    logic [3:0]        npush;        // steps in a row asked beyond the rail

    logic signed [4:0] acc_n;        // acc after this vote
    logic signed [4:0] db_s;
    logic              up_req;       // this vote reaches +db (else, if at -db, a step down)
    logic              rail;         // the step asked would leave 0..7
    always_comb begin
        db_s   = $signed({1'b0, db});
        acc_n  = det_q_s ? acc + 5'sd1 : acc - 5'sd1;
        up_req = (acc_n >= db_s);
        rail   = up_req ? (boost == 3'd7) : (boost == 3'd0);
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
            converged <= 1'b0;
            pushed    <= 1'b0;
            at_limit  <= 1'b0;
            votes     <= 8'd0;
            acc       <= 5'sd0;
            revs      <= 4'd0;
            last_up   <= 1'b0;
            stepped   <= 1'b0;
            en_q      <= 1'b0;
            npush     <= 4'd0;
        end else begin
            en_q <= en;
            if (!en) begin
                state   <= B_IDLE;
                det_rst <= 1'b1;
                det_ck  <= 1'b0;
            end else if (!en_q) begin
                // en rose: start from init
                boost     <= init;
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
                cnt       <= 16'd0;
                state     <= B_RST;
            end else begin
                case (state)
                    B_IDLE: begin
                        det_rst <= 1'b1;
                        det_ck  <= 1'b0;
                    end
                    B_RST: begin
                        det_rst <= 1'b1;
                        det_ck  <= 1'b0;
                        if (cnt + 16'd1 >= {12'd0, rst_cyc}) begin
                            cnt     <= 16'd0;
                            det_rst <= 1'b0;
                            state   <= B_INT;
                        end else cnt <= cnt + 16'd1;
                    end
                    B_INT: begin
                        if (cnt + 16'd1 >= int_cyc) begin
                            cnt    <= 16'd0;
                            det_ck <= 1'b1;
                            state  <= B_CK;
                        end else cnt <= cnt + 16'd1;
                    end
                    B_CK: begin
                        if (cnt >= 16'd2) begin
                            // det_q_s now holds the decision of det_ck's rise
                            cnt     <= 16'd0;
                            det_ck  <= 1'b0;
                            det_rst <= 1'b1;
                            state   <= B_RST;
                            if (votes != 8'd255) votes <= votes + 8'd1;
                            if (acc_n >= db_s || acc_n <= -db_s) begin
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
                                    end
                                end
                            end else begin
                                acc <= acc_n;
                            end
                        end else cnt <= cnt + 16'd1;
                    end
                    default: state <= B_IDLE;
                endcase
            end
        end
    end

endmodule

`default_nettype wire
