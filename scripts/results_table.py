#!/usr/bin/env python3
"""Writes the results tables of README.md and docs/datasheet.md from a sign-off run, and
the datasheet's table of block figures from docs/sweeps/blocks.txt (`make sweep`).

Reads the run folder that `signoff run signoff/notar.toml` leaves (build/signoff/notar):
spec/table.md (every row with its limit, worst figure, corner and status), spec/values.csv
(each figure with the netlist it came from) and the BENCH_figures.json that each mode of
notar.bench leaves at each corner (symbols simulated and compared: the lane's, the model's).
A row's source is its 'about' text's last parentheses, with the netlist (schematic or a
layout) only where that source simulates a netlist of the circuit (transistors, an ac or
transient of a netlist); the model, Verilator, Icarus and OpenROAD rows name none. Replaces the text between the markers
<!-- results:begin --> and <!-- results:end --> in both files. The tables it writes say
so, and name the run.

usage: python3 scripts/results_table.py [RUN_FOLDER] [--run-name TEXT]
"""
import argparse
import csv
import datetime
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"


def read_table(path):
    rows = []
    with open(path) as f:
        lines = [ln.rstrip("\n") for ln in f if ln.startswith("|")]
    if len(lines) < 3:
        raise SystemExit("results_table: %s has no rows" % path)
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    for ln in lines[2:]:
        cells = [c.strip() for c in ln.strip("|").split("|")]
        if len(cells) != len(head):
            raise SystemExit("results_table: a row of %s has %d cells, not %d" % (path, len(cells), len(head)))
        rows.append(dict(zip(head, cells)))
    return rows


def read_values(path):
    out = {}
    if os.path.exists(path):
        with open(path) as f:
            for r in csv.DictReader(f):
                out.setdefault(r["row"], []).append(r)
    return out


def bench_symbols(run, bench):
    """Symbols simulated and compared at each point (corner folder) of a command bench of
    notar.bench, from the <bench>_figures.json it leaves in each run folder: {point: (n, m)}.
    A point whose figures name no symbols is left out."""
    out = {}
    base = os.path.join(run, "spec", bench)
    if not os.path.isdir(base):
        return out
    for point in sorted(os.listdir(base)):
        p = os.path.join(base, point, "%s_figures.json" % bench)
        if os.path.exists(p):
            with open(p) as f:
                fig = json.load(f)
            # simulated: the transistor lane's symbols_simulated, the IBIS-AMI run's symbols_sent
            sim = fig.get("symbols_simulated", fig.get("symbols_sent"))
            if sim is not None or "symbols_compared" in fig:
                out[point] = (None if sim is None else int(sim),
                              None if "symbols_compared" not in fig else int(fig["symbols_compared"]))
    return out


def lane_symbols(run):
    """Symbols simulated and compared at each corner of the lane bench."""
    return bench_symbols(run, "lane")


def limit_rows(text):
    """{about: (name, bench)} of the limits file's [[spec]] rows; bench is the figure's
    part before the dot (lane.symbol_errors -> lane)."""
    try:
        import tomllib
        rows = tomllib.loads(text).get("spec", [])
        return {r["about"]: (r["name"], r.get("figure", "").split(".")[0]) for r in rows if "about" in r}
    except ImportError:
        out = {}
        for m in re.finditer(r'name = "([^"]+)"\s*\nfigure = "([^".]+)[^"]*"(?:(?!\[\[spec\]\]).)*?about = "([^"]+)"',
                             text, re.S):
            out[m.group(3)] = (m.group(1), m.group(2))
        return out


# Sources of a figure that come from a netlist (its values say which: schematic or a layout);
# the model, the logic's simulators and the flow name no netlist of the circuit.
NETLIST_SOURCE = re.compile(r"^(transistors|ac of|transient of)")


def source_of(about, values):
    """The source of a row as its 'about' names it in its last parentheses (first part),
    with the netlist its values came from where the source is a simulation of a netlist."""
    m = re.search(r"\(([^()]*)\)\s*$", about)
    kind = m.group(1).split(",")[0].strip() if m else ""
    nets = sorted({v.get("netlist", "") for v in values if v.get("netlist")})
    if nets and (NETLIST_SOURCE.search(kind) or not kind):
        kind = "%s, %s" % (kind, "/".join(nets)) if kind else "/".join(nets)
    return kind or "-"


