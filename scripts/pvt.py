#!/usr/bin/env python3
"""The PVT points that the locked corners leave out (make pvt).

The specification's range is 0 to 100 C and 0.665 to 0.735 V at every process corner; the
locked corners pair ss with 100 C / 0.665 V and ff with 0 C / 0.735 V (tt at 25 C / 0.70 V).
This script runs benches at the four other ends: ss at 0 C and ff at 100 C, each at 0.665 V
and 0.735 V, with the process corner's R and C spread (ss: res_scale = cap_scale = 1.15; ff:
0.85) and cwire 0.15 fF. The points are the corners of scripts/pvt/pvt.toml, a configuration
that includes signoff/notar.toml and adds corners only; it lives outside signoff/, so CI's
`signoff run` of every configuration there never sees it, and no row is judged on it.

  run     each bench at each point: `signoff sim -j 1 scripts/pvt/pvt.toml BENCH --corner
          POINT --out OUT/POINT/BENCH` (plus `--at NAME=<the point's value>` for a bench that a
          row with `at` names, so that the row's other condition, the lane's doubled cwire, is
          not run as a second whole run), --jobs runs at a time (one ngspice thread each,
          signoff's .spiceinit), CPU seconds of each run from the kernel's account of the
          signoff process and everything it waited for. A bench that the configuration does not
          have (detector_mismatch, until it is built) is not started and is recorded as "bench
          not found" at every point. Writes OUT/plan.json, then the report.
  report  writes the table (docs/sweeps/pvt.txt): the tree the runs ran on (commit, and whether
          it was dirty), the command, the points, every figure that each bench printed at each
          point (every value printed under a name), CPU seconds a run, and the failures: a bench
          that is missing or could not start or exited non-zero, an ngspice error in its log, a
          garbled figure line (a `name = value` line whose value is no number), a failed
          measure, a figure that a row names and the bench did not print (written as missing,
          never as a blank or a zero), and a figure beyond a locked row's limit (which row, by
          how much). The sweep is information, not a gate: it exits 0 when it could write the
          report. A run folder or plan that can't be read fails.

Figures are read as signoff reads them (its spice.every_value): lines `name = value` of the
deck's run.log or the command's command.log, `name` case-folded, a value that is no number a
garbled line.

usage:
  python3 scripts/pvt.py run [--out build/pvt] [--benches lane,detector,...] [--jobs 2]
      [--table docs/sweeps/pvt.txt] [--command TEXT]
  python3 scripts/pvt.py report [--out build/pvt] [--table docs/sweeps/pvt.txt]
"""
import argparse
import concurrent.futures
import datetime
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "scripts/pvt/pvt.toml"
LIMITS = "signoff/notar.limits.toml"
# Every bench that a locked row names and that a transistor corner bears on. Left out: ami (its
# library is the model at tt, rows at tt), logic, reset and flow (no_corners).
BENCHES = ["lane", "detector", "detector_mismatch", "slicer", "ctle", "model"]
# Expensive first, so that JOBS runs end close together.
ORDER = {"lane": 0, "detector": 1, "detector_mismatch": 2, "slicer": 3, "model": 4}
NOT_FOUND = "bench not found"

# As signoff reads figures (/opt/signoff/signoff/spice.py: NUMBER, _VALUE, _FAILED_MEASURE).
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
# Lines of an ngspice log that void a run (signoff's spice._ERROR, "Timestep too small" among them).
ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                        r"interrupted due to error|Timestep too small|no such command|"
                        r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                        r"Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit")
# Lines that say the operating point was hard to find, though ngspice may have found it in the end
# ("Starting dynamic gmin stepping": the direct Newton attempt failed; "... failed": that rescue
# failed too, and the next was tried): counted by kind as notes, not failures.
HARD_OP_LINE = re.compile(r"starting (?:dynamic gmin|true gmin|source) stepping|"
                          r"gmin stepping failed|source stepping failed|singular matrix|"
                          r"iteration limit reached|no convergence|trouble with|"
                          r"transient op failed|dc solution failed", re.I)


class RunError(SystemExit):
    """A configuration, plan or run folder that can't be read: no report is written."""


