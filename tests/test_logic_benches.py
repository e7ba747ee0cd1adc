"""The logic's reset test (benches/reset/run.py) and the logic bench's trace plot
(benches/logic/plot_training.py): known answers, a planted defect, garbled input."""
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RESET = os.path.join(ROOT, "benches", "reset", "run.py")
PLOT = os.path.join(ROOT, "benches", "logic", "plot_training.py")


def run_reset(tmp_path, rtl_dir=None, path=None):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    if path is not None:
        env["PATH"] = path
    args = [sys.executable, RESET] + (["--rtl", str(rtl_dir)] if rtl_dir else [])
    p = subprocess.run(args, capture_output=True, text=True, env=env)
    fig = dict((m.group(1), int(m.group(2))) for m in
               re.finditer(r"^(unknown_outputs|outputs_checked) = (\d+)$", p.stdout, re.M))
    return p, fig


def test_reset_clean_rtl_has_no_unknown_output(tmp_path):
    p, fig = run_reset(tmp_path)
    assert p.returncode == 0, p.stdout + p.stderr
    assert fig == {"unknown_outputs": 0, "outputs_checked": 93}


def test_reset_catches_a_code_register_without_reset(tmp_path):
    # boost[2:0] of notar_core loses its reset value: exactly its 3 bits are unknown
    rtl = tmp_path / "rtl"
    shutil.copytree(os.path.join(ROOT, "rtl"), rtl)
    f = rtl / "notar_core.sv"
    src = f.read_text()
    assert src.count("            boost   <= 3'd0;\n") == 1
    f.write_text(src.replace("            boost   <= 3'd0;\n", ""))
    p, fig = run_reset(tmp_path, rtl)
    assert p.returncode == 0, p.stdout + p.stderr
    assert fig == {"unknown_outputs": 3, "outputs_checked": 93}
    assert re.search(r"port boost +bits +3 unknown +3", p.stdout)


def test_reset_fails_when_the_rtl_does_not_compile(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(os.path.join(ROOT, "rtl"), rtl)
    (rtl / "regs.sv").write_text((rtl / "regs.sv").read_text().replace("endmodule", "endmodul"))
    p, fig = run_reset(tmp_path, rtl)
    assert p.returncode != 0
    assert fig == {}


def test_reset_fails_without_icarus(tmp_path):
    p, fig = run_reset(tmp_path, path=str(tmp_path))   # no iverilog on this PATH
    assert p.returncode != 0
    assert fig == {}


TRACE_HEAD = "time_ns,case,phase,boost,thr_hi,thr_mid,thr_lo,os_en\n"


def test_plot_writes_png(tmp_path):
    t = tmp_path / "t.csv"
    t.write_text(TRACE_HEAD + "0.8,a_nominal,1,0,64,64,64,0\n10.0,a_nominal,2,3,64,64,64,1\n"
                 "200.0,a_nominal,3,3,60,66,62,0\n900.0,a_nominal,5,4,90,66,32,0\n"
                 "0.8,b_beyond_reach,1,0,64,64,64,0\n900.0,b_beyond_reach,6,0,64,64,64,0\n")
    png = tmp_path / "p.png"
    p = subprocess.run([sys.executable, PLOT, str(t), str(png)], capture_output=True, text=True,
                       env=dict(os.environ, MPLCONFIGDIR=str(tmp_path)))
    assert p.returncode == 0, p.stderr
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("text", [
    "time_ns,case,phase,boost\n0.8,a_nominal,1,0\n",                 # missing columns
    TRACE_HEAD + "0.8,a_nominal,one,0,64,64,64,0\n",                 # garbled number
    TRACE_HEAD,                                                      # no case at all
])
def test_plot_fails_on_garbled_trace(tmp_path, text):
    t = tmp_path / "t.csv"
    t.write_text(text)
    p = subprocess.run([sys.executable, PLOT, str(t), str(tmp_path / "p.png")],
                       capture_output=True, text=True, env=dict(os.environ, MPLCONFIGDIR=str(tmp_path)))
    assert p.returncode != 0
    assert not (tmp_path / "p.png").exists()


def test_reset_catches_a_register_field_without_reset(tmp_path):
    # regs' N_LINK (LINK[19:0], the link check's symbol count) loses its reset value: it is no
    # pin, so only the reset test's read of LINK through prdata sees it: its 20 bits unknown
    rtl = tmp_path / "rtl"
    shutil.copytree(os.path.join(ROOT, "rtl"), rtl)
    f = rtl / "regs.sv"
    src = f.read_text()
    line = "            n_link     <= 20'd16384;\n"
    assert src.count(line) == 1
    f.write_text(src.replace(line, ""))
    p, fig = run_reset(tmp_path, rtl)
    assert p.returncode == 0, p.stdout + p.stderr
    assert fig == {"unknown_outputs": 20, "outputs_checked": 93}
    assert re.search(r"port prdata +bits +32 unknown +20", p.stdout)
    assert re.search(r"check LINK read: 20 unknown bits", p.stdout)
    assert re.search(r"check STATUS read: 0 unknown bits", p.stdout)