def build(run, run_name):
    rows = read_table(os.path.join(run, "spec", "table.md"))
    vals = read_values(os.path.join(run, "spec", "values.csv"))
    pending = set()
    with open(os.path.join(ROOT, "signoff", "pending")) as f:
        for ln in f:
            m = re.match(r"notar:spec:(\S+)", ln)
            if m:
                pending.add(m.group(1))
    # the row names and benches come from the limits file; table.md holds the 'about' text
    about_to_row = limit_rows(open(os.path.join(ROOT, "signoff", "notar.limits.toml")).read())
    syms = {}
    out = ["Generated by scripts/results_table.py from %s; do not edit by hand." % run_name,
           "Source says whether a figure comes from the transistors (pre-layout schematic), the",
           "model or a layout; 'symbols' is simulated / compared at the corner of the worst figure.",
           "",
           "| Row | What | Limit | Figure | Unit | Source | Corner | Symbols | Status |",
           "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        about = r["Row"]
        name, bench = about_to_row.get(about, ("?", ""))
        v = vals.get(name, [])
        where = r.get("Where", "")
        sym = "-"
        if bench and bench not in syms:
            syms[bench] = bench_symbols(run, bench)
        key = re.sub(r"[^\w.+-]", "_", where.strip())
        # a row's figure from a run of the bench's own netlist (ac or transient of the channel
        # or the driver) simulates no symbols; the others carry the bench's counts
        own_run = re.match(r"(ac|transient) of", source_of(about, []))
        if bench and key in syms[bench] and not own_run:
            sym = " / ".join("-" if n is None else "%d" % n for n in syms[bench][key])
        status = r.get("Status", "")
        if name in pending:
            status += "; on signoff/pending"
        out.append("| %s | %s | %s | %s | %s | %s | %s | %s | %s |" % (
            name, about, r.get("Limit", ""), r.get("Worst", "") or "-", r.get("Unit", ""),
            source_of(about, v), where or "-", sym, status))
    return "\n".join(out) + "\n"


BLOCK_FIGURES = [
    ("ctle", "peaking_code0_db", "CTLE peaking, code 0", "dB"),
    ("ctle", "peaking_code7_db", "CTLE peaking, code 7", "dB"),
    ("ctle", "dc_gain_code0_db", "CTLE DC gain", "dB"),
    ("ctle", "output_cm_v", "CTLE output common mode", "V"),
    ("ctle", "ctle_supply_ma", "CTLE supply current", "mA"),
    ("ctle", "vtt_v", "termination tap vtt", "V"),
    ("slicer_dc", "threshold_step_mv", "threshold step (DAC and slicer)", "mV/code"),
    ("slicer_dc", "offset_mv", "slicer systematic offset", "mV"),
    ("slicer_dc", "clk_to_q_ps", "slicer clock-to-q, 5 mV overdrive", "ps"),
    ("slicer_dc", "slicer_power_uw", "slicer power at 10 GHz, one", "uW"),
    ("slicer_dc", "dac_power_uw", "threshold DAC power, one", "uW"),
    ("slicer_dc", "dac_cm_v", "DAC output common mode", "V"),
    ("demux8", "demux_errors", "demux errors", "bits"),
    ("demux8", "demux_bits_compared", "demux bits compared", "bits"),
    ("demux8", "clk_to_q_ps", "demux first-stage clock-to-q at 5 GHz", "ps"),
    ("demux8", "clkbuf_delay_ps", "clk_buf delay (demux bench)", "ps"),
    ("demux8", "clkbuf_edge_ps", "clk_buf edge 20-80 %, ck10 load (demux bench)", "ps"),
    ("channel_ac", "channel_loss_db", "channel loss at 5 GHz", "dB"),
]


def block_table(path):
    """Key block figures per corner from the sweep record."""
    figs, head = {}, ""
    cur = None
    with open(path) as f:
        for ln in f:
            ln = ln.rstrip("\n")
            if ln.startswith("# "):
                head = ln[2:]
            m = re.match(r"## (\S+) (tt|ss|ff)", ln)
            if m:
                cur = (m.group(1), m.group(2))
                continue
            m = re.match(r"([a-z][a-z0-9_]*) = ([-+0-9.eE]+)$", ln)
            if m and cur:
                figs[cur + (m.group(1),)] = float(m.group(2))
            if ln.startswith("FAILED") and cur:
                figs[cur + ("FAILED",)] = ln
    out = ["Generated by scripts/results_table.py from docs/sweeps/blocks.txt (%s);" % head,
           "figures of the transistor netlists (schematic) in ngspice. '-' marks a figure not printed.",
           "", "| bench | figure | unit | tt | ss | ff |", "|---|---|---|---|---|---|"]
    for b, k, what, unit in BLOCK_FIGURES:
        vals = []
        for c in ("tt", "ss", "ff"):
            v = figs.get((b, c, k))
            vals.append("FAILED" if (b, c, "FAILED") in figs else ("-" if v is None else "%.4g" % v))
        out.append("| %s | %s | %s | %s |" % (b, what, unit, " | ".join(vals)))
    return "\n".join(out) + "\n"


LANE_FIGURES = [
    ("training_done", "training ended DONE on the corner's model (1 yes, 0 no)", ""),
    ("boost_code", "boost code (trained by the logic on the model)", ""),
    ("boost_design_eye_mv", "calculated worst-case eye at that code (places the clock)", "mV"),
    ("thr_hi_code", "upper threshold code", ""),
    ("thr_mid_code", "middle threshold code", ""),
    ("thr_lo_code", "lower threshold code", ""),
    ("clkbuf_delay_ck10_ps", "ck10 clk_buf delay", "ps"),
    ("slicer_clk_to_q_ps", "slicer clock-to-q in the lane", "ps"),
    ("sampling_offset_ps", "sampling instant less measured eye centre", "ps"),
    ("eye_margin_early_ps", "smallest eye open before the sampling instant", "ps"),
    ("eye_margin_late_ps", "smallest eye open after the sampling instant", "ps"),
    ("symbol_errors", "symbol errors", "symbols"),
    ("symbols_compared", "symbols compared", "symbols"),
    ("symbols_simulated", "symbols simulated (timing run and whole run)", "symbols"),
    ("eye0_height_mv", "lower eye height at its best phase", "mV"),
    ("eye1_height_mv", "middle eye height at its best phase", "mV"),
    ("eye2_height_mv", "upper eye height at its best phase", "mV"),
    ("eye_width_ui", "smallest eye width", "UI"),
    ("model_eye0_height_mv", "model's lower eye at the sampling instant", "mV"),
    ("model_eye1_height_mv", "model's middle eye at the sampling instant", "mV"),
    ("model_eye2_height_mv", "model's upper eye at the sampling instant", "mV"),
    ("model_eye_error_pct", "largest model eye difference, share of the transistors'", "%"),
    ("energy_ctle_pj_per_bit", "energy, CTLE", "pJ/bit"),
    ("energy_slc_pj_per_bit", "energy, slicers", "pJ/bit"),
    ("energy_dac_pj_per_bit", "energy, threshold DACs", "pJ/bit"),
    ("energy_dmx_pj_per_bit", "energy, demux", "pJ/bit"),
    ("energy_ck_pj_per_bit", "energy, clock buffers", "pJ/bit"),
    ("energy_det_pj_per_bit", "energy, detector", "pJ/bit"),
    ("energy_pj_per_bit", "energy, all groups of the row", "pJ/bit"),
    ("energy_bias_pj_per_bit", "energy, bias and termination tap (not in the row)", "pJ/bit"),
    ("lane_cpu_s", "CPU time of the lane's ngspice runs", "s"),
    ("lane_cpu_s_per_bit", "CPU time of the lane's ngspice runs per bit simulated", "s/bit"),
    ("symbols_in_flight", "symbols in flight through the channel to the slicers", "symbols"),
]


def lane_table(run, run_name):
    base = os.path.join(run, "spec", "lane")
    corners = sorted(os.listdir(base)) if os.path.isdir(base) else []
    figs = {}
    for c in corners:
        p = os.path.join(base, c, "lane_figures.json")
        if os.path.exists(p):
            with open(p) as f:
                figs[c] = json.load(f)
    corners = [c for c in corners if c in figs]
    out = ["Generated by scripts/results_table.py from the lane bench's figures of %s" % run_name,
           "(transistors, whole lane; a corner with `_cwire_3e-16` has every wire load doubled, one with",
           "`_temp_` and `_vdd_` runs that corner's devices at that temperature and supply).", "",
           "| figure | unit | %s |" % " | ".join(corners), "|---|---|%s" % ("---|" * len(corners))]
    for k, what, unit in LANE_FIGURES:
        vals = []
        for c in corners:
            v = figs[c].get(k)
            vals.append("-" if v is None else ("%d" % v if float(v).is_integer() else "%.4g" % v))
        out.append("| %s | %s | %s |" % (what, unit, " | ".join(vals)))
    return "\n".join(out) + "\n"


# Figures of the detector, slicer and model benches by corner, as each corner's command.log
# prints them (`name = number`), and the model's parameters from the model bench's params.txt.
BENCH_FIGURES = {
    "detector": [
        ("best_code", "model's best boost code (smallest eye)", ""),
        ("balance_code", "detector balance by the band calculation (-1: none in 0..7)", "code"),
        ("case_lo_code", "case below: boost code", ""),
        ("case_lo_int_mv", "case below: integrator at the last decision", "mV"),
        ("case_lo_ones", "case below: decisions 'more boost'", ""),
        ("case_hi_code", "case above: boost code", ""),
        ("case_hi_int_mv", "case above: integrator at the last decision", "mV"),
        ("case_hi_ones", "case above: decisions 'more boost'", ""),
        ("cases", "cases judged", "cases"),
        ("sign_errors", "wrong signs", "cases"),
        ("bench_cpu_s", "CPU time of the bench", "s"),
    ],
    "slicer": [
        ("samples", "fixed-seed mismatch samples", ""),
        ("raw_offset_sigma_mv", "raw input-referred offset, sigma", "mV"),
        ("raw_offset_worst_mv", "raw offset, worst", "mV"),
        ("offset_trimmed_max_mv", "offset after trim, worst", "mV"),
        ("trim_code_min", "trim codes, lowest", ""),
        ("trim_code_max", "trim codes, highest", ""),
    ],
    "model": [
        ("best_boost_code", "model's best boost code", ""),
        ("training_done", "training ended DONE (1 yes, 0 no)", ""),
        ("trained_boost_code", "trained boost code", ""),
        ("trained_thr_hi_code", "trained upper threshold code", ""),
        ("trained_thr_mid_code", "trained middle threshold code", ""),
        ("trained_thr_lo_code", "trained lower threshold code", ""),
        ("eye_centre_hi_code", "upper eye centre (model)", "code"),
        ("eye_centre_mid_code", "middle eye centre (model)", "code"),
        ("eye_centre_lo_code", "lower eye centre (model)", "code"),
        ("threshold_error_steps", "largest trained threshold from its eye centre", "DAC steps"),
        ("ramp_errors", "symbol errors, supply and temperature ramps, codes held (estimate)", "symbols"),
        ("ramp_symbols", "symbols in the ramp run", "symbols"),
        ("model_noise_mv", "noise the model states, input-referred sigma", "mV"),
        ("model_jitter_ps", "jitter the model states, sigma", "ps"),
        ("bench_cpu_s", "CPU time of the bench", "s"),
    ],
    "ami": [
        ("best_boost", "AMI_Init's best boost code (smallest eye)", ""),
        ("init_eye_mv", "smallest eye at that code, at AMI_Init", "mV"),
        ("boost", "trained boost code", ""),
        ("thr_hi", "trained upper threshold code", ""),
        ("thr_mid", "trained middle threshold code", ""),
        ("thr_lo", "trained lower threshold code", ""),
        ("done_ui", "symbol at which training ended DONE", "symbols"),
        ("symbols_sent", "symbols through GetWave", "symbols"),
        ("symbols_compared", "symbols compared after training", "symbols"),
        ("symbol_errors", "symbol errors after training (estimate)", "symbols"),
        ("ctle_mismatch_db", "library's CTLE against the netlist's ac, largest", "dB"),
        ("bench_cpu_s", "CPU time of the bench", "s"),
    ],
    "flow": [
        ("route_violations", "violations after detailed routing", "violations"),
        ("setup_slack_slow_ns", "worst setup slack, slow corner, 5 % derate", "ns"),
        ("hold_slack_slow_ns", "worst hold slack, slow corner, 5 % derate", "ns"),
        ("setup_slack_fast_ns", "worst setup slack, fast corner, 5 % derate", "ns"),
        ("hold_slack_fast_ns", "worst hold slack, fast corner, 5 % derate", "ns"),
        ("derate_pct", "derate on cells and nets as timed", "%"),
        ("period_ns", "word clock period as timed", "ns"),
        ("bench_cpu_s", "CPU time of the bench", "s"),
    ],
}
MODEL_ESTIMATES = ("model", "ami")
SOURCES = {"flow": "extracted layout of the logic: OpenROAD, routed, the flow's own parasitics"}
MODEL_PARAMS = [
    ("fe_gain", "front end and channel fit: DC gain", ""),
    ("ctle_code0_gain", "CTLE code 0: DC gain", ""),
    ("ctle_code0_zero_hz", "CTLE code 0: zero", "Hz"),
    ("ctle_code7_gain", "CTLE code 7: DC gain", ""),
    ("ctle_code7_zero_hz", "CTLE code 7: zero", "Hz"),
    ("ctle_code7_pole1_hz", "CTLE code 7: first pole", "Hz"),
    ("ctle_noise_sigma_mv", "CTLE output noise, sigma", "mV"),
    ("dac_step_mv", "threshold step (DAC through the slicer)", "mV"),
    ("slicer_offset_mv", "slicer systematic offset", "mV"),
    ("slicer_clk_to_q_s", "slicer clock-to-q", "s"),
    ("bf_hp_corner_hz", "high band corner", "Hz"),
    ("bf_hp_gain", "high band weight", ""),
    ("bf_lp_corner_hz", "low band corner", "Hz"),
    ("rect_k_v_per_v2", "rectifier gain", "V/V^2"),
    ("int_gain_per_s", "integrator gain", "1/s"),
    ("int_tau_s", "integrator leak time constant", "s"),
]
FIG_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def read_name_values(path):
    """`name = number` lines of a file; the last value of a name counts."""
    out = {}
    with open(path) as f:
        for ln in f:
            m = FIG_LINE.match(ln)
            if m:
                out[m.group(1)] = float(m.group(2))
    return out


def fmt(v):
    return "-" if v is None else ("%d" % v if float(v).is_integer() else "%.4g" % v)


def figures_table(run, run_name, bench, rows, fname="command.log", source="transistors"):
    base = os.path.join(run, "spec", bench)
    corners = [c for c in (sorted(os.listdir(base)) if os.path.isdir(base) else [])
               if os.path.exists(os.path.join(base, c, fname))]
    figs = {c: read_name_values(os.path.join(base, c, fname)) for c in corners}
    out = ["Generated by scripts/results_table.py from bench %s's %s of %s (%s); '-' marks a "
           "figure not printed." % (bench, fname, run_name, source), "",
           "| figure | unit | %s |" % " | ".join(corners), "|---|---|%s" % ("---|" * len(corners))]
    for k, what, unit in rows:
        out.append("| %s | %s | %s |" % (what, unit, " | ".join(fmt(figs[c].get(k)) for c in corners)))
    return "\n".join(out) + "\n"


def replace(path, text, begin=BEGIN, end=END):
    with open(path) as f:
        s = f.read()
    if begin not in s or end not in s:
        raise SystemExit("results_table: %s lacks the markers %s" % (path, begin))
    a, b = s.index(begin) + len(begin), s.index(end)
    with open(path, "w") as f:
        f.write(s[:a] + "\n" + text + s[b:])


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("run", nargs="?", default=os.path.join(ROOT, "build", "signoff", "notar"))
    ap.add_argument("--run-name", default=None)
    a = ap.parse_args()
    if a.run_name is None:
        try:
            rev = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                                 capture_output=True, text=True).stdout.strip()
        except OSError:
            rev = "unknown"
        stamp = datetime.datetime.fromtimestamp(os.path.getmtime(os.path.join(a.run, "spec", "table.md")),
                                                datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        a.run_name = "`signoff run signoff/notar.toml` of %s on tree %s" % (stamp, rev)
    text = build(a.run, a.run_name)
    for p in ("README.md", os.path.join("docs", "datasheet.md")):
        replace(os.path.join(ROOT, p), text)
    replace(os.path.join(ROOT, "docs", "datasheet.md"), lane_table(a.run, a.run_name),
            "<!-- lane:begin -->", "<!-- lane:end -->")
    ds = os.path.join(ROOT, "docs", "datasheet.md")
    with open(ds) as f:
        has = f.read()
    for bench, rows in BENCH_FIGURES.items():
        src = SOURCES.get(bench, "model estimate" if bench in MODEL_ESTIMATES else "transistors")
        if "<!-- %s:begin -->" % bench in has:
            replace(ds, figures_table(a.run, a.run_name, bench, rows, source=src),
                    "<!-- %s:begin -->" % bench, "<!-- %s:end -->" % bench)
    if "<!-- params:begin -->" in has:
        replace(ds, figures_table(a.run, a.run_name, "model", MODEL_PARAMS, "params.txt",
                                  "model parameters from the block benches of the same corner"),
                "<!-- params:begin -->", "<!-- params:end -->")
    sweep = os.path.join(ROOT, "docs", "sweeps", "blocks.txt")
    if os.path.exists(sweep):
        replace(os.path.join(ROOT, "docs", "datasheet.md"), block_table(sweep),
                "<!-- blocks:begin -->", "<!-- blocks:end -->")
    print(text)


if __name__ == "__main__":
    sys.exit(main())
