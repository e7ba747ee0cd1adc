#!/usr/bin/env python3
"""The layout step on ASAP7: every wire load doubled (cwire 0.15 fF -> 0.3 fF), and how every
transistor row moves.

Nothing analog is drawn on ASAP7; every local net of every block carries a wire load to the
corner parameter cwire (notar/wire_loads.py checks that). This script runs the benches behind
the transistor rows with cwire doubled, and writes what moved:

  run     runs the benches (make wires-doubled). Each bench at each corner with every wire
          load doubled: `signoff sim -j 1 signoff/notar.toml BENCH --corner C --at
          cwire=0.3e-15`, or, for a deck bench whose deck names no {cwire} itself (signoff sim
          then refuses --at cwire; the CTLE and detector-block decks), the same bench in a copy
          of the tree in the run folder whose blocks' wire loads are all doubled. The 0.15 fF
          figures come from a whole sign-off run (--nominal .../report.json) or, with none,
          from nominal runs of the same benches. Then the attribution runs: block benches only
          (ctle, slicer_dc, demux8, det_blocks), nominal, all wire loads doubled, and with one
          block's wire loads doubled at a time, each in its own copy of the tree in the run
          folder (never a switch in the product). One run folder a worker, --jobs workers, one
          ngspice thread each (signoff's .spiceinit).
  report  writes docs/sweeps/wires_doubled.txt (every row at every corner: figure at 0.15 fF
          and at 0.3 fF, change, whether the row is still met by the locked file's limits) and
          the datasheet's section between <!-- wires-doubled:begin --> and
          <!-- wires-doubled:end -->: how each row moves and which block's nets move the block
          figures behind it most. A bench that is missing or failed is written as such, with
          its reason, never as a blank or a zero. A garbled run file or report fails.

usage:
  python3 scripts/wires_doubled.py run --out build/wires_doubled [--benches lane,detector,slicer,ctle]
      [--corners tt,ss,ff] [--jobs N] [--nominal build/signoff/notar/report.json]
      [--attribution ctle,slicer_dc,demux8,det_blocks|none] [--attribution-corners ss]
  python3 scripts/wires_doubled.py report --out build/wires_doubled [--table docs/sweeps/wires_doubled.txt]
      [--datasheet docs/datasheet.md] [--run-name TEXT]
"""
import argparse
import concurrent.futures
import datetime
import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from notar import wire_loads  # noqa: E402

CONFIG = "signoff/notar.toml"
LIMITS = "signoff/notar.limits.toml"
NOMINAL_CWIRE = 0.15e-15
DOUBLED = "0.3e-15"
BEGIN, END = "<!-- wires-doubled:begin -->", "<!-- wires-doubled:end -->"
# Every transistor row's bench (tests/test_wires_doubled.py checks it against the locked file).
# detector_mismatch has no bench in signoff/notar.toml yet (signoff/pending), so signoff sim
# cannot run it; the sweep has not been run since this bench was listed, so how its report
# shows those runs is not seen.
BENCHES = ["lane", "detector", "detector_mismatch", "slicer", "ctle"]
CORNERS = ["tt", "ss", "ff"]
# Files copied into each tree copy: what signoff sim reads for a deck bench.
TREE_PARTS = ["signoff", "circuits", "benches", "channel"]
# Attribution: block benches, and the block files whose wire loads are doubled one at a time.
ATTRIBUTION = [
    ("ctle", ["ctle", "os_short", "band_filter", "rectifier", "rx_bias", "slicer"]),
    ("slicer_dc", ["slicer", "thr_dac"]),
    ("demux8", ["dlat", "demux8", "clk_buf"]),
    ("det_blocks", ["rx_bias", "band_filter", "rectifier", "integrator", "det_cmp"]),
]
# Block figures that the attribution reports (bench, figure, what, unit).
BLOCK_FIGURES = [
    ("ctle", "peaking_code0_db", "CTLE peaking, code 0", "dB"),
    ("ctle", "peaking_code7_db", "CTLE peaking, code 7", "dB"),
    ("ctle", "gain_5g_code7_db", "CTLE gain at 5 GHz, code 7", "dB"),
    ("ctle", "monotonic_codes", "CTLE monotonic codes", "codes"),
    ("slicer_dc", "clk_to_q_ps", "slicer clock-to-q, 5 mV overdrive", "ps"),
    ("slicer_dc", "offset_mv", "slicer systematic offset", "mV"),
    ("slicer_dc", "kickback_diff_mv", "slicer kickback, differential", "mV"),
    ("slicer_dc", "slicer_power_uw", "slicer power at 10 GHz", "uW"),
    ("slicer_dc", "dac_power_uw", "threshold DAC power", "uW"),
    ("demux8", "clk_to_q_ps", "demux first-stage clock-to-q", "ps"),
    ("demux8", "clkbuf_delay_ps", "clk_buf delay", "ps"),
    ("demux8", "demux_supply_ua", "demux supply current", "uA"),
    ("demux8", "clkbuf_supply_ua", "clock buffers' supply current", "uA"),
    ("demux8", "demux_errors", "demux errors", "bits"),
    ("det_blocks", "bf_hp_corner_hz", "high band corner", "Hz"),
    ("det_blocks", "bf_hp_gain", "high band gain", ""),
    ("det_blocks", "bf_lp_corner_hz", "low band corner", "Hz"),
    ("det_blocks", "rect_k_5g_v_per_v2", "rectifier gain at 5 GHz", "V/V^2"),
    ("det_blocks", "cmp_offset_v", "det_cmp offset", "V"),
]
# The block figures behind each row, for "moved most by".
LANE_LINKS = [("ctle", "gain_5g_code7_db"), ("slicer_dc", "clk_to_q_ps"), ("demux8", "clk_to_q_ps"),
              ("demux8", "clkbuf_delay_ps")]
