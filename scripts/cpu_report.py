#!/usr/bin/env python3
"""CPU time of a sign-off run, bench by bench, against CI's budget (3 CPU hours).

    cpu_report.py run OUT.json -- CMD ARGS...
        runs CMD, writes the CPU seconds (user + system) of it and of every process it waited
        for (ngspice, the benches) to OUT.json, and exits with CMD's exit code.
    cpu_report.py report RUN_FOLDER [--total OUT.json]
        prints the CPU seconds of each run of each bench that signoff left in
        RUN_FOLDER/spec/BENCH/POINT/ (the `bench_cpu_s = N` line of a command bench's
        command.log, as every mode of notar.bench prints it), each bench's sum, the sum of
        all, the whole run's CPU from OUT.json, and the budget. A run that printed no CPU
        time (a deck bench: ngspice prints none from a .control section) is listed as such;
        its CPU is in the whole run's figure only.

The budget is printed, not enforced: no bench needs a gate yet. A RUN_FOLDER that does not
exist, a garbled `bench_cpu_s` line or a garbled OUT.json is an error (exit 1).
"""
import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys

BUDGET_S = 3 * 3600.0
CPU_LINE = re.compile(r"^bench_cpu_s\s*=\s*(.*?)\s*$")


def run(out, argv):
    """Run argv; write the CPU seconds of it and its waited-for descendants to out."""
    if not argv:
        raise SystemExit("cpu_report: run needs a command after --")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    rc = subprocess.call(argv)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    with open(out, "w") as f:
        json.dump({"command": argv, "cpu_s": cpu, "exit": rc}, f, indent=1)
    return rc


def bench_cpu(log_path):
    """CPU seconds that a run's log states (the last bench_cpu_s line), or None if it
    states none. A bench_cpu_s line whose value is not a number >= 0 raises ValueError."""
    value = None
    with open(log_path, errors="replace") as f:
        for ln in f:
            m = CPU_LINE.match(ln.rstrip("\n"))
            if m:
                try:
                    v = float(m.group(1))
                except ValueError:
                    raise ValueError("%s: bench_cpu_s is not a number: %r" % (log_path, m.group(1)))
                if not math.isfinite(v) or v < 0:
                    raise ValueError("%s: bench_cpu_s is %r, not a CPU time" % (log_path, v))
                value = v
    return value


def runs(folder):
    """(bench, point, log path, CPU seconds or None) of every bench run in the run folder."""
    if not os.path.isdir(folder):
        raise ValueError("%s is not a run folder of signoff" % folder)
    spec = os.path.join(folder, "spec")
    out = []
    if not os.path.isdir(spec):
        return out
    for b in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, b)
        if not os.path.isdir(bdir):
            continue
        for p in sorted(os.listdir(bdir)):
            pdir = os.path.join(bdir, p)
            if not os.path.isdir(pdir):
                continue
            log = next((os.path.join(pdir, n) for n in ("command.log", "run.log")
                        if os.path.exists(os.path.join(pdir, n))), None)
            if log is None:
                out.append((b, p, None, None))
            else:
                out.append((b, p, log, bench_cpu(log)))
    return out


def read_total(path):
    with open(path) as f:
        try:
            d = json.load(f)
            v = float(d["cpu_s"])
        except (ValueError, KeyError, TypeError):
            raise ValueError("%s holds no CPU time (cpu_s)" % path)
    if not math.isfinite(v) or v < 0:
        raise ValueError("%s: cpu_s is %r" % (path, v))
    return v


def hours(s):
    return "%.0f s (%.2f CPU h)" % (s, s / 3600.0)


def report(folder, total_path=None):
    """The report's lines; ValueError when the folder or a figure cannot be read."""
    rs = runs(folder)
    lines = ["CPU time of the sign-off run in %s (CI's budget: %s for the whole run, on a "
             "machine that may have only 2 cores; printed, not enforced)" % (folder, hours(BUDGET_S))]
    per = {}
    for b, p, log, cpu in rs:
        where = os.path.relpath(log, folder) if log else "no log"
        if cpu is None:
            lines.append("  %-14s %-18s %10s  %s" % (b, p, "-", "no CPU time printed (%s)" % where))
        else:
            lines.append("  %-14s %-18s %10.1f  %s" % (b, p, cpu, where))
            per.setdefault(b, []).append(cpu)
    if not rs:
        lines.append("  no bench runs recorded")
    for b in sorted(per):
        n = len(per[b])
        lines.append("bench %s: %s over %d run%s" % (b, hours(sum(per[b])), n, "" if n == 1 else "s"))
    printed = sum(sum(v) for v in per.values())
    silent = sorted({b for b, p, log, cpu in rs if cpu is None})
    lines.append("sum of the benches' printed CPU: %s, %.0f %% of the budget" % (hours(printed), 100 * printed / BUDGET_S))
    if silent:
        lines.append("benches that print no CPU time: %s (counted in the whole run only)" % ", ".join(silent))
    if total_path:
        total = read_total(total_path)
        lines.append("whole run, signoff and every process it waited for: %s, %.0f %% of the budget; "
                     "of it not printed by a bench: %s" % (hours(total), 100 * total / BUDGET_S,
                                                          hours(max(0.0, total - printed))))
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["run"]:
        if "--" not in argv or len(argv) < 4 or argv.index("--") != 2:
            raise SystemExit("usage: cpu_report.py run OUT.json -- CMD ARGS...")
        return run(argv[1], argv[3:])
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("what", choices=["report"])
    ap.add_argument("folder")
    ap.add_argument("--total", help="OUT.json of `cpu_report.py run`")
    a = ap.parse_args(argv)
    try:
        for ln in report(a.folder, a.total):
            print("CI: " + ln)
    except (OSError, ValueError) as e:
        print("CI: the CPU report failed: %s" % e)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
