"""Known answers of notar_core's data path in Icarus (benches/logic/tb_datapath.sv): the demux
words of a PRBS7 PAM4 stream (notar/prbs.py) come out of rx_word as Gray symbols in time order,
and the PRBS7 checker locks and counts exactly the symbol errors planted."""
import glob
import os
import re
import shutil
import subprocess

import pytest

from notar.prbs import LEVEL_TO_GRAY, pam4_symbols

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
THERM = {0: (0, 0, 0), 1: (0, 0, 1), 2: (0, 1, 1), 3: (1, 1, 1)}   # (hi, mid, lo) by level


def words_of(levels):
    """1.25 GHz demux words {hi, mid, lo}, 8 symbols each, bit j symbol j."""
    out = []
    for k in range(0, len(levels) - len(levels) % 8, 8):
        hi = mid = lo = 0
        for j, lv in enumerate(levels[k:k + 8]):
            h, m, l = THERM[lv]
            hi |= h << j
            mid |= m << j
            lo |= l << j
        out.append((hi << 16) | (mid << 8) | lo)
    return out


def rx_of(levels):
    """rx_word of 16 symbols: symbol i in bits 2i+1 (MSB) and 2i (LSB) of its Gray code."""
    w = 0
    for i, lv in enumerate(levels):
        a, b = LEVEL_TO_GRAY[lv]
        w |= (a << (2 * i + 1)) | (b << (2 * i))
    return w


