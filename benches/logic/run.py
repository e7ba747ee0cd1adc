#!/usr/bin/env python3
"""Logic bench of NOTAR (sign-off bench `logic`): notar_core in Verilator, its loops closed around
the C++ lane model through DPI (benches/logic/tb_logic.sv says the cases and what passes).

Steps, all in the run folder ($SIGNOFF_DIR, default build/logic/run):
 1. build the model's command line (model/notar_model_cli.cpp) and take the model's best boost
    code from `notar_model eyes` (best_boost_code) for the project's channel (case a) and for
    case h's longer channel (channel_length RAIL_LENGTH, where it is 7: the boost at its rail);
 2. verilate benches/logic/tb_logic.sv with rtl/*.sv and the model's sources (C++17; -O0
    on the generated code, the model's sources at Verilator's -Os; no -march=native) into
    one binary, and run it;
 3. print the bench's figures `failures = N` (failed checks) and `cases = N`, the CPU seconds,
    and write the training trace (training_trace.csv) and its plot
    (training_codes_vs_time.png, benches/logic/plot_training.py).
Inputs: model/params_tt.txt (the model's extraction at tt) and the model's channel file
model/channel_s21.txt; NOTAR_PARAMS, NOTAR_CHANNEL, NOTAR_MODEL_SRC (space-separated C++ files
holding the DPI entry points) and NOTAR_BEST_BOOST and NOTAR_RAIL_BEST (both: skip step 1) override them.
Exits non-zero when a tool or an input is missing, a build fails, the run fails or the figures
are not printed; a failed check is a figure (failures > 0), not an exit code.
Run: python3 benches/logic/run.py   (make logic; signoff sim signoff/notar.toml logic)
"""
import glob
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
MODEL_SRC = ["model/notar_model.cpp", "model/notar_model_dpi.cpp"]
CXXFLAGS = "-std=c++17 -O2"
# The Verilator build's -CFLAGS. Verilator's makefile puts them after its own -Os on the
# generated code and its runtime (so -O0 there), and puts its -Os after them on the model's
# sources (so those stay at -Os, as they were under -O2). Against -O2: the build 33 CPU s in
# place of 67, the run 5.5 in place of 4.4, every case's output and the training trace the
# same byte for byte (docs/sweeps/logic_build_flags_tt.txt). The logic is integer code, and
# the model's floating point is compiled as before.
VL_CFLAGS = "-std=c++17 -O0"
RAIL_LENGTH = 1.8   # case h's channel_length: the model's best boost code there is 7 (model/params_tt.txt: eye 28.2 mV at 7, 26.1 at 6)


def sh(cmd, cwd, log):
    print("logic: " + " ".join(cmd))
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    with open(log, "w") as f:
        f.write(p.stdout + p.stderr)
    return p