# ------------------------------------------------------------------ configuration

def read_toml(path):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise RunError("pvt: can't read %s: %s" % (path, e))


def read_chain(path, root=ROOT):
    """A configuration with its included files: {'corner': [...], 'bench': [...], 'spec': [...],
    'may_fail': {bench: [names]}} added up over the include chain, as signoff adds them."""
    out = {"corner": [], "bench": [], "spec": [], "files": []}
    seen = set()

    def walk(p):
        full = os.path.join(root, p)
        if full in seen:
            raise RunError("pvt: %s is included twice" % p)
        seen.add(full)
        cfg = read_toml(full)
        out["files"].append(p)
        inc = cfg.get("include", [])
        for q in ([inc] if isinstance(inc, str) else inc):
            walk(q)
        for k in ("corner", "bench", "spec"):
            out[k] += cfg.get(k, [])

    walk(path)
    return out


def read_points(path=CONFIG, root=ROOT):
    """The points of the sweep: the corners that the pvt configuration adds to the ones its
    includes bring (the locked three), as [{name, process, vdd, temp, res_scale, cap_scale,
    cwire}]."""
    own = read_toml(os.path.join(root, path)).get("corner", [])
    chain = read_chain(path, root)
    locked = [c for c in chain["corner"] if c not in own]
    names = [c["name"] for c in chain["corner"]]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise RunError("pvt: corner names given twice in %s: %s" % (path, ", ".join(dup)))
    points = []
    for c in own:
        params = c.get("params", {})
        missing = [k for k in ("res_scale", "cap_scale", "cwire") if k not in params]
        for k in ("name", "process", "vdd", "temp"):
            if k not in c:
                missing.append(k)
        if missing:
            raise RunError("pvt: corner %s of %s has no %s" % (c.get("name", "?"), path, ", ".join(missing)))
        p = {"name": c["name"], "process": c["process"], "vdd": float(c["vdd"]), "temp": float(c["temp"]),
             "res_scale": float(params["res_scale"]), "cap_scale": float(params["cap_scale"]),
             "cwire": float(params["cwire"])}
        for lc in locked:
            if (lc.get("process"), float(lc.get("vdd", -1)), float(lc.get("temp", -999))) == \
                    (p["process"], p["vdd"], p["temp"]):
                raise RunError("pvt: point %s is the locked corner %s" % (p["name"], lc["name"]))
        points.append(p)
    if not points:
        raise RunError("pvt: %s adds no corner" % path)
    return points


def bench_names(chain):
    return [b["name"] for b in chain["bench"]]


def may_fail(chain):
    return {b["name"]: [n.lower() for n in b.get("may_fail", [])] for b in chain["bench"]}


def row_limits(chain):
    """Every locked row with its limit, by the bench it names: {bench: [row]}. A row with `at`
    (another cwire, vdd or temp than the point's) is left out and listed as such."""
    out, with_at = {}, []
    for r in chain["spec"]:
        fig = r.get("figure", "")
        if "." not in fig:
            continue                       # CELL.area_um2 and the like: no bench
        bench, name = fig.split(".", 1)
        if r.get("at"):
            with_at.append(r["name"])
            continue
        if r.get("min") is None and r.get("max") is None:
            continue
        out.setdefault(bench, []).append({
            "name": r["name"], "figure": name.lower(), "min": r.get("min"), "max": r.get("max"),
            "corners": r.get("corners"), "stretch": bool(r.get("stretch")), "unit": r.get("unit", "")})
    return out, with_at


# ------------------------------------------------------------------ the tree

def git(*args):
    p = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    return p.stdout.strip() if p.returncode == 0 else ""


def tree_state():
    """{'commit': full hash or '?', 'dirty': bool, 'changed': [porcelain lines]} of the tree."""
    commit = git("rev-parse", "HEAD") or "?"
    status = git("status", "--porcelain", "--untracked-files=all")
    changed = [ln for ln in status.splitlines() if ln.strip()]
    return {"commit": commit, "dirty": bool(changed), "changed": changed}