def run(tmp_path, levels):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    wf = tmp_path / "words.hex"
    wf.write_text("".join("%06x\n" % w for w in words_of(levels)))
    vvp = tmp_path / "tb.vvp"
    c = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "tb_datapath", "-o", str(vvp),
                        os.path.join(ROOT, "benches", "logic", "tb_datapath.sv")]
                       + sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv"))),
                       capture_output=True, text=True)
    assert c.returncode == 0, c.stdout + c.stderr
    r = subprocess.run(["vvp", "-n", str(vvp), "+words=" + str(wf)], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    rx = [int(m.group(1), 16) for m in re.finditer(r"^rx ([0-9a-f]{8})$", r.stdout, re.M)]
    fig = {m.group(1): int(m.group(2)) for m in re.finditer(r"^(\w+) = (\d+)$", r.stdout, re.M)}
    return rx, fig


def test_rx_word_is_gray_symbols_in_time_order(tmp_path):
    levels = pam4_symbols(16 * 40 + 37)[37:]            # start at an arbitrary phase
    rx, fig = run(tmp_path, levels)
    expect = [rx_of(levels[16 * k:16 * k + 16]) for k in range(len(levels) // 16)]
    # rx_word lags the words by a fixed latency: find it; then every word seen must match (the
    # run ends while the last 48 demux words, 24 rx words, still flow)
    n = len(expect) - 24
    lags = [i for i in range(8) if rx[i:i + n] == expect[:n]]
    assert len(lags) == 1, "no single latency at which rx_word matches the symbols sent"
    assert fig["locked"] == 1
    assert fig["prbs_err"] == 0


def test_checker_counts_each_planted_symbol_error_once(tmp_path):
    levels = pam4_symbols(16 * 200)
    planted = [16 * 60 + 5, 16 * 90 + 15, 16 * 150]     # after lock, far apart
    for i in planted:
        levels[i] = (levels[i] + 1) % 4
    rx, fig = run(tmp_path, levels)
    assert fig["locked"] == 1
    assert fig["prbs_err"] == len(planted)
    # symbols compared: every rx word from lock on (latency and lock take at most 10 words) up to
    # the read, 24 rx words before the end; a multiple of 16
    assert fig["prbs_sym"] % 16 == 0
    assert 16 * (200 - 24 - 10) <= fig["prbs_sym"] <= 16 * (200 - 24)


def test_checker_does_not_lock_on_a_stream_that_is_no_prbs7(tmp_path):
    levels = [(7 * i * i + 3 * i) % 4 for i in range(16 * 100)]
    rx, fig = run(tmp_path, levels)
    assert fig["locked"] == 0
    assert fig["prbs_sym"] == 0


def lint(rtl_dir):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is needed")
    return subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "notar_core"]
                          + sorted(glob.glob(os.path.join(str(rtl_dir), "*.sv"))),
                          capture_output=True, text=True)


def test_rtl_lints_clean():
    p = lint(os.path.join(ROOT, "rtl"))
    assert p.returncode == 0, p.stdout + p.stderr
    assert "%Warning" not in p.stdout + p.stderr


def test_lint_catches_a_planted_warning(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(os.path.join(ROOT, "rtl"), rtl)
    f = rtl / "deser2.sv"
    f.write_text(f.read_text().replace("    logic [23:0] early_q;", "    logic [23:0] early_q;\n    logic spare;"))
    p = lint(rtl)
    assert p.returncode != 0
    assert "UNUSED" in p.stdout + p.stderr


def test_rtl_synthesises_in_yosys_without_latches():
    if shutil.which("yosys") is None:
        pytest.fail("yosys is needed")
    files = " ".join(sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv"))))
    p = subprocess.run(["yosys", "-q", "-p", "read_slang %s --top notar_core; synth -top notar_core; "
                        "select -assert-none t:$dlatch* t:$_DLATCH_* t:$sr t:$_SR_*; stat" % files],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]


# ---- boost_loop alone (Icarus): convergence at the balance point and at a rail
BOOST_TB = r"""
`timescale 1ps/1ps
module tb_boost;
    logic clk = 0, rst_n = 0, en = 0, det_q = 0;
    int balance;   // det_q = 1 (more boost) while boost < balance
    wire [2:0] boost; wire det_rst, det_ck, det_q_s, converged, pushed, at_limit; wire [7:0] votes;
    boost_loop dut (.clk, .rst_n, .en, .init(3'd3), .int_cyc(16'd4), .rst_cyc(4'd2), .db(4'd3),
                    .n_rev(4'd4), .det_q, .boost, .det_rst, .det_ck, .det_q_s, .converged, .pushed,
                    .at_limit, .votes);
    always #800 clk = ~clk;
    always @(posedge det_ck) det_q <= (int'(boost) < balance);
    initial begin
        if (!$value$plusargs("balance=%d", balance)) $fatal(1);
        repeat (3) @(posedge clk); rst_n = 1;
        @(negedge clk) en = 1;
        repeat (20000) begin
            @(posedge clk);
            if (converged) break;
        end
        $display("converged = %0d", converged);
        $display("at_limit = %0d", at_limit);
        $display("pushed = %0d", pushed);
        $display("boost = %0d", boost);
        $display("votes = %0d", votes);
        $finish;
    end
endmodule
"""


def run_boost(tmp_path, balance):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    tb = tmp_path / "tb_boost.sv"
    tb.write_text(BOOST_TB)
    vvp = tmp_path / "tb_boost.vvp"
    c = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "tb_boost", "-o", str(vvp), str(tb),
                        os.path.join(ROOT, "rtl", "boost_loop.sv")], capture_output=True, text=True)
    assert c.returncode == 0, c.stdout + c.stderr
    r = subprocess.run(["vvp", "-n", str(vvp), "+balance=%d" % balance], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return {m.group(1): int(m.group(2)) for m in re.finditer(r"^(\w+) = (\d+)$", r.stdout, re.M)}


@pytest.mark.parametrize("balance, boost, votes", [
    (9, 7, 24),    # more boost asked at every code: 3 -> 7 in 4 steps of 3 votes, then 4 pushes
    (-1, 0, 21),   # less boost asked at every code: 3 -> 0 in 3 steps, then 4 pushes
])
def test_boost_loop_converges_at_a_rail_with_the_limit_flag(tmp_path, balance, boost, votes):
    f = run_boost(tmp_path, balance)
    assert f == {"converged": 1, "at_limit": 1, "pushed": 1, "boost": boost, "votes": votes}


def test_boost_loop_converges_at_the_balance_point_without_the_limit_flag(tmp_path):
    # det_q = 1 below code 5, 0 at and above it: the loop dithers between 4 and 5
    f = run_boost(tmp_path, 5)
    assert f["converged"] == 1 and f["at_limit"] == 0 and f["pushed"] == 0
    assert f["boost"] in (4, 5)