def path_in_root(p):
    return p if os.path.isabs(p) else os.path.join(ROOT, p)


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main():
    out = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic", "run"))
    os.makedirs(out, exist_ok=True)
    for tool in ("verilator", "g++", "make"):
        if shutil.which(tool) is None:
            print("logic: %s is not on PATH" % tool)
            return 2
    params = path_in_root(os.environ.get("NOTAR_PARAMS", "model/params_tt.txt"))
    channel = path_in_root(os.environ.get("NOTAR_CHANNEL", "model/channel_s21.txt"))
    src = [path_in_root(s) for s in os.environ.get("NOTAR_MODEL_SRC", " ".join(MODEL_SRC)).split()]
    for f in [params, channel] + src:
        if not os.path.isfile(f):
            print("logic: missing input %s" % f)
            return 2
    rtl = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not rtl:
        print("logic: no rtl/*.sv")
        return 2

    # 1. the model's best boost codes: the project's channel (case a) and case h's longer one
    best = os.environ.get("NOTAR_BEST_BOOST")
    rail_best = os.environ.get("NOTAR_RAIL_BEST")
    if best is None or rail_best is None:
        cli = os.path.join(out, "notar_model")
        p = sh(["g++"] + CXXFLAGS.split() + ["-I" + os.path.join(ROOT, "model"), "-o", cli,
                os.path.join(ROOT, "model", "notar_model_cli.cpp"), os.path.join(ROOT, "model", "notar_model.cpp")],
               out, os.path.join(out, "model_cli_build.log"))
        if p.returncode != 0:
            sys.stdout.write(p.stdout + p.stderr)
            print("logic: the model's command line did not build")
            return 1

        def best_of(length, tag):
            q = sh([cli, "eyes", "--params", params, "--channel", channel, "--length", "%g" % length],
                   out, os.path.join(out, "model_eyes%s.log" % tag))
            sys.stdout.write("".join("logic: model eyes (length %g): %s\n" % (length, l)
                                     for l in (q.stdout + q.stderr).splitlines()
                                     if l.startswith(("eye_height", "best"))))
            m = re.search(r"^best_boost_code\s*=\s*(\d+)\s*$", q.stdout, re.M)
            if q.returncode != 0 or not m:
                print("logic: the model's eyes gave no best_boost_code (length %g)" % length)
                return None
            return m.group(1)

        if best is None:
            best = best_of(1.0, "")
        if rail_best is None:
            rail_best = best_of(RAIL_LENGTH, "_rail")
        if best is None or rail_best is None:
            return 1
    best = int(best)
    rail_best = int(rail_best)

    # 2. verilate and run
    obj = os.path.join(out, "obj")
    cmd = ["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "--top-module", "tb_logic",
           "-Mdir", obj, "-o", "tb_logic", "-j", "2",
           "-CFLAGS", VL_CFLAGS + " -I" + os.path.join(ROOT, "model"),
           os.path.join(ROOT, "benches", "logic", "tb_logic.sv")] + rtl + src
    p = sh(cmd, out, os.path.join(out, "verilator.log"))
    if p.returncode != 0:
        sys.stdout.write(p.stdout[-4000:] + p.stderr[-4000:])
        print("logic: the Verilator build failed (exit %d)" % p.returncode)
        return 1
    cpu_build = cpu_children()
    trace = os.path.join(out, "training_trace.csv")
    run = sh([os.path.join(obj, "tb_logic"), "+params=" + params, "+channel=" + channel,
              "+best_boost=%d" % best, "+rail_best=%d" % rail_best,
              "+rail_length=%g" % RAIL_LENGTH, "+trace=" + trace], out, os.path.join(out, "tb_logic.log"))
    cpu_run = cpu_children() - cpu_build
    figures = {}
    for line in (run.stdout + run.stderr).splitlines():
        m = re.match(r"^(failures|cases) = (\d+)$", line.strip())
        if m:
            figures[m.group(1)] = int(m.group(2))
        else:
            print("logic: " + line)
    if run.returncode != 0 or len(figures) != 2:
        print("logic: the bench failed or printed no figures (exit %d)" % run.returncode)
        return 1

    # 3. plot of the trace
    png = os.path.join(out, "training_codes_vs_time.png")
    venv_py = os.path.join(ROOT, "build", "venv", "bin", "python3")
    py = venv_py if os.path.isfile(venv_py) else sys.executable
    env = dict(os.environ, MPLCONFIGDIR=os.path.join(out, "mplconfig"))   # CI runs with an empty HOME
    p = subprocess.run([py, os.path.join(ROOT, "benches", "logic", "plot_training.py"),
                        trace, png], capture_output=True, text=True, env=env)
    sys.stdout.write("".join("logic: plot: " + l + "\n" for l in (p.stdout + p.stderr).splitlines()))
    if p.returncode != 0:
        print("logic: the trace plot failed")
        return 1
    print("logic: CPU seconds: build %.1f, run %.1f" % (cpu_build, cpu_run))
    print("failures = %d" % figures["failures"])
    print("cases = %d" % figures["cases"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