def tree_text(t):
    if t.get("commit", "?") == "?":
        return "unknown (git gave no commit)"
    if not t.get("dirty"):
        return "commit %s, clean" % t["commit"]
    ch = t.get("changed", [])
    return "commit %s, dirty: %d changed or untracked file%s (%s%s)" % (
        t["commit"], len(ch), "" if len(ch) == 1 else "s", "; ".join(c.strip() for c in ch[:6]),
        "; ..." if len(ch) > 6 else "")


# ------------------------------------------------------------------ the runs

def at_keys(chain):
    """{bench: sorted names} of the conditions that some row naming the bench sets with `at`.
    `signoff sim BENCH --corner C` runs every row of the bench at C, a row with at = {cwire =
    0.3e-15} as a second run at C with that cwire (the lane's eye_height_wires_doubled: a second
    whole lane); `--at NAME=<the point's value>` folds it into the point's own run."""
    out = {}
    for r in chain["spec"]:
        fig = r.get("figure", "")
        if "." in fig and r.get("at"):
            out.setdefault(fig.split(".", 1)[0], set()).update(k.lower() for k in r["at"])
    return {b: sorted(k) for b, k in out.items()}


def run_point(point, keys):
    """The (--at arguments, run folder name) of a point with these conditions set to its own
    values, the folder named as signoff names it (spec/BENCH/<corner and conditions>)."""
    args, words = [], [point["name"]]
    for k in keys:
        if k not in point:
            raise RunError("pvt: a row sets %s with at, which point %s does not define" % (k, point["name"]))
        v = str(float(point[k]))
        args += ["--at", "%s=%s" % (k, v)]
        words.append("%s=%s" % (k, v))
    return args, re.sub(r"[^\w.+-]", "_", " ".join(words))


def plan_jobs(out, benches, points, known, keys=None):
    """[{id, bench, point, folder, run_point, args}] in running order; a bench that is not in
    `known` gets a job with args None (recorded, not started). keys: at_keys()."""
    jobs = []
    for b in benches:
        for p in points:
            folder = os.path.join(out, p["name"], b)
            extra, rp = run_point(p, (keys or {}).get(b, []))
            args = None
            if b in known:
                args = ["signoff", "sim", "-j", "1", CONFIG, b, "--corner", p["name"]] + extra + ["--out", folder]
            jobs.append({"id": "%s/%s" % (p["name"], b), "bench": b, "point": p["name"], "run_point": rp,
                         "folder": folder, "args": args})
    jobs.sort(key=lambda j: (ORDER.get(j["bench"], 9), benches.index(j["bench"]), j["point"]))
    return jobs


def run_job(job):
    """One signoff sim run; its output in FOLDER.log; its result."""
    folder = job["folder"]
    os.makedirs(os.path.dirname(folder), exist_ok=True)
    t0 = time.time()
    if job["args"] is None:
        with open(folder + ".log", "w") as log:
            log.write("pvt: %s: %s in %s; not started\n" % (job["bench"], NOT_FOUND, CONFIG))
        return dict(job, rc=None, cpu_s=0.0, wall_s=0.0, command="", started=False)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder + ".log", "w") as log:
        try:
            p = subprocess.Popen(job["args"], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, env=env)
            _, status, ru = os.wait4(p.pid, 0)
            rc, cpu = os.waitstatus_to_exitcode(status), ru.ru_utime + ru.ru_stime
            started = True
        except OSError as e:
            log.write("pvt: could not start %s: %s\n" % (job["args"][0], e))
            rc, cpu, started = 127, 0.0, False
    return dict(job, rc=rc, cpu_s=round(cpu, 1), wall_s=round(time.time() - t0, 1),
                command=" ".join(job["args"]), started=started)


