// regs: APB-style register block of the NOTAR logic: codes and status readable, every code overridable, training counts and time-outs programmable.
//
// APB3 slave, no wait states (pready = 1), byte addresses, 32-bit words (paddr[1:0] ignored).
// A write takes effect at the access cycle (psel & penable & pwrite); read data is registered at
// the setup cycle (psel & ~penable) and held. pslverr = 1 in the access cycle of an address
// that is not in the map. RW fields reset to the defaults below; RO fields show live values.
//
//  addr  name      bits (reset)
//  0x00  CTRL      [0] start (W1, pulse: (re)start training)  [1] auto_start (1)
//                  [2] clear (W1, pulse: clear the PRBS and bubble counters)
//  0x04  OVR_EN    [0] boost  [1] thr_hi  [2] thr_mid  [3] thr_lo  [4] os_en  (all 0): 1 = the
//                  value of OVR_VAL drives that output instead of the training
//  0x08  OVR_VAL   [2:0] boost (0)  [3] os_en (0)  [14:8] thr_hi (64)  [22:16] thr_mid (64)  [30:24] thr_lo (64)
//  0x0C  STATUS    RO [2:0] phase (0 idle, 1 reset, 2 offset, 3 boost, 4 thresh, 7 link, 5 done, 6 failed)
//                  [3] done  [4] fail  [7:5] fail_phase  [9:8] fail_cause: [8] time-out, [9] out of reach
//                  [10] prbs locked  [11] det_q (synchronised)  [12] boost pushed at a rail  [13] thr_train busy
//                  [14] boost at limit (the boost converged at 0 or 7, the detector asking past it)
//                  [23:16] boost votes  [26:24] boost code the loop reached (kept after a failure, while the pins hold 0)
//                  [27] fail_cause eye closed (thresh)  [28] fail_cause no lock (link)  [29] fail_cause link errors (link)
//  0x10  CODES     RO the codes driven: [2:0] boost  [3] os_en  [14:8] thr_hi  [22:16] thr_mid  [30:24] thr_lo
//  0x14  OFFSETS   RO [6:0] off_hi  [14:8] off_mid  [22:16] off_lo
//  0x18  MEDIANS   RO [6:0] med_hi  [14:8] med_lo
//  0x1C  CNT_OS    [11:0] N_OS (64)  [23:16] SETTLE (8)  [27:24] LAT (4)
//  0x20  CNT_THR   [11:0] N_THR (2048)  [22:16] EYE_MIN (6): thresh fails when an outer median is nearer its offset
//  0x24  BOOST     [15:0] INT_CYC (32)  [19:16] DB (3)  [23:20] N_REV (4)  [26:24] BOOST_INIT (3)  [31:28] RST_CYC (2)
//  0x28  TO_A      [15:0] TO_OS (64)  [31:16] TO_BOOST (1024)   (units of 16 word clocks)
//  0x2C  TO_B      [15:0] TO_THR (1024)  [31:16] TO_LINK (1024)
//  0x30  PRBS_SYM  RO symbols compared while locked
//  0x34  PRBS_ERR  RO wrong symbols while locked
//  0x38  BUBBLES   RO thermometer bubbles counted (saturating)
//  0x3C  ID        RO 32'h4E54_0002 ("NT", version 2: link check, boost at limit)
//  0x40  LINK      [19:0] N_LINK (16384): symbols the link check compares clean before DONE
//  0x44  LINK_SYM  RO [20:0] symbols the link check compared clean
`default_nettype none

module regs (
    input  wire         clk,         // 625 MHz word clock (the APB runs on it)
    input  wire         rst_n,       // active-low asynchronous reset
    // APB
    input  wire         psel,        // select
    input  wire         penable,     // access phase
    input  wire         pwrite,      // 1 write, 0 read
    input  wire  [7:0]  paddr,       // byte address
    input  wire  [31:0] pwdata,      // write data
    output logic [31:0] prdata,      // read data, registered; reset 0
    output logic        pready,      // always 1 (no wait states)
    output logic        pslverr,     // unmapped address; reset 0
    // control
    output logic        start,       // 1 for a cycle on a write of CTRL[0]; reset 0
    output logic        auto_start,  // reset 1
    output logic        clear,       // 1 for a cycle on a write of CTRL[2]; reset 0
    output logic [4:0]  ovr_en,      // {os_en, thr_lo, thr_mid, thr_hi, boost}; reset 0
    output logic [2:0]  ovr_boost,   // reset 0
    output logic        ovr_os_en,   // reset 0
    output logic [6:0]  ovr_hi,      // reset 64
    output logic [6:0]  ovr_mid,     // reset 64
    output logic [6:0]  ovr_lo,      // reset 64
    output logic [11:0] n_os,        // reset 64
    output logic [7:0]  settle,      // reset 8
    output logic [3:0]  lat,         // reset 4
    output logic [11:0] n_thr,       // reset 2048
    output logic [15:0] int_cyc,     // reset 32
    output logic [3:0]  db,          // reset 3
    output logic [3:0]  n_rev,       // reset 4
    output logic [2:0]  boost_init,  // reset 3
    output logic [3:0]  rst_cyc,     // reset 2
    output logic [15:0] to_os,       // reset 64
    output logic [15:0] to_boost,    // reset 1024
    output logic [15:0] to_thr,      // reset 1024
    output logic [15:0] to_link,     // reset 1024
    output logic [19:0] n_link,      // reset 16384
    output logic [6:0]  eye_min,     // reset 6
    // read-only inputs
    input  wire  [29:0] status,      // STATUS[29:0] as above
    input  wire  [31:0] codes,       // CODES
    input  wire  [22:0] offsets,     // OFFSETS[22:0]
    input  wire  [14:0] medians,     // MEDIANS[14:0]
    input  wire  [31:0] prbs_sym,    // PRBS_SYM
    input  wire  [31:0] prbs_err,    // PRBS_ERR
    input  wire  [31:0] bubbles,     // BUBBLES
    input  wire  [20:0] link_sym     // LINK_SYM
);

    logic       unused_addr;   // byte lanes: words only
    assign unused_addr = ^paddr[1:0];

    logic [5:0] widx;
    logic       wr, rd;
    assign widx   = paddr[7:2];
    assign wr     = psel & penable & pwrite;
    assign rd     = psel & ~penable & ~pwrite;
    assign pready = 1'b1;

    logic [31:0] rdata;
    logic        mapped;
    always_comb begin
        mapped = 1'b1;
        case (widx)
            6'h00: rdata = {29'd0, 1'b0, auto_start, 1'b0};
            6'h01: rdata = {27'd0, ovr_en};
            6'h02: rdata = {1'b0, ovr_lo, 1'b0, ovr_mid, 1'b0, ovr_hi, 4'd0, ovr_os_en, ovr_boost};
            6'h03: rdata = {2'd0, status};
            6'h04: rdata = codes;
            6'h05: rdata = {9'd0, offsets};
            6'h06: rdata = {17'd0, medians};
            6'h07: rdata = {4'd0, lat, settle, 4'd0, n_os};
            6'h08: rdata = {9'd0, eye_min, 4'd0, n_thr};
            6'h09: rdata = {rst_cyc, 1'b0, boost_init, n_rev, db, int_cyc};
            6'h0A: rdata = {to_boost, to_os};
            6'h0B: rdata = {to_link, to_thr};
            6'h0C: rdata = prbs_sym;
            6'h0D: rdata = prbs_err;
            6'h0E: rdata = bubbles;
            6'h0F: rdata = 32'h4E54_0002;
            6'h10: rdata = {12'd0, n_link};
            6'h11: rdata = {11'd0, link_sym};
            default: begin
                rdata  = 32'd0;
                mapped = 1'b0;
            end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prdata     <= 32'd0;
            pslverr    <= 1'b0;
            start      <= 1'b0;
            auto_start <= 1'b1;
            clear      <= 1'b0;
            ovr_en     <= 5'd0;
            ovr_boost  <= 3'd0;
            ovr_os_en  <= 1'b0;
            ovr_hi     <= 7'd64;
            ovr_mid    <= 7'd64;
            ovr_lo     <= 7'd64;
            n_os       <= 12'd64;
            settle     <= 8'd8;
            lat        <= 4'd4;
            n_thr      <= 12'd2048;
            int_cyc    <= 16'd32;
            db         <= 4'd3;
            n_rev      <= 4'd4;
            boost_init <= 3'd3;
            rst_cyc    <= 4'd2;
            to_os      <= 16'd64;
            to_boost   <= 16'd1024;
            to_thr     <= 16'd1024;
            to_link    <= 16'd1024;
            n_link     <= 20'd16384;
            eye_min    <= 7'd6;
        end else begin
            start   <= 1'b0;
            clear   <= 1'b0;
            pslverr <= psel & ~penable & ~mapped;
            if (rd) prdata <= rdata;
            if (wr) begin
                case (widx)
                    6'h00: begin
                        start      <= pwdata[0];
                        auto_start <= pwdata[1];
                        clear      <= pwdata[2];
                    end
                    6'h01: ovr_en <= pwdata[4:0];
                    6'h02: begin
                        ovr_boost <= pwdata[2:0];
                        ovr_os_en <= pwdata[3];
                        ovr_hi    <= pwdata[14:8];
                        ovr_mid   <= pwdata[22:16];
                        ovr_lo    <= pwdata[30:24];
                    end
                    6'h07: begin
                        n_os   <= pwdata[11:0];
                        settle <= pwdata[23:16];
                        lat    <= pwdata[27:24];
                    end
                    6'h08: begin
                        n_thr   <= pwdata[11:0];
                        eye_min <= pwdata[22:16];
                    end
                    6'h09: begin
                        int_cyc    <= pwdata[15:0];
                        db         <= pwdata[19:16];
                        n_rev      <= pwdata[23:20];
                        boost_init <= pwdata[26:24];
                        rst_cyc    <= pwdata[31:28];
                    end
                    6'h0A: begin
                        to_os    <= pwdata[15:0];
                        to_boost <= pwdata[31:16];
                    end
                    6'h0B: begin
                        to_thr  <= pwdata[15:0];
                        to_link <= pwdata[31:16];
                    end
                    6'h10: n_link <= pwdata[19:0];
                    default: ;
                endcase
            end
        end
    end

endmodule

`default_nettype wire