ROW_LINKS = {
    "lane_prbs_tt": LANE_LINKS, "lane_prbs": LANE_LINKS, "lane_symbols": LANE_LINKS,
    "eye_height": LANE_LINKS, "eye_width": LANE_LINKS, "model_agreement": LANE_LINKS,
    "eye_height_wires_doubled": LANE_LINKS,
    "energy": [("slicer_dc", "slicer_power_uw"), ("slicer_dc", "dac_power_uw"),
               ("demux8", "demux_supply_ua"), ("demux8", "clkbuf_supply_ua")],
    "ctle_peaking_min_code": [("ctle", "peaking_code0_db")],
    "ctle_peaking_max_code": [("ctle", "peaking_code7_db")],
    "ctle_monotonic": [("ctle", "monotonic_codes")],
    "detector_sign": [("det_blocks", "bf_hp_corner_hz"), ("det_blocks", "bf_hp_gain"),
                      ("det_blocks", "bf_lp_corner_hz"), ("det_blocks", "cmp_offset_v")],
    "slicer_offset_trimmed": [("slicer_dc", "offset_mv"), ("slicer_dc", "kickback_diff_mv")],
}
ROW_LINKS["energy_stretch"] = ROW_LINKS["energy"]
ROW_LINKS["detector_cases"] = ROW_LINKS["detector_sign"]
FIGURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class RunError(SystemExit):
    """A run folder, report or limits file that can't be read: the report is not written."""


# ------------------------------------------------------------------ configuration

# --nominal later: the sweep runs no nominal benches; `report --nominal` names the sign-off run.
LATER = "later"

def read_toml(path):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise RunError("wires_doubled: can't read %s: %s" % (path, e))


def limit_rows(limits):
    """The locked file's transistor rows: [{name, bench, figure, min, max, corners, at, stretch,
    unit, about}]. A row is a transistor row when its about's last parentheses start with
    'transistors' or 'model against transistors'."""
    corners = [c["name"] for c in limits.get("corner", [])]
    out = []
    for r in limits.get("spec", []):
        m = re.search(r"\(([^()]*)\)\s*$", r.get("about", ""))
        src = m.group(1).split(",")[0].strip() if m else ""
        if not (src.startswith("transistors") or src.startswith("model against transistors")):
            continue
        if "." not in r.get("figure", ""):
            raise RunError("wires_doubled: row %s has no BENCH.NAME figure" % r.get("name"))
        bench, fig = r["figure"].split(".", 1)
        if "min" not in r and "max" not in r:
            raise RunError("wires_doubled: row %s has no limit" % r["name"])
        out.append({"name": r["name"], "bench": bench, "figure": fig, "min": r.get("min"),
                    "max": r.get("max"), "corners": r.get("corners", corners), "at": r.get("at", {}),
                    "stretch": bool(r.get("stretch")), "unit": r.get("unit", ""), "about": r.get("about", ""),
                    "source": src})
    if not out:
        raise RunError("wires_doubled: the limits file has no transistor row")
    return out


