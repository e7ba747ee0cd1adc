// tb_datapath: known-answer bench of notar_core's data path (deser2, therm2gray, prbs7_pam4_chk) in Icarus.
//
// Run by tests/test_logic_rtl.py, which writes +words=FILE: one 1.25 GHz demux word {hi, mid, lo}
// a line (hex), the thermometer code of PAM4 symbols from notar/prbs.py, possibly with errors
// planted. Each word is applied 400 ps after a clk edge (deser2's timing). The bench prints
// every rx_word (`rx HEX`) and the checker's counters read through the APB port while the last
// 48 words flow.
`timescale 1ps/1ps
`default_nettype none

module tb_datapath;
    logic        clk = 1'b0;
    logic        rst_n;
    logic [23:0] din = 24'd0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = 8'd0;
    logic [31:0] pwdata = 32'd0;
    wire  [31:0] rx_word, prdata;
    wire  [2:0]  boost;
    wire  [6:0]  thr_hi, thr_mid, thr_lo;
    wire         os_en, det_ck, det_rst, pready, pslverr;

    notar_core dut (.clk, .rst_n, .din, .rx_word, .boost, .thr_hi, .thr_mid, .thr_lo, .os_en,
                    .det_ck, .det_rst, .det_q(1'b0), .psel, .penable, .pwrite, .paddr, .pwdata,
                    .prdata, .pready, .pslverr);

    always #800 clk = ~clk;

    logic [23:0] words [0:65535];
    int          nwords = 0;
    string       path;

    task automatic apb_read(input logic [7:0] a, output logic [31:0] d);
        @(posedge clk); #1;
        psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = a;
        @(posedge clk); #1;
        penable = 1'b1;
        d = prdata;
        @(posedge clk); #1;
        psel = 1'b0; penable = 1'b0;
    endtask

    initial begin
        int fd, r;
        logic [23:0] w;
        logic [31:0] sym, err, st;
        if (!$value$plusargs("words=%s", path)) $fatal(1, "+words=FILE is needed");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot read %s", path);
        while (!$feof(fd)) begin
            r = $fscanf(fd, "%h\n", w);
            if (r == 1) begin
                words[nwords] = w;
                nwords++;
            end
        end
        $fclose(fd);
        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        repeat (4) @(posedge clk);
        // words: one every half cycle, 400 ps after each edge; the counters are read while the
        // last 48 words still flow (the checker would count the idle input after them)
        fork
            begin
                @(posedge clk);
                for (int i = 0; i < nwords; i++) begin
                    #400 din = words[i];
                    #400;
                end
                #400 din = 24'd0;
            end
        join_none
        repeat ((nwords - 48) / 2) @(posedge clk);
        apb_read(8'h30, sym);
        apb_read(8'h34, err);
        apb_read(8'h0C, st);
        $display("prbs_sym = %0d", sym);
        $display("prbs_err = %0d", err);
        $display("locked = %0d", st[10]);
        $finish;
    end

    // rx_word after each rising edge, from the first word's arrival
    initial begin
        @(posedge rst_n);
        forever begin
            @(posedge clk);
            #10 $display("rx %08h", rx_word);
        end
    end
endmodule

`default_nettype wire
