#!/usr/bin/env python3
"""The NOTAR logic's layout (sign-off bench `flow`): rtl/ (top notar_core) through the stock
OpenROAD flow for ASAP7 (OpenROAD-flow-scripts in $FLOW_HOME), then its timing at each corner.

Steps, all in the work folder ($SIGNOFF_DIR, default build/flow; the stock flow's WORK_HOME is
its orfs/ folder, so nothing is written to $FLOW_HOME or the tree):
 1. make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk finish: synthesis (Yosys,
    read_slang) at the slow corner, floorplan, placement, clock tree, repair and routing at
    the slow and fast corners (flow/notar_core.sdc), OpenRCX extraction, 6_final.odb / .gds;
 2. flow/sta.tcl on 6_final.odb with the SDC and the extracted parasitics, one corner's Liberty
    loaded at a time (slow, then fast), through the stock flow's `run` target;
 3. the figures, read from the flow's reports by flow/figures.py: route_violations,
    setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns,
    derate_pct, period_ns, and bench_cpu_s (CPU seconds of the flow and the timing runs);
 4. the layout's picture, logic_layout.png (flow/plot_layout.py, KLayout's Python module in
    $PYTHON_EXE); `make flow-plot` copies it to docs/plots/.
NOTAR_FLOW_CORES (default 2) sets the flow's threads. --reuse skips step 1 and reads the flow
that the work folder holds (while working on the figures or the picture); it fails if there is none.
Exits non-zero when a tool is missing, a step fails, or a report is missing or unparsed.
Run: python3 flow/run.py   (make flow; signoff sim signoff/notar.toml flow --corner tt)
"""
import os
import re
import resource
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
from flow.figures import FlowReportError, collect  # noqa: E402

DESIGN = "notar_core"
ORDER = ["route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
         "hold_slack_fast_ns", "derate_pct", "period_ns"]


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def cpu_all():
    r = resource.getrusage(resource.RUSAGE_SELF)
    return cpu_children() + r.ru_utime + r.ru_stime


def make(flow_home, work, target, log, env, extra=()):
    cmd = ["make", "-f", os.path.join(flow_home, "Makefile"), "--no-print-directory",
           "DESIGN_CONFIG=" + os.path.join(HERE, "config.mk"), "WORK_HOME=" + work,
           "NUM_CORES=" + env["NUM_CORES"], target] + list(extra)
    print("flow: " + " ".join(cmd), flush=True)
    t0, c0 = time.time(), cpu_children()
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=os.path.dirname(work), env=env, stdout=f, stderr=subprocess.STDOUT)
    print("flow: %s: exit %d, %.0f s, %.0f CPU s" % (target, p.returncode, time.time() - t0,
                                                     cpu_children() - c0), flush=True)
    if p.returncode != 0:
        with open(log, errors="replace") as f:
            tail = f.readlines()[-40:]
        sys.stdout.write("".join("flow: | " + ln for ln in tail))
    return p.returncode


def stage_summary(work):
    """A few lines of what the flow built, from its logs (printed, not figures)."""
    logs = os.path.join(work, "logs", "asap7", DESIGN, "base")
    out = []
    rpt = os.path.join(logs, "6_report.log")
    if os.path.isfile(rpt):
        with open(rpt, errors="replace") as f:
            text = f.read()
        rows = dict((k.strip(), (int(n), float(a))) for k, n, a in
                    re.findall(r"^\s+([A-Za-z][A-Za-z -]*?)\s+(\d+)\s+([\d.]+)\s*$", text, re.M))
        if "Total" in rows:
            fill = rows.get("Fill cell", (0, 0.0))
            tap = rows.get("Tap cell", (0, 0.0))
            out.append("cells: %d placed, %d without fill and tap cells (%.0f um^2); cell area "
                       "without fill %.0f um^2 of %.0f um^2 of core"
                       % (rows["Total"][0], rows["Total"][0] - fill[0] - tap[0],
                          rows["Total"][1] - fill[1] - tap[1], rows["Total"][1] - fill[1], rows["Total"][1]))
    for name in sorted(os.listdir(logs)) if os.path.isdir(logs) else []:
        if not name.endswith(".log"):
            continue
        with open(os.path.join(logs, name), errors="replace") as f:
            m = re.findall(r"Elapsed time: (\S+)\[h:\]min:sec\. CPU time: user (\S+) sys (\S+)", f.read())
        if m:
            e, u, s = m[-1]
            out.append("stage %s: %s elapsed, %.0f CPU s" % (name[:-4], e, float(u) + float(s)))
    return out


def main(argv):
    reuse = "--reuse" in argv
    out = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    os.makedirs(out, exist_ok=True)
    work = os.path.join(out, "orfs")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        print("flow: FLOW_HOME (OpenROAD-flow-scripts' flow folder) is not set or has no Makefile")
        return 2
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            print("flow: %s is not on PATH" % tool)
            return 2
    env = dict(os.environ, FLOW_HOME=flow_home, WORK_HOME=work,
               NUM_CORES=os.environ.get("NOTAR_FLOW_CORES", "2"))
    env.pop("MAKEFLAGS", None)
    env.pop("MAKELEVEL", None)
    results = os.path.join(work, "results", "asap7", DESIGN, "base")
    final = os.path.join(results, "6_final.odb")

    # 1. the stock flow
    if not reuse:
        if os.path.isdir(work):
            shutil.rmtree(work)
        os.makedirs(work)
        if make(flow_home, work, "finish", os.path.join(out, "flow_make.log"), env) != 0:
            print("flow: the stock flow failed (flow_make.log; logs in %s/logs)" % work)
            return 1
    for f in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not os.path.isfile(os.path.join(results, f)):
            print("flow: the flow left no %s" % f)
            return 1

    # 2. timing at each corner, one corner loaded at a time
    for corner in ("slow", "fast"):
        e = dict(env, NOTAR_STA_CORNER=corner)
        if make(flow_home, work, "run", os.path.join(out, "sta_%s_make.log" % corner), e,
                ["RUN_SCRIPT=" + os.path.join(HERE, "sta.tcl"),
                 "RUN_LOG_NAME_STEM=notar_sta_" + corner]) != 0:
            print("flow: the timing script failed at %s" % corner)
            return 1

    # 3. figures
    for line in stage_summary(work):
        print("flow: " + line)
    try:
        fig = collect(work, DESIGN)
    except FlowReportError as e:
        print("flow: %s" % e)
        return 1

    # 4. picture of the routed layout
    py = os.environ.get("PYTHON_EXE") or sys.executable
    png = os.path.join(out, "logic_layout.png")
    p = subprocess.run([py, os.path.join(HERE, "plot_layout.py"), os.path.join(results, "6_final.gds"), png],
                       capture_output=True, text=True)
    sys.stdout.write("".join("flow: plot: " + ln + "\n" for ln in (p.stdout + p.stderr).splitlines()))
    if p.returncode != 0 or not os.path.isfile(png):
        print("flow: the layout picture failed")
        return 1

    for k in ORDER:
        v = fig[k]
        print("%s = %s" % (k, ("%d" % v) if k == "route_violations" else ("%.4f" % v)))
    print("bench_cpu_s = %.1f" % cpu_all())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
