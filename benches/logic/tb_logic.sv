// tb_logic: self-checking bench of notar_core around the C++ lane model through DPI (Verilator).
//
// Run: python3 benches/logic/run.py (make logic; sign-off bench `logic`). The loops are closed
// around the model (model/notar_model_dpi.h): every half cycle of the 625 MHz clk, 400 ps after
// the edge (the demux word's change after ck1g25, deser2's timing), notar_model_word() is called
// with the codes that notar_core drives (boost, thr_*, os_en, det_rst) and its din goes back to
// notar_core; on each rise of det_ck, notar_model_det_ck() gives det_q. Registers are read and
// written through the APB port. Each case opens a fresh model (fixed seed), resets notar_core and
// lets its training run (auto start) with the register defaults:
//   a  nominal: the project's channel (channel_length 1): training ends DONE with no failure,
//      boost within one code of the model's best (+best_boost, from the model's `eyes`), the 2/3
//      rule holds on the offsets and medians read back, the link check compared N_LINK symbols
//      clean, the at-limit flag only at a rail, the PRBS7 checker locked with zero errors over
//      +check_symbols symbols after training.
//   b  beyond reach: channel_length 3: the boost converges at its limit 7 and training ends
//      (never hangs) in FAILED by the link check (the PRBS7 checker never locks: no lock with
//      time-out), and the codes are held at the safe values of train_seq.
//   c  offset near the DAC's end: slicer_offset_mv_mid = +100 mV: offset code moves by
//      -100 mV / dac step (the DAC's low end), training DONE, zero PRBS errors.
//   d  offset beyond the DAC's reach: slicer_offset_mv_lo = +140 mV: FAILED in the offset phase,
//      out of reach, safe codes.
//   e  detector stuck at 1 (det_stuck = 1): the boost converges at its limit 7; the link works
//      there on the project's channel: DONE with boost 7, the at-limit flag, a clean link check.
//   f  reset in mid-training (rst_n low for 4 cycles in threshold training): training reruns
//      and ends DONE, boost within one code of the best, zero PRBS errors.
//   g  registers: a restart by CTRL.start ends DONE again; every code and os_en follow OVR_VAL
//      while OVR_EN is set and return to the trained codes when it is cleared.
//   h  the best boost at the rail: channel_length +rail_length (1.8), where the model's best code
//      is 7 (+rail_best): DONE with boost 7, the at-limit flag, the 2/3 rule, a clean link check,
//      zero PRBS errors.
//   i  detector stuck at 0 (det_stuck = 0): the boost converges at its limit 0; the link does not
//      work there: FAILED by the link check (no lock or errors), safe codes.
//   j  eye closed: EYE_MIN raised to 64 codes through CNT_THR: FAILED in threshold training,
//      cause eye closed, safe codes.
// Prints PASS/FAIL a check, then `failures = N` (failed checks) and `cases = N`.
// Plusargs: +params=FILE +channel=FILE +best_boost=K +rail_best=K [+rail_length=L] +trace=FILE.csv [+check_symbols=N]
// [+max_cycles=N] (guard of a training, far above every time-out).
`timescale 1ps/1ps
`default_nettype none