def judge(row, value):
    """'met' or 'missed' by the row's min and max (both where it has both)."""
    ok = True
    if row.get("min") is not None and value < row["min"]:
        ok = False
    if row.get("max") is not None and value > row["max"]:
        ok = False
    return "met" if ok else "missed"


def limit_text(row):
    parts = []
    if row.get("min") is not None:
        parts.append("at least %g" % row["min"])
    if row.get("max") is not None:
        parts.append("at most %g" % row["max"])
    return " and ".join(parts)


def deck_names_cwire(path):
    """Whether a deck's SPICE (comments aside) uses {cwire} itself."""
    with open(path) as f:
        for ln in f:
            s = ln.strip()
            if s.startswith("*"):
                continue
            if re.search(r"\{[^}]*\bcwire\b", s, re.I):
                return True
    return False


# ------------------------------------------------------------------ the runs

def make_tree(out, name, blocks):
    """A copy of the tree's signoff/, circuits/, benches/ and channel/ in out/trees/name with the
    wire loads of the given block files doubled (blocks = None: every file of circuits/).
    Returns (path, {file: loads doubled})."""
    dst = os.path.join(out, "trees", name)
    if os.path.exists(dst):
        shutil.rmtree(dst)
    for part in TREE_PARTS:
        shutil.copytree(os.path.join(ROOT, part), os.path.join(dst, part))
    files = sorted(f[:-3] for f in os.listdir(os.path.join(dst, "circuits")) if f.endswith(".sp")) \
        if blocks is None else blocks
    done = {}
    for b in files:
        p = os.path.join(dst, "circuits", b + ".sp")
        if not os.path.exists(p):
            raise RunError("wires_doubled: circuits/%s.sp is missing" % b)
        with open(p) as f:
            text = f.read()
        new, n = wire_loads.double_wire_loads(text, "circuits/%s.sp" % b)
        with open(p, "w") as f:
            f.write(new)
        done["circuits/%s.sp" % b] = n
    if blocks is not None and not any(done.values()):
        raise RunError("wires_doubled: %s carry no wire load to double" % ", ".join(blocks))
    return dst, done


def plan_jobs(out, benches, corners, nominal, attr_benches, attr_corners, config):
    """The jobs of a sweep: [{id, bench, corner, variant, method, cwd, args}]; the attribution
    runs only the block benches of attr_benches, at attr_corners."""
    bench_cfg = {b["name"]: b for b in config.get("bench", [])}
    jobs, trees = {}, {}

    def tree(name, blocks):
        if name not in trees:
            trees[name] = make_tree(out, name, blocks)
        return trees[name][0]

    def add(bench, corner, variant):
        jid = "%s/%s_%s" % (variant, bench, corner)
        if jid in jobs:
            return
        if bench not in bench_cfg:
            raise RunError("wires_doubled: no bench %s in %s" % (bench, CONFIG))
        deck = bench_cfg[bench].get("deck")
        args = ["signoff", "sim", "-j", "1", CONFIG, bench, "--corner", corner]
        cwd, method = ROOT, "nominal"
        if variant == "doubled":
            if deck and not deck_names_cwire(os.path.join(ROOT, deck)):
                cwd, method = tree("all", None), "copy"
            else:
                args += ["--at", "cwire=%s" % DOUBLED]
                method = "at"
        elif variant.startswith("only_"):
            cwd, method = tree(variant, [variant[5:]]), "copy"
        jobs[jid] = {"id": jid, "bench": bench, "corner": corner, "variant": variant,
                     "method": method, "cwd": cwd, "args": args,
                     "folder": os.path.join(out, variant, "%s_%s" % (bench, corner))}

    for b in benches:
        for c in corners:
            add(b, c, "doubled")
            if not nominal:
                add(b, c, "nominal")
    known = [b for b, _ in ATTRIBUTION]
    for b in attr_benches:
        if b not in known:
            raise RunError("wires_doubled: %s is no attribution bench (%s)" % (b, ", ".join(known)))
    for b, blocks in ATTRIBUTION:
        if b not in attr_benches:
            continue
        for c in attr_corners:
            add(b, c, "nominal")
            add(b, c, "doubled")
            for blk in blocks:
                add(b, c, "only_" + blk)
    return list(jobs.values()), {k: v[1] for k, v in trees.items()}


