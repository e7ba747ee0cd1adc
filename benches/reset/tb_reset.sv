// tb_reset: reset test of notar_core (Icarus): every output bit must be 0 or 1 in reset and after it.
//
// Run: python3 benches/reset/run.py (sign-off bench `reset`). Inputs are held at 0 (APB idle,
// din = 0, det_q = 0), clk runs at 625 MHz; rst_n falls at time 0 (from X) and is
// released after 4 clock cycles. The outputs are checked
// (a) in reset before any clock edge, (b) in reset after 4 clock cycles, (c) 4 and (d) 64 cycles
// after rst_n rises (training has started then), and (e) through prdata, the read data of an APB
// read of each of STATUS (0x0C: phase, done, fail, fail_phase, every fail_cause bit, boost at
// limit, ...), LINK (0x40) and LINK_SYM (0x44) after (d), each sampled in its access cycle (the
// status bits are not pins; prdata carries them). A bit counts as unknown when it is X or Z at
// any of the checks. Prints one line per port, then `unknown_outputs = N`, `outputs_checked = N`.
`timescale 1ps/1ps
`default_nettype none

module tb_reset;
    logic        clk = 1'b0;
    logic        rst_n;         // X until time 0, then 0: the falling edge that resets
    initial rst_n = 1'b0;
    logic [23:0] din = 24'd0;
    logic        det_q = 1'b0, psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = 8'd0;
    task automatic apb_read_sample(input logic [7:0] a, input string when);
        @(posedge clk); #1;
        psel = 1'b1; penable = 1'b0; paddr = a;
        @(posedge clk); #1;
        penable = 1'b1;
        #10;
        sample(when);
        @(posedge clk); #1;
        psel = 1'b0; penable = 1'b0;
    endtask

    logic [31:0] pwdata = 32'd0;

    wire [31:0] rx_word, prdata;
    wire [2:0]  boost;
    wire [6:0]  thr_hi, thr_mid, thr_lo;
    wire        os_en, det_ck, det_rst, pready, pslverr;

    notar_core dut (.clk, .rst_n, .din, .rx_word, .boost, .thr_hi, .thr_mid, .thr_lo, .os_en,
                    .det_ck, .det_rst, .det_q, .psel, .penable, .pwrite, .paddr, .pwdata,
                    .prdata, .pready, .pslverr);

    always #800 clk = ~clk;

    // every output of notar_core, in this order (the list the script prints)
    localparam int NPORT = 12;  // 11 ports, loop bound NPORT - 1
    localparam int NBITS = 32 + 3 + 7 + 7 + 7 + 1 + 1 + 1 + 32 + 1 + 1;   // 93
    wire [NBITS-1:0] all_out = {rx_word, boost, thr_hi, thr_mid, thr_lo, os_en, det_ck, det_rst,
                                prdata, pready, pslverr};
    logic [NBITS-1:0] unknown = '0;

    function automatic int width_of(input int p);
        case (p)
            0: return 32;  1: return 3;  2: return 7;  3: return 7;  4: return 7;  5: return 1;
            6: return 1;   7: return 1;  8: return 32; 9: return 1;  10: return 1; default: return 0;
        endcase
    endfunction

    function automatic string name_of(input int p);
        case (p)
            0: return "rx_word";  1: return "boost";   2: return "thr_hi";  3: return "thr_mid";
            4: return "thr_lo";   5: return "os_en";   6: return "det_ck";  7: return "det_rst";
            8: return "prdata";   9: return "pready";  10: return "pslverr"; default: return "";
        endcase
    endfunction

    task automatic sample(input string when);
        int n;
        n = 0;
        for (int i = 0; i < NBITS; i++)
            if (all_out[i] === 1'bx || all_out[i] === 1'bz) begin
                unknown[i] = 1'b1;
                n++;
            end
        $display("check %s: %0d unknown bits", when, n);
    endtask

    initial begin
        int hi_bit, nunk, nchk;
        #1;
        sample("in reset, before any clock edge");
        repeat (4) @(posedge clk);
        #10;
        sample("in reset, after 4 clock cycles");
        @(negedge clk) rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #10;
        sample("4 cycles after reset");
        repeat (60) @(posedge clk);
        #10;
        sample("64 cycles after reset");
        apb_read_sample(8'h0C, "STATUS read");
        apb_read_sample(8'h40, "LINK read");
        apb_read_sample(8'h44, "LINK_SYM read");
        hi_bit = NBITS;
        nunk = 0;
        nchk = 0;
        for (int p = 0; p < NPORT - 1; p++) begin
            int w, u;
            w = width_of(p);
            u = 0;
            for (int b = 0; b < w; b++) if (unknown[hi_bit - 1 - b]) u++;
            $display("port %-8s bits %2d unknown %2d", name_of(p), w, u);
            hi_bit -= w;
            nunk += u;
            nchk += w;
        end
        if (hi_bit != 0 || nchk != NBITS) begin
            $display("tb_reset: port list does not add up (%0d of %0d)", nchk, NBITS);
            $fatal(1);
        end
        $display("unknown_outputs = %0d", nunk);
        $display("outputs_checked = %0d", nchk);
        $finish;
    end
endmodule

`default_nettype wire