def cmd_run(a):
    out = os.path.abspath(a.out)
    chain = read_chain(CONFIG)
    points = read_points()
    benches = [b for b in a.benches.split(",") if b]
    if not benches:
        raise RunError("pvt: no bench given")
    dup = sorted({b for b in benches if benches.count(b) > 1})
    if dup:
        raise RunError("pvt: bench given twice: %s" % ", ".join(dup))
    known = bench_names(chain)
    os.makedirs(out, exist_ok=True)
    for sub in os.listdir(out):
        q = os.path.join(out, sub)
        shutil.rmtree(q) if os.path.isdir(q) else os.remove(q)
    jobs = plan_jobs(out, benches, points, known, at_keys(chain))
    plan = {"config": CONFIG, "points": points, "benches": benches, "jobs": a.jobs,
            "tree": tree_state(), "started": now(),
            "command": a.command or "python3 scripts/pvt.py " + " ".join(sys.argv[1:] if a.argv is None else a.argv)}
    write_json(os.path.join(out, "plan.json"), plan)
    print("pvt: %d runs (%d benches x %d points), %d at a time, in %s" % (
        len(jobs), len(benches), len(points), a.jobs, os.path.relpath(out, ROOT)), flush=True)
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as pool:
        for res in pool.map(run_job, jobs):
            print("  %-36s %s  %7.1f CPU s" % (res["id"], ("rc %d" % res["rc"]) if res["rc"] is not None
                                                else NOT_FOUND, res["cpu_s"]), flush=True)
            results.append(res)
    plan["ended"] = now()
    plan["tree_after"] = tree_state()
    plan["cpu_s"] = round(sum(r["cpu_s"] for r in results), 1)
    plan["results"] = [{k: v for k, v in r.items() if k != "args"} for r in results]
    for r in plan["results"]:
        r["folder"] = os.path.relpath(r["folder"], out)
    write_json(os.path.join(out, "plan.json"), plan)
    return cmd_report(a)


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def write_json(path, obj):
    with open(path, "w") as f:
        json.dump(obj, f, indent=1)


# ------------------------------------------------------------------ reading the runs

def parse_log(text, allowed_failures=()):
    """What a bench printed, as signoff reads it: (figures {name: [float or None]}, problems
    [str], notes [str]). A `name = value` line whose value is no number is garbled (its value
    None); a failed measure is a problem unless the bench lists it in may_fail; an ngspice error
    line voids the run; a line saying the operating point was hard to find is a note."""
    figs, problems, failed, notes = {}, [], [], []
    for i, ln in enumerate(text.split("\n"), 1):
        hm = HARD_OP_LINE.search(ln)
        if hm:
            notes.append((hm[0].lower(), i))
        fm = FAILED_MEASURE.match(ln)
        if fm:
            failed.append((fm[1] or fm[2]).lower())
            continue
        if ERROR_LINE.search(ln):
            problems.append("ngspice error, line %d: %s" % (i, ln.strip()[:160]))
            continue
        m = VALUE_LINE.match(ln)
        if not m or m[3].strip() == "bytes.":
            continue
        name, val = m[1].lower(), m[2]
        real = re.fullmatch(r"(%s)(,-?0\.0*e\+00)?" % NUMBER, val)
        if real:
            v = float(real[1])
            if math.isfinite(v):
                figs.setdefault(name, []).append(v)
                continue
        if val.lower() == "failed":
            failed.append(name)
            continue
        problems.append("garbled figure line %d: %r (the value of %s is no number)" % (i, ln.strip()[:160], name))
        figs.setdefault(name, []).append(None)
    for name in dict.fromkeys(failed):
        if name not in allowed_failures:
            problems.append("measure %s failed" % name)
        figs.setdefault(name, []).append(None)
    return figs, problems, notes


def read_point(folder, bench, point, allowed_failures=()):
    """{'figures', 'problems', 'variants'} of one run folder (signoff sim --out): the figures of
    spec/BENCH/POINT; folders of other names under spec/BENCH (a row's `at`) as variants."""
    base = os.path.join(folder, "spec", bench)
    res = {"figures": {}, "problems": [], "variants": {}, "notes": []}
    if not os.path.isdir(base):
        res["problems"].append("no run folder spec/%s" % bench)
        return res
    subs = sorted(p for p in os.listdir(base) if os.path.isdir(os.path.join(base, p)))
    if point not in subs:
        res["problems"].append("no run folder spec/%s/%s" % (bench, point))
    for sub in subs:
        pdir = os.path.join(base, sub)
        logs = [n for n in ("command.log", "run.log") if os.path.exists(os.path.join(pdir, n))]
        if not logs:
            figs, probs, notes = {}, ["no run.log or command.log in spec/%s/%s" % (bench, sub)], []
        else:
            figs, probs, notes = {}, [], []
            for n in logs:
                with open(os.path.join(pdir, n), errors="replace") as f:
                    fg, pr, nt = parse_log(f.read(), allowed_failures)
                for k, v in fg.items():
                    figs.setdefault(k, []).extend(v)
                probs += ["%s: %s" % (n, p) for p in pr]
                notes += [(k, "%s line %d" % (n, i)) for k, i in nt]
            if not figs:
                probs.append("no figure printed in spec/%s/%s" % (bench, sub))
        if sub == point:
            res["figures"] = figs
            res["problems"] += probs
            res["notes"] = notes
        else:
            res["variants"][sub] = {"figures": figs, "problems": probs}
    return res