def run_job(job):
    """One signoff sim run in its own folder; its log beside the folder, its result as JSON."""
    folder = job["folder"]
    os.makedirs(os.path.dirname(folder), exist_ok=True)
    args = job["args"] + ["--out", folder]
    env = dict(os.environ, OMP_NUM_THREADS="1")
    t0 = time.time()
    with open(folder + ".log", "w") as log:
        try:
            p = subprocess.Popen(args, cwd=job["cwd"], stdout=log, stderr=subprocess.STDOUT, env=env)
            _, status, ru = os.wait4(p.pid, 0)
            p.returncode = os.waitstatus_to_exitcode(status)
            rc, cpu = p.returncode, ru.ru_utime + ru.ru_stime
        except OSError as e:
            log.write("wires_doubled: could not start %s: %s\n" % (args[0], e))
            rc, cpu = 127, 0.0
    res = dict(job, rc=rc, cpu_s=round(cpu, 1), wall_s=round(time.time() - t0, 1),
               command=" ".join(args), cwd=os.path.relpath(job["cwd"], ROOT))
    with open(folder + ".json", "w") as f:
        json.dump(res, f, indent=1)
    return res


def cmd_run(a):
    out = os.path.abspath(a.out)
    benches = [b for b in a.benches.split(",") if b]
    corners = [c for c in a.corners.split(",") if c]
    later = a.nominal == LATER
    nominal = os.path.abspath(a.nominal) if a.nominal and not later else ""
    if nominal:
        read_nominal_report(nominal)          # refuse a garbled report before hours of runs
    config = read_toml(os.path.join(ROOT, CONFIG))
    os.makedirs(out, exist_ok=True)
    for sub in os.listdir(out):
        shutil.rmtree(os.path.join(out, sub)) if os.path.isdir(os.path.join(out, sub)) \
            else os.remove(os.path.join(out, sub))
    attr_benches = [b for b in a.attribution.split(",") if b and b != "none"]
    attr_corners = [c for c in a.attribution_corners.split(",") if c]
    jobs, trees = plan_jobs(out, benches, corners, nominal or later, attr_benches, attr_corners, config)
    order = {"lane": 0, "detector": 1, "slicer": 2, "model": 3}
    jobs.sort(key=lambda j: (order.get(j["bench"], 9), j["id"]))
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "?"
    plan = {"benches": benches, "corners": corners, "nominal": nominal, "nominal_later": later,
            "doubled_cwire": DOUBLED,
            "nominal_cwire": NOMINAL_CWIRE, "attribution": attr_benches,
            "attribution_corners": attr_corners, "jobs": a.jobs,
            "commit": commit, "started": now(), "trees": trees,
            "command": "python3 scripts/wires_doubled.py " + " ".join(sys.argv[1:])}
    write_json(os.path.join(out, "plan.json"), plan)
    print("wires_doubled: %d runs, %d at a time, in %s" % (len(jobs), a.jobs, out), flush=True)
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as pool:
        for res in pool.map(run_job, jobs):
            print("  %-40s rc %d  %7.1f CPU s  (%s)" % (res["id"], res["rc"], res["cpu_s"], res["method"]),
                  flush=True)
            results.append(res)
    plan["ended"] = now()
    plan["cpu_s"] = round(sum(r["cpu_s"] for r in results), 1)
    plan["results"] = results
    write_json(os.path.join(out, "plan.json"), plan)
    print("wires_doubled: %.0f CPU s in all; %d of %d runs exited non-zero"
          % (plan["cpu_s"], sum(1 for r in results if r["rc"]), len(results)))
    return 0


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def write_json(path, obj):
    with open(path, "w") as f:
        json.dump(obj, f, indent=1)


# ------------------------------------------------------------------ reading the runs

