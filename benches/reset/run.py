#!/usr/bin/env python3
"""Reset test of the NOTAR logic (sign-off bench `reset`): Icarus on rtl/ and benches/reset/tb_reset.sv.

Compiles every file of rtl/ with `iverilog -g2012`, runs the bench with vvp, and prints the
bench's figures `unknown_outputs = N` (output bits of notar_core that were X or Z in reset or
just after it) and `outputs_checked = N` (output bits looked at: all 93 of notar_core).
Works in $SIGNOFF_DIR (default build/reset). Exits non-zero when iverilog or vvp is missing,
the compile fails, the run fails, or the figures are not printed.
Run: python3 benches/reset/run.py   (or: signoff sim signoff/notar.toml reset)
"""
import glob
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))


def main(argv):
    # --rtl DIR: another copy of rtl/ (the tests plant a defect in one)
    rtl_dir = argv[argv.index("--rtl") + 1] if "--rtl" in argv else os.path.join(ROOT, "rtl")
    out = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "reset"))
    os.makedirs(out, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print("reset: %s is not on PATH" % tool)
            return 2
    rtl = sorted(glob.glob(os.path.join(rtl_dir, "*.sv")))
    if not rtl:
        print("reset: no %s/*.sv" % rtl_dir)
        return 2
    vvp = os.path.join(out, "tb_reset.vvp")
    cmd = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_reset", "-o", vvp,
           os.path.join(ROOT, "benches", "reset", "tb_reset.sv")] + rtl
    print("reset: " + " ".join(cmd))
    comp = subprocess.run(cmd, capture_output=True, text=True)
    sys.stdout.write(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        print("reset: compile failed (exit %d)" % comp.returncode)
        return 1
    run = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=out)
    log = run.stdout + run.stderr
    with open(os.path.join(out, "tb_reset.log"), "w") as f:
        f.write(log)
    figures = {}
    for line in log.splitlines():
        m = re.match(r"^(unknown_outputs|outputs_checked) = (\d+)$", line.strip())
        if m:
            figures[m.group(1)] = int(m.group(2))
        else:
            print("reset: " + line)
    if run.returncode != 0 or len(figures) != 2:
        print("reset: the bench failed or printed no figures (exit %d)" % run.returncode)
        return 1
    print("unknown_outputs = %d" % figures["unknown_outputs"])
    print("outputs_checked = %d" % figures["outputs_checked"])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