def signoff_said(logpath):
    """The lines of signoff sim's own output that say why a run failed (its last error line)."""
    try:
        with open(logpath, errors="replace") as f:
            lines = [ln.strip() for ln in f if ln.strip()]
    except OSError:
        return ""
    for ln in reversed(lines):
        if re.search(r"error|fail|cannot|can't|abort|timed out|time-out", ln, re.I):
            return ln[:240]
    return lines[-1][:240] if lines else ""


def load_run(out):
    """(plan, {(bench, point): result}) with each result's figures and failures read."""
    p = os.path.join(out, "plan.json")
    try:
        with open(p) as f:
            plan = json.load(f)
    except (OSError, ValueError) as e:
        raise RunError("pvt: can't read %s: %s" % (p, e))
    for k in ("points", "benches", "tree", "command", "results"):
        if k not in plan:
            raise RunError("pvt: %s has no %s (a run that did not finish?)" % (p, k))
    chain = read_chain(plan.get("config", CONFIG))
    mf = may_fail(chain)
    runs = {}
    for r in plan["results"]:
        for k in ("bench", "point", "rc", "folder", "cpu_s"):
            if k not in r:
                raise RunError("pvt: a result in %s has no %s" % (p, k))
        folder = os.path.join(out, r["folder"])
        res = dict(r, failures=[], figures={}, variants={}, notes=[])
        if r["rc"] is None:
            res["failures"].append(NOT_FOUND + " (no bench %s in %s; not started)" % (r["bench"], plan.get("config", CONFIG)))
        else:
            pt = read_point(folder, r["bench"], r.get("run_point", r["point"]), mf.get(r["bench"], []))
            res["figures"], res["variants"], res["notes"] = pt["figures"], pt["variants"], pt["notes"]
            if r["rc"] != 0:
                said = signoff_said(folder + ".log")
                res["failures"].append("signoff sim exited %d%s" % (r["rc"], (": " + said) if said else ""))
            res["failures"] += pt["problems"]
            for v, vr in sorted(pt["variants"].items()):
                res["failures"] += ["%s: %s" % (v, q) for q in vr["problems"]]
        runs[(r["bench"], r["point"])] = res
    return plan, runs


# ------------------------------------------------------------------ judging and the table

def fmt(v):
    return "%.5g" % v


def cell(values):
    """A figure's cell: every value printed under the name; a failed or garbled one as such."""
    return ", ".join("garbled or failed" if v is None else fmt(v) for v in values)


def beyond(row, values):
    """(worst value, excess) of the values a row judges, or None when every value meets it.
    Each value printed under the name is judged, as signoff judges it."""
    worst = None
    for v in values:
        if v is None:
            continue
        ex = 0.0
        if row["max"] is not None and v > row["max"]:
            ex = v - row["max"]
        if row["min"] is not None and v < row["min"]:
            ex = max(ex, row["min"] - v)
        if ex > 0 and (worst is None or ex > worst[1]):
            worst = (v, ex)
    return worst


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append("at least %g" % row["min"])
    if row["max"] is not None:
        parts.append("at most %g" % row["max"])
    return " and ".join(parts)


def row_where(row):
    c = row.get("corners")
    return ("locked at %s" % ", ".join(c)) if c else "locked at every corner"