def read_figures(folder, bench):
    """{name: [values]} that a bench printed in a signoff run folder (spec/BENCH/POINT/run.log for
    a deck, command.log for a command), or a string saying why there are none."""
    base = os.path.join(folder, "spec", bench)
    if not os.path.isdir(base):
        return "no run folder spec/%s" % bench
    points = sorted(p for p in os.listdir(base) if os.path.isdir(os.path.join(base, p)))
    if len(points) != 1:
        return "%d points in spec/%s, not one" % (len(points), bench)
    return read_point(os.path.join(base, points[0]))


def read_point(pdir):
    logs = [os.path.join(pdir, n) for n in ("command.log", "run.log") if os.path.exists(os.path.join(pdir, n))]
    if not logs:
        return "no run.log or command.log in %s" % os.path.basename(pdir)
    figs = {}
    for lg in logs:
        with open(lg, errors="replace") as f:
            for ln in f:
                m = FIGURE_LINE.match(ln)
                if m:
                    figs.setdefault(m.group(1), []).append(float(m.group(2)))
    return figs if figs else "no figure printed"


def read_nominal_report(path):
    """The run folder of a whole sign-off run, from its report.json; a report that is garbled,
    is not a whole run's or ran no spec check fails."""
    try:
        with open(path) as f:
            rep = json.load(f)
    except (OSError, ValueError) as e:
        raise RunError("wires_doubled: can't read the sign-off report %s: %s" % (path, e))
    if not isinstance(rep, dict) or "checks" not in rep or "verdict" not in rep:
        raise RunError("wires_doubled: %s is not a sign-off report (no verdict or checks)" % path)
    if "spec" not in rep["checks"] or "spec" in rep.get("not_run", []):
        raise RunError("wires_doubled: %s ran no spec check" % path)
    folder = os.path.dirname(os.path.abspath(path))
    if not os.path.isdir(os.path.join(folder, "spec")):
        raise RunError("wires_doubled: %s has no spec folder beside it" % path)
    return folder, rep


def job_figures(res, job_folder):
    """Figures of one job (dict) or the reason it has none (string)."""
    figs = read_figures(job_folder, res["bench"])
    if isinstance(figs, str):
        last = last_line(job_folder + ".log")
        return "failed: signoff sim exited %d, %s%s" % (res["rc"], figs, ("; " + last) if last else "")
    return figs


def last_line(path):
    try:
        with open(path, errors="replace") as f:
            lines = [ln.strip() for ln in f if ln.strip()]
    except OSError:
        return ""
    for ln in reversed(lines):
        if "error" in ln.lower() or "fail" in ln.lower():
            return ln[:160]
    return lines[-1][:160] if lines else ""


def load_run(out, nominal=""):
    """(plan, figures) of a run folder: figures[(variant, bench, corner)] = dict or reason.
    nominal: the report.json of a whole sign-off run whose figures stand at 0.15 fF, for a run
    made with --nominal later (its own nominal runs left out); it may not replace the nominal
    of a run that had one."""
    p = os.path.join(out, "plan.json")
    try:
        with open(p) as f:
            plan = json.load(f)
    except (OSError, ValueError) as e:
        raise RunError("wires_doubled: can't read %s: %s" % (p, e))
    for k in ("benches", "corners", "results", "nominal", "attribution", "attribution_corners"):
        if k not in plan:
            raise RunError("wires_doubled: %s has no %s (a run that did not finish?)" % (p, k))
    if plan.get("nominal_later"):
        if not nominal:
            raise RunError("wires_doubled: %s left its 0.15 fF figures to the report: give it "
                           "--nominal (a whole sign-off run's report.json)" % p)
        plan["nominal"] = os.path.abspath(nominal)
    elif nominal:
        raise RunError("wires_doubled: %s was not run with --nominal %s; its 0.15 fF figures "
                       "are its own" % (p, LATER))
    figs = {}
    for r in plan["results"]:
        for k in ("variant", "bench", "corner", "rc", "folder"):
            if k not in r:
                raise RunError("wires_doubled: a result in %s has no %s" % (p, k))
        folder = os.path.join(out, r["variant"], "%s_%s" % (r["bench"], r["corner"]))
        figs[(r["variant"], r["bench"], r["corner"])] = job_figures(r, folder)
    if plan["nominal"]:
        folder, _ = read_nominal_report(plan["nominal"])
        for b in plan["benches"]:
            for c in plan["corners"]:
                pdir = os.path.join(folder, "spec", b, c)
                if not os.path.isdir(pdir):
                    figs[("signoff", b, c)] = "missing: the sign-off run has no spec/%s/%s" % (b, c)
                else:
                    f = read_point(pdir)
                    figs[("signoff", b, c)] = ("missing in the sign-off run: " + f) if isinstance(f, str) else f
    return plan, figs