module tb_logic;
    import "DPI-C" function chandle notar_model_open(input string params_path, input string channel_path,
                                                     input real channel_length, input int seed);
    import "DPI-C" function string  notar_model_last_error();
    import "DPI-C" function void    notar_model_close(input chandle h);
    import "DPI-C" function int     notar_model_set(input chandle h, input string name, input real value);
    import "DPI-C" function int     notar_model_word(input chandle h, input int boost, input int thr_hi,
                                                     input int thr_mid, input int thr_lo, input int os_en,
                                                     input int det_rst);
    import "DPI-C" function int     notar_model_det_ck(input chandle h);

    // register map (rtl/regs.sv)
    localparam logic [7:0] A_CTRL = 8'h00, A_OVR_EN = 8'h04, A_OVR_VAL = 8'h08, A_STATUS = 8'h0C,
                           A_CODES = 8'h10, A_OFFSETS = 8'h14, A_MEDIANS = 8'h18,
                           A_PRBS_SYM = 8'h30, A_PRBS_ERR = 8'h34, A_BUBBLES = 8'h38, A_ID = 8'h3C,
                           A_LINK = 8'h40, A_LINK_SYM = 8'h44;
    localparam int P_OFFSET = 2, P_BOOST = 3, P_THRESH = 4, P_DONE = 5, P_FAILED = 6, P_LINK = 7;
    // fail_cause bits (rtl/train_seq.sv), as {STATUS[29:27], STATUS[9:8]}
    localparam int C_TIMEOUT = 1, C_REACH = 2, C_CLOSED = 4, C_NOLOCK = 8, C_ERRORS = 16;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [23:0] din = 24'd0;
    logic        det_q = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = 8'd0;
    logic [31:0] pwdata = 32'd0;
    wire  [31:0] rx_word, prdata;
    wire  [2:0]  boost;
    wire  [6:0]  thr_hi, thr_mid, thr_lo;
    wire         os_en, det_ck, det_rst, pready, pslverr;

    notar_core dut (.clk, .rst_n, .din, .rx_word, .boost, .thr_hi, .thr_mid, .thr_lo, .os_en,
                    .det_ck, .det_rst, .det_q, .psel, .penable, .pwrite, .paddr, .pwdata,
                    .prdata, .pready, .pslverr);

    always #800 clk = ~clk;   // 625 MHz

    chandle      h;
    bit          running = 1'b0;
    longint      nwords = 0;
    int          failures = 0, cases = 0;
    string       case_name = "";
    string       params_path, channel_path, trace_path;
    int          best_boost = -1;
    int          rail_best = -1;          // the model's best code on case h's channel
    real         rail_length = 1.8;       // case h's channel_length
    int          check_symbols = 100000;
    int          max_cycles = 400000;
    int          fd = 0;

    // ---- the loops: model word every half cycle, det_q on det_ck's rise
    initial begin
        #400;
        forever begin
            if (running) begin
                int w;
                w = notar_model_word(h, int'(boost), int'(thr_hi), int'(thr_mid), int'(thr_lo),
                                     int'(os_en), int'(det_rst));
                if (w < 0) begin
                    $display("ERROR model word: %s", notar_model_last_error());
                    $fatal(1);
                end
                din = w[23:0];
                nwords++;
            end else din = 24'd0;
            #800;
        end
    end

    always @(posedge det_ck) begin
        if (running) begin
            int q;
            q = notar_model_det_ck(h);
            if (q < 0) begin
                $display("ERROR model det_ck: %s", notar_model_last_error());
                $fatal(1);
            end
            det_q <= (q != 0);
        end
    end

    // ---- training trace: a line at every change of phase or code
    logic [3:0]  tr_phase = 4'hF;         // none yet
    logic [23:0] tr_codes = 24'hFFFFFF;
    always @(posedge clk) begin
        if (running && fd != 0 &&
            ({1'b0, dut.phase} != tr_phase || {boost, thr_hi, thr_mid, thr_lo, os_en} != tr_codes)) begin
            $fwrite(fd, "%0.3f,%s,%0d,%0d,%0d,%0d,%0d,%0d\n", $realtime / 1000.0, case_name,
                    dut.phase, boost, thr_hi, thr_mid, thr_lo, os_en);
            tr_phase = {1'b0, dut.phase};
            tr_codes = {boost, thr_hi, thr_mid, thr_lo, os_en};
        end
    end

    // ---- APB
    task automatic apb_write(input logic [7:0] a, input logic [31:0] d);
        @(posedge clk); #1;
        psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = a; pwdata = d;
        @(posedge clk); #1;
        penable = 1'b1;
        @(posedge clk); #1;
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    bit last_slverr = 1'b0;   // pslverr of the last read's access cycle
    task automatic apb_read(input logic [7:0] a, output logic [31:0] d);
        @(posedge clk); #1;
        psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = a;
        @(posedge clk); #1;
        penable = 1'b1;
        d = prdata;
        last_slverr = pslverr;
        @(posedge clk); #1;
        psel = 1'b0; penable = 1'b0;
    endtask

    // ---- checks
    task automatic check(input bit ok, input string what);
        if (ok) $display("PASS  %s: %s", case_name, what);
        else begin
            $display("FAIL  %s: %s", case_name, what);
            failures++;
        end
    endtask

    task automatic open_case(input string name, input real len, input int seed);
        case_name = name;
        cases++;
        $display("---- case %s (channel_length %0.1f, seed %0d)", name, len, seed);
        h = notar_model_open(params_path, channel_path, len, seed);
        if (h == null) begin
            $display("ERROR model open: %s", notar_model_last_error());
            $fatal(1);
        end
    endtask

    task automatic knob(input string name, input real value);
        if (notar_model_set(h, name, value) != 0) begin
            $display("ERROR model set %s: %s", name, notar_model_last_error());
            $fatal(1);
        end
    endtask

    // reset notar_core with the model running (the analog lane is on during reset)
    task automatic reset_core();
        @(negedge clk);
        rst_n = 1'b0;
        running = 1'b1;
        repeat (4) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(posedge clk);   // the reset synchroniser's release
    endtask

    task automatic close_case();
        running = 1'b0;
        @(posedge clk);
        notar_model_close(h);
        h = null;
    endtask

    // fail_cause from STATUS: {[29:27], [9:8]}
    function automatic int cause_of(input logic [31:0] st);
        return int'({st[29:27], st[9:8]});
    endfunction

    // wait for DONE or FAILED; ended = 0 if the guard ran out (a hang)
    task automatic wait_training(output bit ended, output logic [31:0] st, output int cyc);
        ended = 1'b0;
        cyc = 0;
        st = 32'd0;
        while (cyc < max_cycles) begin
            repeat (256) @(posedge clk);
            cyc += 256;
            apb_read(A_STATUS, st);
            cyc += 3;
            if (st[3] || st[4]) begin
                ended = 1'b1;
                break;
            end
        end
        $display("info  %s: training %0s after %0d word clocks (%0d symbols), status 0x%08h: phase %0d done %0d fail %0d fail_phase %0d fail_cause %0d pushed %0d votes %0d loop boost %0d at_limit %0d",
                 case_name, ended ? "ended" : "did NOT end", cyc, cyc * 16, st, st[2:0], st[3],
                 st[4], st[7:5], cause_of(st), st[12], st[23:16], st[26:24], st[14]);
    endtask

    // round half away from zero of 2/3 * x, x an integer (PLAN: the 2/3 rule)
    function automatic int two_thirds(input int off, input int med);
        real y;
        int q, t;
        y = 2.0 * real'(med - off) / 3.0;
        q = (y >= 0.0) ? int'($floor(y + 0.5)) : -int'($floor(-y + 0.5));
        t = off + q;
        if (t < 0) t = 0;
        if (t > 127) t = 127;
        return t;
    endfunction

    typedef struct {
        int boost, hi, mid, lo, off_hi, off_mid, off_lo, med_hi, med_lo;
    } codes_t;

    task automatic read_codes(output codes_t c);
        logic [31:0] v;
        apb_read(A_CODES, v);
        c.boost = int'(v[2:0]); c.hi = int'(v[14:8]); c.mid = int'(v[22:16]); c.lo = int'(v[30:24]);
        apb_read(A_OFFSETS, v);
        c.off_hi = int'(v[6:0]); c.off_mid = int'(v[14:8]); c.off_lo = int'(v[22:16]);
        apb_read(A_MEDIANS, v);
        c.med_hi = int'(v[6:0]); c.med_lo = int'(v[14:8]);
        $display("info  %s: boost %0d  thr hi/mid/lo %0d/%0d/%0d  offsets %0d/%0d/%0d  medians hi/lo %0d/%0d",
                 case_name, c.boost, c.hi, c.mid, c.lo, c.off_hi, c.off_mid, c.off_lo, c.med_hi, c.med_lo);
    endtask

    task automatic check_trained(input codes_t c);
        check(best_boost >= 0 && c.boost >= best_boost - 1 && c.boost <= best_boost + 1,
              $sformatf("boost %0d within one code of the model's best %0d", c.boost, best_boost));
        check(c.hi == two_thirds(c.off_hi, c.med_hi) && c.lo == two_thirds(c.off_lo, c.med_lo) && c.mid == c.off_mid,
              $sformatf("2/3 rule: thr_hi %0d (expected %0d), thr_lo %0d (expected %0d), thr_mid %0d = off_mid %0d",
                        c.hi, two_thirds(c.off_hi, c.med_hi), c.lo, two_thirds(c.off_lo, c.med_lo), c.mid, c.off_mid));
        check(c.lo - c.off_lo < 0 && c.hi - c.off_hi > 0,
              "thresholds ordered about the offsets: thr_lo - off_lo < 0 = thr_mid - off_mid < thr_hi - off_hi");
        check(boost == 3'(c.boost) && thr_hi == 7'(c.hi) && thr_mid == 7'(c.mid) && thr_lo == 7'(c.lo) && !os_en,
              "pins carry the codes read back, os_en = 0");
    endtask

    // the link check of a DONE training: N_LINK symbols compared clean; at_limit only at a rail
    task automatic check_link(input logic [31:0] st, input codes_t c);
        logic [31:0] n, ls;
        apb_read(A_LINK, n);
        apb_read(A_LINK_SYM, ls);
        $display("info  %s: link check compared %0d symbols clean (N_LINK %0d), boost at limit %0d",
                 case_name, ls, n, st[14]);
        check(n == 32'd16384 && ls >= n && ls < n + 32'd16,
              $sformatf("link check compared %0d symbols clean before DONE (N_LINK %0d)", ls, n));
        check(!st[14] || c.boost == 0 || c.boost == 7,
              $sformatf("boost at limit flagged only at a rail (boost %0d, at_limit %0d)", c.boost, st[14]));
    endtask

    // PRBS7 checker after training: clear, run n symbols, read the counters
    task automatic check_prbs(input int n);
        logic [31:0] st, sym, err, bub;
        apb_write(A_CTRL, 32'h6);       // auto_start kept, clear counters
        repeat ((n + 15) / 16) @(posedge clk);
        apb_read(A_PRBS_SYM, sym);
        apb_read(A_PRBS_ERR, err);
        apb_read(A_BUBBLES, bub);
        apb_read(A_STATUS, st);
        $display("info  %s: PRBS7 checker: %0d symbols compared, %0d wrong, %0d bubbles, locked %0d",
                 case_name, sym, err, bub, st[10]);
        check(st[10] == 1'b1, "PRBS7 checker locked after training");
        check(sym >= 32'(n), $sformatf("PRBS7 checker compared %0d symbols (at least %0d)", sym, n));
        check(err == 32'd0, $sformatf("zero PRBS7 symbol errors over %0d symbols", sym));
    endtask

    // safe codes of train_seq, observed at the pins for 1000 word clocks
    task automatic check_safe_held();
        bit ok;
        ok = 1'b1;
        for (int i = 0; i < 10; i++) begin
            repeat (100) @(posedge clk);
            if (!(boost == 3'd0 && thr_hi == 7'd64 && thr_mid == 7'd64 && thr_lo == 7'd64 &&
                  !os_en && det_rst && !det_ck)) ok = 1'b0;
        end
        check(ok, "codes held at the safe values (boost 0, thresholds 64, os_en 0, det_rst 1, det_ck 0) for 1000 word clocks");
    endtask

    // ---- the cases
    initial begin
        bit ended;
        logic [31:0] st, v;
        int cyc;
        codes_t ca, c;

        if (!$value$plusargs("params=%s", params_path) || !$value$plusargs("channel=%s", channel_path)) begin
            $display("ERROR +params=FILE and +channel=FILE are needed");
            $fatal(1);
        end
        void'($value$plusargs("best_boost=%d", best_boost));
        void'($value$plusargs("rail_best=%d", rail_best));
        void'($value$plusargs("rail_length=%f", rail_length));
        void'($value$plusargs("check_symbols=%d", check_symbols));
        void'($value$plusargs("max_cycles=%d", max_cycles));
        if ($value$plusargs("trace=%s", trace_path)) begin
            fd = $fopen(trace_path, "w");
            if (fd == 0) begin
                $display("ERROR cannot write %s", trace_path);
                $fatal(1);
            end
            $fwrite(fd, "time_ns,case,phase,boost,thr_hi,thr_mid,thr_lo,os_en\n");
        end
        $display("info  model best boost code %0d, PRBS check over %0d symbols, guard %0d word clocks",
                 best_boost, check_symbols, max_cycles);

        // a: nominal
        open_case("a_nominal", 1.0, 1);
        reset_core();
        apb_read(A_ID, v);
        check(v == 32'h4E54_0002, $sformatf("ID register reads 0x%08h", v));
        wait_training(ended, st, cyc);
        check(ended, "training ended within the guard");
        check(st[3] && !st[4] && st[2:0] == 3'(P_DONE), "training DONE, no failure flag");
        read_codes(ca);
        check_trained(ca);
        check_link(st, ca);
        check_prbs(check_symbols);
        close_case();

        // b: beyond the CTLE's reach
        open_case("b_beyond_reach", 3.0, 2);
        reset_core();
        wait_training(ended, st, cyc);
        check(ended, "training ended within the guard (no hang)");
        check(st[4] && !st[3] && st[2:0] == 3'(P_FAILED), "training FAILED, failure flagged in status");
        check(st[7:5] == 3'(P_LINK) && cause_of(st) == (C_TIMEOUT | C_NOLOCK),
              "failed phase is the link check: the PRBS7 checker never locked within its time-out");
        check(st[14] && st[26:24] == 3'd7, "the boost loop converged at its limit, 7");
        read_codes(c);
        check_safe_held();
        close_case();

        // c: slicer offset near the DAC's end
        open_case("c_offset_near_end", 1.0, 3);
        knob("slicer_offset_mv_mid", 100.0);
        reset_core();
        wait_training(ended, st, cyc);
        check(ended && st[3] && !st[4], "training DONE with +100 mV on the middle slicer");
        read_codes(c);
        check(c.off_mid - ca.off_mid >= -52 && c.off_mid - ca.off_mid <= -48,
              $sformatf("middle offset code moved by %0d (expected -50 +-2: +100 mV at 2 mV a step)", c.off_mid - ca.off_mid));
        check(c.off_hi - ca.off_hi >= -1 && c.off_hi - ca.off_hi <= 1 && c.off_lo - ca.off_lo >= -1 && c.off_lo - ca.off_lo <= 1,
              "upper and lower offset codes within one step of case a's");
        check_trained(c);
        check_prbs(check_symbols / 4);
        close_case();

        // d: slicer offset beyond the DAC's reach
        open_case("d_offset_beyond_reach", 1.0, 4);
        knob("slicer_offset_mv_lo", 140.0);
        reset_core();
        wait_training(ended, st, cyc);
        check(ended && st[4] && !st[3], "training FAILED with +140 mV on the lower slicer");
        check(st[7:5] == 3'(P_OFFSET) && st[9], "failed phase is offset cancel, out of reach");
        check_safe_held();
        close_case();

        // e: detector stuck at 1: the loop converges at the top code, at its limit; on the project's
        // channel the link works there (the model's eye at code 7 is open), so training ends DONE
        // with the at-limit flag, boost 7, and a clean link check
        open_case("e_detector_stuck_1", 1.0, 5);
        knob("det_stuck", 1.0);
        reset_core();
        wait_training(ended, st, cyc);
        check(ended && st[3] && !st[4], "training DONE with det_q stuck at 1 (the link works at boost 7)");
        check(st[14] && st[12] && st[26:24] == 3'd7, "boost at limit 7 flagged, pushed at the rail");
        read_codes(c);
        check(c.boost == 7, $sformatf("boost %0d = 7", c.boost));
        check_link(st, c);
        close_case();

        // i: detector stuck at 0: the loop converges at the least boost, at its limit; the link does
        // not work there, training ends FAILED by the link check, safe codes
        open_case("i_detector_stuck_0", 1.0, 9);
        knob("det_stuck", 0.0);
        reset_core();
        wait_training(ended, st, cyc);
        check(ended && st[4] && !st[3], "training FAILED with det_q stuck at 0");
        check(st[14] && st[12] && st[26:24] == 3'd0, "boost at limit 0 flagged, pushed at the rail");
        check(st[7:5] == 3'(P_LINK) && (cause_of(st) == C_ERRORS || cause_of(st) == (C_TIMEOUT | C_NOLOCK)),
              $sformatf("failed phase is the link check, by errors or no lock (fail_cause %0d)", cause_of(st)));
        read_codes(c);
        check_safe_held();
        close_case();

        // f: reset in mid-training
        open_case("f_reset_mid_training", 1.0, 6);
        reset_core();
        cyc = 0;
        while (dut.phase != 3'(P_THRESH) && cyc < max_cycles) begin
            @(posedge clk);
            cyc++;
        end
        check(dut.phase == 3'(P_THRESH), $sformatf("threshold training reached after %0d word clocks", cyc));
        repeat (200) @(posedge clk);
        reset_core();
        wait_training(ended, st, cyc);
        check(ended && st[3] && !st[4], "training reruns after the reset and ends DONE");
        read_codes(c);
        check_trained(c);
        check_prbs(check_symbols / 4);
        close_case();

        // g: restart and overrides
        open_case("g_restart_overrides", 1.0, 7);
        reset_core();
        wait_training(ended, st, cyc);
        check(ended && st[3] && !st[4], "first training DONE");
        apb_write(A_CTRL, 32'h3);   // start, auto_start kept
        repeat (4) @(posedge clk);
        apb_read(A_STATUS, st);
        check(!st[3] && st[2:0] != 3'(P_DONE), $sformatf("CTRL.start restarts training (phase %0d)", st[2:0]));
        wait_training(ended, st, cyc);
        check(ended && st[3] && !st[4], "restarted training DONE");
        read_codes(c);
        apb_write(A_OVR_VAL, {1'b0, 7'd100, 1'b0, 7'd60, 1'b0, 7'd20, 4'd0, 1'b1, 3'd6});
        apb_write(A_OVR_EN, 32'h1F);
        repeat (2) @(posedge clk);
        check(boost == 3'd6 && thr_hi == 7'd20 && thr_mid == 7'd60 && thr_lo == 7'd100 && os_en,
              "every code and os_en follow OVR_VAL while OVR_EN is set");
        apb_read(A_CODES, v);
        check(v == {1'b0, 7'd100, 1'b0, 7'd60, 1'b0, 7'd20, 4'd0, 1'b1, 3'd6}, "CODES reads the overridden codes");
        apb_write(A_OVR_EN, 32'h0);
        repeat (2) @(posedge clk);
        check(boost == 3'(c.boost) && thr_hi == 7'(c.hi) && thr_mid == 7'(c.mid) && thr_lo == 7'(c.lo) && !os_en,
              "codes return to the trained ones when OVR_EN is cleared");
        apb_read(A_ID, v);
        check(!last_slverr, "pslverr low on a mapped address");
        apb_read(8'h80, v);
        check(last_slverr, "pslverr high on an unmapped address (0x80)");
        close_case();

        // h: the best boost at the rail: a longer channel (channel_length +rail_length, default 1.8)
        // where the model's best code is 7 and the eye is open there; the detector asks for more
        // boost at every code, so the loop converges at the limit and training ends DONE with boost 7
        open_case("h_boost_at_rail", rail_length, 8);
        check(rail_best == 7, $sformatf("the model's best boost code at channel_length %0.2f is %0d (7 wanted: the case's premise)",
                                        rail_length, rail_best));
        reset_core();
        wait_training(ended, st, cyc);
        check(ended && st[3] && !st[4] && st[2:0] == 3'(P_DONE), "training DONE with the best code at the rail");
        check(st[14], "boost at limit flagged in STATUS[14]");
        read_codes(c);
        check(c.boost == 7, $sformatf("boost %0d = 7, the rail", c.boost));
        check(c.hi == two_thirds(c.off_hi, c.med_hi) && c.lo == two_thirds(c.off_lo, c.med_lo) && c.mid == c.off_mid,
              "2/3 rule on the offsets and medians read back");
        check_link(st, c);
        check_prbs(check_symbols / 4);
        close_case();

        // j: an eye the medians show closed: EYE_MIN raised to 64 codes (more than any median can lie
        // from an offset code near the DAC's middle; the project's channel gives about 38) on the
        // project's channel: threshold training fails with cause eye closed, safe codes
        open_case("j_eye_closed", 1.0, 10);
        reset_core();
        apb_write(A_CTRL, 32'h0);                           // auto_start off, no start yet
        apb_write(8'h20, {9'd0, 7'd64, 4'd0, 12'd2048});    // CNT_THR: EYE_MIN 64, N_THR 2048
        apb_read(8'h20, v);
        check(v == {9'd0, 7'd64, 4'd0, 12'd2048}, $sformatf("CNT_THR reads back 0x%08h", v));
        apb_write(A_CTRL, 32'h1);                           // start
        wait_training(ended, st, cyc);
        check(ended && st[4] && !st[3], "training FAILED with EYE_MIN 64");
        check(st[7:5] == 3'(P_THRESH) && cause_of(st) == C_CLOSED, "failed phase is threshold training, eye closed");
        read_codes(c);
        check(c.med_hi - c.off_hi < 64 || c.off_lo - c.med_lo < 64, "an outer median within 63 codes of its offset");
        check_safe_held();
        close_case();

        if (fd != 0) $fclose(fd);
        $display("model words %0d (%0d symbols)", nwords, nwords * 8);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end
endmodule

`default_nettype wire