def notes_cell(r):
    """How often a run's log said the operating point was hard to find, by kind, with the first
    line of each kind."""
    if r is None or r["rc"] is None:
        return "-"
    kinds = {}
    for k, where in r.get("notes", []):
        kinds.setdefault(k, [0, where])[0] += 1
    if not kinds:
        return "none"
    return "; ".join("%s x%d (first %s)" % (k, n, w) for k, (n, w) in kinds.items())


def findings(plan, runs, rows):
    """(failures, excesses): lines for the report, each 'BENCH at POINT: ...'."""
    fails, over = [], []
    for b in plan["benches"]:
        for p in plan["points"]:
            r = runs.get((b, p["name"]))
            if r is None:
                fails.append("%s at %s: not run (no result in the plan)" % (b, p["name"]))
                continue
            for f in r["failures"]:
                fails.append("%s at %s: %s" % (b, p["name"], f))
            if r["rc"] is None or not r["figures"]:
                continue                   # the run's own failure says why nothing was printed
            for row in rows.get(b, []):
                vals = r["figures"].get(row["figure"])
                if not vals:
                    if not any(row["figure"] in f for f in r["failures"]):
                        fails.append("%s at %s: figure %s missing (row %s names it)" % (
                            b, p["name"], row["figure"], row["name"]))
                    continue
                w = beyond(row, vals)
                if w:
                    over.append("%s.%s at %s: %s %s, beyond row %s%s (%s, %s) by %s %s" % (
                        b, row["figure"], p["name"], fmt(w[0]), row["unit"], row["name"],
                        " (stretch)" if row["stretch"] else "", limit_text(row), row_where(row),
                        fmt(w[1]), row["unit"]))
    return fails, over


def bench_table(plan, runs, rows, bench):
    names = [p["name"] for p in plan["points"]]
    lines = ["## %s" % bench, "",
             "| figure | " + " | ".join(names) + " |",
             "|---|" + "---|" * len(names)]
    status = []
    for n in names:
        r = runs.get((bench, n))
        if r is None:
            status.append("not run")
        elif r["rc"] is None:
            status.append(NOT_FOUND)
        elif r["failures"]:
            status.append("rc %d, %d failure%s" % (r["rc"], len(r["failures"]), "" if len(r["failures"]) == 1 else "s"))
        else:
            status.append("rc %d, ok" % r["rc"])
    lines.append("| (run) | " + " | ".join(status) + " |")
    lines.append("| (operating point notes) | " + " | ".join(
        notes_cell(runs.get((bench, n))) for n in names) + " |")
    lines.append("| (CPU s) | " + " | ".join(
        ("%.1f" % runs[(bench, n)]["cpu_s"]) if (bench, n) in runs and runs[(bench, n)]["rc"] is not None
        else "-" for n in names) + " |")
    figs = []
    for n in names:
        r = runs.get((bench, n))
        if r:
            figs += [k for k in r["figures"] if k not in figs]
    figs += [row["figure"] for row in rows.get(bench, []) if row["figure"] not in figs]
    for f in figs:
        cells = []
        for n in names:
            r = runs.get((bench, n))
            if r is None:
                cells.append("not run")
            elif r["rc"] is None:
                cells.append(NOT_FOUND)
            elif f in r["figures"]:
                cells.append(cell(r["figures"][f]))
            else:
                cells.append("missing")
        lines.append("| %s | %s |" % (f, " | ".join(cells)))
    variants = sorted({v for n in names if (bench, n) in runs for v in runs[(bench, n)]["variants"]})
    for v in variants:
        lines += ["", "Also run by signoff under %s (a row's `at`): spec/%s/%s" % (bench, bench, v)]
        n = next(n for n in names if (bench, n) in runs and v in runs[(bench, n)]["variants"])
        for f, vals in runs[(bench, n)]["variants"][v]["figures"].items():
            lines.append("- %s = %s" % (f, cell(vals)))
    rlines = ["%s (%s %s, %s%s)" % (row["name"], limit_text(row), row["unit"], row_where(row),
                                    ", stretch" if row["stretch"] else "") for row in rows.get(bench, [])]
    lines += ["", "Rows naming %s: %s" % (bench, "; ".join(rlines) if rlines else "none")]
    return lines