def pick(row, values):
    """The row's figure from the values a bench printed under its name: every value is judged,
    so the worst (the largest against a max, the smallest against a min)."""
    if row.get("max") is not None and row.get("min") is None:
        return max(values)
    if row.get("min") is not None and row.get("max") is None:
        return min(values)
    # both bounds: the one furthest out of the middle of the band
    mid = (row["min"] + row["max"]) / 2.0
    return max(values, key=lambda v: abs(v - mid))


def figure(figs, key, name, row=None):
    """(value, None) or (None, reason)."""
    f = figs.get(key)
    if f is None:
        return None, "not run"
    if isinstance(f, str):
        return None, f
    if name not in f:
        return None, "missing: %s did not print %s" % (key[1], name)
    vals = f[name]
    return (pick(row, vals) if row else vals[-1]), None


def fmt(v):
    return "%.4g" % v


def change_text(a, b):
    d = b - a
    if a != 0 and d != 0:
        return "%+.4g (%+.2g %%)" % (d, 100.0 * d / abs(a))
    return "%+.4g" % d


# ------------------------------------------------------------------ the table

def row_lines(plan, figs, rows):
    """One line a row and corner: (row, corner, cells...) for the sweep table."""
    out = []
    base = "signoff" if plan["nominal"] else "nominal"
    for row in rows:
        if row["bench"] not in plan["benches"]:
            continue
        for c in plan["corners"]:
            v0, why0 = figure(figs, (base, row["bench"], c), row["figure"], row)
            v1, why1 = figure(figs, ("doubled", row["bench"], c), row["figure"], row)
            judged = c in row["corners"]
            if v1 is None:
                still = "unknown: the 0.3 fF run has no figure"
            elif not judged:
                still = "not judged at %s (row at %s)" % (c, ", ".join(row["corners"]))
            else:
                still = judge(row, v1)
                if v0 is not None and judge(row, v0) != still:
                    still += " (was %s)" % judge(row, v0)
            out.append({
                "row": row["name"] + (" (stretch)" if row["stretch"] else ""),
                "figure": "%s.%s" % (row["bench"], row["figure"]), "limit": limit_text(row),
                "unit": row["unit"], "corner": c,
                "f0": fmt(v0) if v0 is not None else why0,
                "f1": fmt(v1) if v1 is not None else why1,
                "change": change_text(v0, v1) if v0 is not None and v1 is not None else "-",
                "still": still, "v0": v0, "v1": v1, "judged": judged, "name": row["name"]})
    return out


def nominal_source(plan):
    if plan["nominal"]:
        return "the whole sign-off run of %s (its spec/ folder: the figures that each bench printed)" % (
            os.path.relpath(plan["nominal"], ROOT))
    return "nominal runs of the same benches in this sweep (signoff sim at the corner's cwire, 0.15 fF)"


def method_text(plan):
    return ("0.3 fF: signoff sim -j 1 %s BENCH --corner C --at cwire=%s; a deck that names no {cwire} "
            "itself (signoff then refuses --at cwire) runs in a copy of the tree in the run folder with "
            "every wire load of circuits/ doubled (notar/wire_loads.py), the same change" % (CONFIG, DOUBLED))


def sweep_table(plan, figs, rows, run_name):
    lines = ["# Every wire load doubled (cwire 0.15 fF -> 0.3 fF), the layout step on ASAP7.",
             "# Generated by scripts/wires_doubled.py from %s; do not edit by hand." % run_name,
             "# Transistors, pre-layout schematic netlists in ngspice; no layout exists.",
             "# 0.15 fF: %s." % nominal_source(plan),
             "# %s." % method_text(plan),
             "# Limits from signoff/notar.limits.toml; 'not judged' where the row holds at other corners.",
             "# Figures as the benches print them (mostly 5 significant digits): a change below the last",
             "# printed digit reads as 0.",
             "# Benches run: %s; corners: %s." % (", ".join(plan["benches"]), ", ".join(plan["corners"])),
             ""]
    skipped = [r["name"] for r in rows if r["bench"] not in plan["benches"]]
    if skipped:
        lines.append("# Rows whose bench this run left out: %s." % ", ".join(skipped))
        lines.append("")
    lines += ["| row | figure | limit | unit | corner | 0.15 fF | 0.3 fF | change | at 0.3 fF |",
              "|---|---|---|---|---|---|---|---|---|"]
    for r in row_lines(plan, figs, rows):
        lines.append("| %s | %s | %s | %s | %s | %s | %s | %s | %s |" % (
            r["row"], r["figure"], r["limit"], r["unit"], r["corner"], r["f0"], r["f1"], r["change"], r["still"]))
    lines.append("")
    lines += attribution_table(plan, figs)
    cpu = plan.get("cpu_s")
    lines.append("")
    lines.append("# CPU: %s s for the %d runs of this sweep (each run's in its folder's .json)." % (
        cpu if cpu is not None else "?", len(plan["results"])))
    return "\n".join(lines) + "\n"


def attribution(plan, figs, bench, name, corner):
    """{'all': change, block: change} of one block figure at one corner, or a reason string."""
    v0, why = figure(figs, ("nominal", bench, corner), name)
    if v0 is None:
        return why
    out = {"nominal": v0}
    v1, why = figure(figs, ("doubled", bench, corner), name)
    out["all"] = (v1 - v0) if v1 is not None else why
    for b, blocks in ATTRIBUTION:
        if b != bench:
            continue
        for blk in blocks:
            v, why = figure(figs, ("only_" + blk, bench, corner), name)
            out[blk] = (v - v0) if v is not None else why
    return out


def attribution_table(plan, figs):
    if not plan.get("attribution"):
        return ["# No attribution runs in this sweep."]
    lines = ["## Attribution: block benches, with one block's wire loads doubled at a time",
             "# Change from the bench's nominal run; 'all' is every wire load doubled. Each block's",
             "# run is in a copy of the tree in the run folder (trees/only_BLOCK), never the product.",
             "",
             "| bench | figure | unit | corner | 0.15 fF | all doubled | by block's nets | most |",
             "|---|---|---|---|---|---|---|---|"]
    for bench, name, what, unit in BLOCK_FIGURES:
        if bench not in plan["attribution"]:
            continue
        for c in plan["attribution_corners"]:
            a = attribution(plan, figs, bench, name, c)
            if isinstance(a, str):
                lines.append("| %s | %s | %s | %s | %s | - | - | - |" % (bench, what, unit, c, a))
                continue
            parts = []
            for k, v in a.items():
                if k in ("nominal", "all"):
                    continue
                parts.append("%s %s" % (k, ("%+.3g" % v) if not isinstance(v, str) else v))
            top = most(a)
            lines.append("| %s | %s | %s | %s | %s | %s | %s | %s |" % (
                bench, what, unit, c, fmt(a["nominal"]),
                ("%+.3g" % a["all"]) if not isinstance(a["all"], str) else a["all"],
                "; ".join(parts), top or "-"))
    return lines


def most(a):
    """The block whose nets alone move the figure most, with its share of the all-doubled change."""
    blocks = {k: v for k, v in a.items() if k not in ("nominal", "all") and not isinstance(v, str)}
    if not blocks:
        return ""
    k = max(blocks, key=lambda b: abs(blocks[b]))
    if blocks[k] == 0:
        return "none moves it"
    if not isinstance(a["all"], str) and a["all"] != 0:
        return "%s (%.0f %% of all)" % (k, 100.0 * blocks[k] / a["all"])
    return k


# ------------------------------------------------------------------ the datasheet section

def datasheet_section(plan, figs, rows, run_name):
    lines = ["Generated by scripts/wires_doubled.py from %s; do not edit by hand." % run_name,
             "Every wire load of the blocks (cwire, on every local net) doubled from 0.15 fF to 0.3 fF:",
             "the layout step on ASAP7, where nothing analog is drawn. Transistors, pre-layout schematic",
             "netlists in ngspice. 0.15 fF: %s. Each row at the corners where it holds;" % nominal_source(plan),
             "every corner, and the attribution runs, in docs/sweeps/wires_doubled.txt.", "",
             "| row | corner | 0.15 fF | 0.3 fF | change | unit | limit | at 0.3 fF | block figures behind it: moved most by |",
             "|---|---|---|---|---|---|---|---|---|"]
    for r in row_lines(plan, figs, rows):
        if not r["judged"]:
            continue
        lines.append("| %s | %s | %s | %s | %s | %s | %s | %s | %s |" % (
            r["row"], r["corner"], r["f0"], r["f1"], r["change"], r["unit"], r["limit"], r["still"],
            moved_by(plan, figs, r["name"], r["corner"])))
    skipped = [r["name"] for r in rows if r["bench"] not in plan["benches"]]
    if skipped:
        lines += ["", "Not run in this sweep: %s." % ", ".join(skipped)]
    return "\n".join(lines) + "\n"