def report_text(plan, runs, chain):
    rows, with_at = row_limits(chain)
    fails, over = findings(plan, runs, rows)
    n_runs = len(plan["results"])
    n_failed = sum(1 for r in runs.values() if r["failures"])
    pts = plan["points"]
    lines = [
        "# PVT points that the locked corners leave out: ss at 0 C and ff at 100 C, each at 0.665 V and 0.735 V.",
        "# Generated by scripts/pvt.py (make pvt) from the run folder's plan.json; do not edit by hand.",
        "# Transistors, pre-layout schematic netlists in ngspice; figures as each bench printed them.",
        "# Tree: %s." % tree_text(plan["tree"]),
    ]
    after = plan.get("tree_after")
    if after and (after.get("commit"), after.get("changed")) != (plan["tree"].get("commit"), plan["tree"].get("changed")):
        lines.append("# The tree changed while the runs ran; at the end: %s." % tree_text(after))
    lines += [
        "# Command: %s" % plan["command"],
        "# Each run: signoff sim -j 1 %s BENCH --corner POINT --out <run folder>/POINT/BENCH (%s includes" % (
            plan.get("config", CONFIG), plan.get("config", CONFIG)),
        "# signoff/notar.toml and adds these corners only; signoff writes each header as for a locked corner).",
        "# A bench that a row with `at` names (the lane: eye_height_wires_doubled, cwire 0.3 fF) also gets",
        "# --at NAME=<the point's own value>, which folds that row's second run into the point's one run.",
        "# Runs: %d (%d at a time), %s to %s; %d with failures; CPU %s s in all (each run: signoff and" % (
            n_runs, plan.get("jobs", 1), plan.get("started", "?"), plan.get("ended", "?"), n_failed,
            plan.get("cpu_s", "?")),
        "# everything it waited for, from the kernel's account).",
        "# Limits: the locked rows of %s; a figure beyond one is information: this sweep gates nothing" % LIMITS,
        "# and no row is locked at these points.",
        "",
        "| point | process | vdd (V) | temp (C) | res_scale | cap_scale | cwire (F) |",
        "|---|---|---|---|---|---|---|",
    ]
    for p in pts:
        lines.append("| %s | %s | %g | %g | %g | %g | %g |" % (
            p["name"], p["process"], p["vdd"], p["temp"], p["res_scale"], p["cap_scale"], p["cwire"]))
    lines += ["", "Benches: %s." % ", ".join(plan["benches"])]
    if with_at:
        lines.append("Rows left out (their `at` sets another point than these): %s." % ", ".join(with_at))
    lines += ["", "## Failures", ""]
    lines += ["- " + f for f in fails] if fails else ["None."]
    lines += ["", "## Beyond a locked row's limit (information)", ""]
    lines += ["- " + o for o in over] if over else ["None."]
    for b in plan["benches"]:
        lines.append("")
        lines += bench_table(plan, runs, rows, b)
    return "\n".join(lines) + "\n"


def cmd_report(a):
    out = os.path.abspath(a.out)
    plan, runs = load_run(out)
    text = report_text(plan, runs, read_chain(plan.get("config", CONFIG)))
    table = os.path.join(ROOT, a.table) if not os.path.isabs(a.table) else a.table
    os.makedirs(os.path.dirname(table), exist_ok=True)
    with open(table, "w") as f:
        f.write(text)
    sys.stdout.write(text)
    print("pvt: wrote %s" % os.path.relpath(table, ROOT))
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--out", default="build/pvt")
    r.add_argument("--benches", default=",".join(BENCHES))
    r.add_argument("--jobs", type=int, default=2)
    r.add_argument("--table", default="docs/sweeps/pvt.txt")
    r.add_argument("--command", default="", help="the command to name in the report (make pvt ...)")
    p = sub.add_parser("report")
    p.add_argument("--out", default="build/pvt")
    p.add_argument("--table", default="docs/sweeps/pvt.txt")
    a = ap.parse_args(argv)
    a.argv = argv
    return cmd_run(a) if a.cmd == "run" else cmd_report(a)


if __name__ == "__main__":
    sys.exit(main())