def moved_by(plan, figs, row, corner):
    links = ROW_LINKS.get(row, [])
    if not links:
        return "-"
    if not plan.get("attribution"):
        return "no attribution run"
    at = ""
    if corner not in plan["attribution_corners"]:
        corner = plan["attribution_corners"][0]
        at = " (at %s)" % corner
    what = {(b, n): w for b, n, w, _ in BLOCK_FIGURES}
    unit = {(b, n): u for b, n, _, u in BLOCK_FIGURES}
    parts = []
    for b, n in links:
        a = attribution(plan, figs, b, n, corner)
        if b not in plan["attribution"]:
            continue
        if isinstance(a, str):
            parts.append("%s: %s" % (what.get((b, n), n), a))
            continue
        top = most(a)
        allc = ("%+.3g %s" % (a["all"], unit.get((b, n), ""))).strip() if not isinstance(a["all"], str) else a["all"]
        parts.append("%s %s, %s" % (what.get((b, n), n), allc, top or "no block run"))
    if not parts:
        return "no attribution run of %s" % ", ".join(sorted({b for b, _ in links}))
    return "; ".join(parts) + at


def replace_section(text, body, path):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise RunError("wires_doubled: %s needs one %s and one %s after it" % (path, BEGIN, END))
    a, rest = text.split(BEGIN)
    _, b = rest.split(END)
    return a + BEGIN + "\n" + body + END + b


def cmd_report(a):
    out = os.path.abspath(a.out)
    plan, figs = load_run(out, a.nominal)
    rows = limit_rows(read_toml(os.path.join(ROOT, LIMITS)))
    run_name = a.run_name or "make wires-doubled (%s), run folder %s, tree %s, %s to %s" % (
        plan.get("command", "?"), os.path.relpath(out, ROOT), plan.get("commit", "?"),
        plan.get("started", "?"), plan.get("ended", "?"))
    table = sweep_table(plan, figs, rows, run_name)
    os.makedirs(os.path.dirname(os.path.abspath(a.table)), exist_ok=True)
    with open(a.table, "w") as f:
        f.write(table)
    with open(a.datasheet) as f:
        ds = f.read()
    ds = replace_section(ds, datasheet_section(plan, figs, rows, run_name), a.datasheet)
    with open(a.datasheet, "w") as f:
        f.write(ds)
    sys.stdout.write(table)
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--out", default="build/wires_doubled")
    r.add_argument("--benches", default=",".join(BENCHES))
    r.add_argument("--corners", default=",".join(CORNERS))
    r.add_argument("--jobs", type=int, default=1)
    r.add_argument("--nominal", default="", help="report.json of a whole sign-off run (its figures "
                   "stand at 0.15 fF), or %s: no nominal runs, the report is given it" % LATER)
    r.add_argument("--attribution", default=",".join(b for b, _ in ATTRIBUTION),
                   help="block benches of the attribution runs, with commas; none: no attribution")
    r.add_argument("--attribution-corners", default="ss")
    p = sub.add_parser("report")
    p.add_argument("--out", default="build/wires_doubled")
    p.add_argument("--table", default=os.path.join(ROOT, "docs", "sweeps", "wires_doubled.txt"))
    p.add_argument("--datasheet", default=os.path.join(ROOT, "docs", "datasheet.md"))
    p.add_argument("--run-name", default="")
    p.add_argument("--nominal", default="", help="report.json of the whole sign-off run whose "
                   "figures stand at 0.15 fF, for a run made with --nominal %s" % LATER)
    a = ap.parse_args(argv)
    return cmd_run(a) if a.cmd == "run" else cmd_report(a)


if __name__ == "__main__":
    sys.exit(main())
