"""The detector bench (`python3 -m notar.bench --mode detector`): the band-energy detector's
sign, in transistors, two boost codes either side of the best code, at the corner that the
sign-off command gives.

Steps (each writes its own deck in the run folder through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST):
 1. the detector's blocks (benches/det_blocks.sp, the block bench det_blocks): the figures
    that the C++ model reads (docs/interfaces.md, "Boost detector"), printed under their
    names. With --blocks-only the bench stops here (what the model's extraction needs).
 2. the best boost code: the code that maximises the model's smallest eye. The C++ model is
    built (make model), its parameters are extracted at the corner by notar/model_params.py
    (front end, CTLE per code, DAC and slicer benches, with this run's detector figures; no
    supply or temperature ends, which the eyes do not use), and build/model/notar_model eyes
    gives best_boost_code (best_code_source = 0). With --best design (while designing only,
    never the row's source) the lane bench's ac design calculation stands in
    (notar.lanerun.pulse_design on this bench's own ac, best_code_source = 1).
    The ac of this bench's own deck (driver, channel, pads, termination, CTLE and its whole
    load, detector included, clocks held low) gives the band calculation (notar.det_bands)
    with the bands measured in step 1: each code's ratio of high-band to low-band mean square
    and the weighted balance.
 3. a transient at best - 2 and at best + 2 (a code outside 0..7 is not a case): the bench
    driver's PRBS7 PAM4 through the channel, rx_pad, rx_term, rx_bias, CTLE, os_short (off),
    the three threshold DACs and slicers clocked at 10 GHz through clk_buf (each slicer's q
    loaded by the demux's first stage, two dlat clocked by ck5 / ck5b through clk_buf), and
    the detector: band_filter, two rectifiers, integrator, det_cmp on its own supply sense
    source. det_rst is high until T_RST and det_ck rises at T_RST + one PRBS7 period and
    DECISION_GAP before that; both come through 50 ohm with 15 ps edges (20-80 %).
Figures: sign_errors (cases where a decision disagrees with "more boost below the best, less
above"), cases, and per case (lo = best - 2, hi = best + 2): case_<lo|hi>_code,
case_<lo|hi>_int_mv (integrator output difference at the last decision, one PRBS7 period
after the clear), case_<lo|hi>_int_first_mv (DECISION_GAP before), case_<lo|hi>_decisions and case_<lo|hi>_ones (det_q = 1 count),
detector_supply_ua; case_<lo|hi>_max_step_ps (the transient's largest step: 2 ps, or 1 ps when
the run at 2 ps aborted); detector_cpu_s (CPU seconds of this bench's simulations).
"""
import math
import os
import resource

import numpy as np

from . import det_bands, driver, spice
from .decks import (SLICERS, boost_ac_control, code_bits, dac_code, deck_head, front_sources,
                    run_deck, static_sources)
from .lanerun import pulse_design
from .spice import SpiceError

UI = driver.UI
PRBS_PERIOD_S = 127 * UI
T_RST = 1.5e-9             # det_rst falls: after the channel's 0.3 ns and 2.5 low-band time constants
DECISION_GAP = 0.8e-9      # det_ck's two rises are this far apart (1.25 GHz, from the logic)
N_DECISIONS = 2
CK_HIGH = 0.4e-9           # det_ck high time
AC_STEP, AC_MAX = 50e6, 32e9
BEST_MODEL, BEST_STAND_IN = 0, 1   # best_code_source: the model's eyes, or the design stand-in
DET_BLOCK_NAMES = ["bf_hp_corner_hz", "bf_hp_gain", "bf_lp_corner_hz", "bf_lp_gain",
                   "rect_k_v_per_v2", "rect_out0_v", "int_gain_per_s", "int_tau_s",
                   "int_offset_v", "cmp_offset_v"]


def add_arguments(ap):
    ap.add_argument("--blocks-only", action="store_true",
                    help="run the detector's block bench only (the model's parameters)")
    ap.add_argument("--best", choices=["model", "design"], default="model",
                    help="best code from the model's eyes (the row's source) or, while "
                         "designing, from the lane's ac design calculation")


def children_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


# ------------------------------------------------------------------ 1. block figures

def block_figures(env):
    """Run benches/det_blocks.sp at the corner; its printed figures (all of DET_BLOCK_NAMES
    must be there)."""
    with open(env.path("benches/det_blocks.sp")) as f:
        body = f.read().splitlines()
    lines = deck_head(env, "detector blocks (benches/det_blocks.sp)", lane=False, channel=False)
    lines += [".include %s" % env.netlist] + body[1:]
    # the bench file ends with .end; run_deck appends its own
    while lines and lines[-1].strip().lower() in (".end", ""):
        lines.pop()
    text = run_deck(env, "det_blocks", lines)
    fig = spice.figures(text)
    check_block_figures(fig)
    return fig


def check_block_figures(fig):
    """Every name that the model reads must be there, as a finite number."""
    missing = [n for n in DET_BLOCK_NAMES if n not in fig or not np.isfinite(fig[n])]
    if missing:
        raise ValueError("det_blocks printed no %s" % ", ".join(missing))


# ------------------------------------------------------------------ the deck

def det_ports_lines():
    """The detector on the CTLE outputs, as circuits/rx_lane.sp hangs it."""
    return ["* band-energy detector, on its own supply sense source (as in rx_lane)",
            "Vs_det vdd vdd_det 0",
            "Xbf outp outn hpp hpn lpp lpn 0 band_filter",
            "Xrh hpp hpn rect_hp vbn vdd_det 0 rectifier",
            "Xrl lpp lpn rect_lp vbn vdd_det 0 rectifier",
            "Xint rect_lp rect_hp int_p int_n det_rst vbn vdd_det 0 integrator",
            "Xcmp int_p int_n det_ck det_q det_qb vdd_det 0 det_cmp",
            "* det_q into one register pin of the logic",
            "Cdet_q det_q 0 1f"]


def pwl_pulses(name, node, vdd, rises, high, ramp, start_high=False, t_end=None):
    """A 0..vdd PWL source with linear edges of `ramp`, rising (centred) at each time of
    `rises` and falling `high` later, behind 50 ohm; start_high: high from t = 0 until the
    first fall at rises[0] (rises then lists falls)."""
    pts = [(0.0, vdd if start_high else 0.0)]
    if start_high:
        tf = rises[0]
        pts += [(tf - ramp / 2, vdd), (tf + ramp / 2, 0.0)]
    else:
        for tr in rises:
            pts += [(tr - ramp / 2, 0.0), (tr + ramp / 2, vdd),
                    (tr + high - ramp / 2, vdd), (tr + high + ramp / 2, 0.0)]
    body = " ".join("%.6gp %.6g" % (t * 1e12, v) for t, v in pts)
    return ["V%s %s_s 0 PWL(%s)" % (name, node, body), "R%s %s_s %s 50" % (name, node, node)]


def bench_lines(env, syms, boost, codes, t_sample, ac=False, det_rst_fall=None, det_rises=()):
    """Driver, channel, front end, CTLE with its whole load, and the detector. With ac, the
    driver carries the ac excitation and every clock sits at 0 (slicers in reset)."""
    vdd = env.vdd
    L = front_sources(env, syms, ac=ac) + [
         "Xpadp padp vdd 0 rx_pad",
         "Xpadn padn vdd 0 rx_pad",
         "Xterm padp padn vtt vdd 0 rx_term",
         "Xbias iref vbn vtt vdd 0 rx_bias",
         "Xctle padp padn outp outn b0 b1 b2 vbn vdd 0 ctle",
         "Xos outp outn os_en vdd 0 os_short"]
    for s in SLICERS:
        L.append("Xdac_%s %s thp_%s thn_%s vbn vdd 0 thr_dac"
                 % (s, " ".join("%s_d%d" % (s, j) for j in range(7)), s, s))
        L.append("Xslc_%s outp outn thp_%s thn_%s ck10_i %s_q %s_qb vdd 0 slicer" % (s, s, s, s, s))
        # the demux's first stage loads each slicer: one latch on ck5, one on ck5b (demux8.sp)
        L.append("Xd1a_%s %s_q ck5_i %s_l1a %s_l1ab vdd 0 dlat" % (s, s, s, s))
        L.append("Xd1b_%s %s_q ck5b_i %s_l1b %s_l1bb vdd 0 dlat" % (s, s, s, s))
    for c in ("ck10", "ck5", "ck5b"):
        L.append("X%s %s %s_i vdd 0 clk_buf" % (c, c, c))
    L += det_ports_lines()
    # clocks: ck10 rises at the slicers at t_sample (20 ps of buffer taken), ck5 in the
    # middle of the slicer's output bit (35 ps clock-to-q), ck5b half a period later
    ramp = driver.RAMP
    if ac:
        for c in ("ck10", "ck5", "ck5b", "det_ck"):
            L += ["V%s %s_s 0 0" % (c, c), "R%s %s_s %s 50" % (c, c, c)]
        L += ["Vdet_rst det_rst_s 0 %g" % vdd, "Rdet_rst det_rst_s det_rst 50"]
    else:
        for c, period, t0 in (("ck10", UI, t_sample - 20e-12),
                              ("ck5", 2 * UI, t_sample + 35e-12 + UI / 2 - 20e-12),
                              ("ck5b", 2 * UI, t_sample + 35e-12 + UI / 2 - 20e-12 + UI)):
            td = (t0 - ramp / 2) % period
            L.append("V%s %s_s 0 PULSE(0 %g %gp %gp %gp %gp %gp)" % (
                c, c, vdd, td * 1e12, ramp * 1e12, ramp * 1e12, (period / 2 - ramp) * 1e12,
                period * 1e12))
            L.append("R%s %s_s %s 50" % (c, c, c))
        L += pwl_pulses("det_rst", "det_rst", vdd, [det_rst_fall], 0, ramp, start_high=True)
        L += pwl_pulses("det_ck", "det_ck", vdd, list(det_rises), CK_HIGH, ramp)
    statics = {"b%d" % j: b for j, b in enumerate(code_bits(boost, 3))}
    for s in SLICERS:
        for j, b in enumerate(code_bits(codes[s], 7)):
            statics["%s_d%d" % (s, j)] = b
    statics["os_en"] = 0
    return L + static_sources(vdd, statics)


def head(env, title):
    return deck_head(env, title, lane=False, channel=True) + [".include %s" % env.netlist]


# ------------------------------------------------------------------ 2. best code (stand-in)

def ac_codes(env):
    """ac of the bench deck at each code: boost_ac_<code>.txt (f, re, im of the CTLE output
    difference per volt of open-circuit driver difference). Returns (f, H[code])."""
    ctrl = boost_ac_control(env.vdd, env.out("boost_ac_%d.txt"), "v(outp)-v(outn)", AC_STEP, AC_MAX)
    lines = head(env, "detector bench: ac of driver, channel, CTLE and its load at each code") + \
        bench_lines(env, driver.symbols(4), 0, {s: 64 for s in SLICERS}, 0.0, ac=True) + ctrl
    run_deck(env, "det_ac", lines)
    return det_bands.read_ac(env.dir)


def best_code_design(f, hs):
    """The lane bench's choice: the open code whose peak-distortion eye at its own centre in
    time is highest. Returns (code, per-code results)."""
    res = [pulse_design(f, h) for h in hs]
    open_codes = [c for c in range(len(res)) if "t_cursor" in res[c]]
    if not open_codes:
        raise ValueError("the calculated eye is closed at every boost code")
    return int(max(open_codes, key=lambda c: res[c]["eye_at_centre"])), res


def cases_for(best):
    """(tag, code, expected det_q) for best - 2 and best + 2 within 0..7."""
    out = []
    if best - 2 >= 0:
        out.append(("lo", best - 2, 1))
    if best + 2 <= 7:
        out.append(("hi", best + 2, 0))
    return out


def best_code_model(env, fig):
    """The model's best code at this corner: build the model, extract its parameters here
    (this run's detector figures; no supply or temperature ends), run notar_model eyes.
    Returns (best_boost_code, the eyes' figures)."""
    import subprocess
    from . import model_params
    p = subprocess.run(["make", "-s", "model"], cwd=env.root, capture_output=True, text=True)
    if p.returncode != 0:
        raise ValueError("make model failed (exit %d): %s" % (p.returncode, (p.stderr or p.stdout)[-1500:]))
    det_file = env.out("detector_block_figures.txt")
    with open(det_file, "w") as f:
        f.write("# detector block figures of this run (benches/det_blocks.sp)\n")
        for n in DET_BLOCK_NAMES:
            f.write("%s = %.9g\n" % (n, fig[n]))
    penv = model_params.Env(env)
    try:
        P, notes = model_params.extract(penv, det_file, ends=False, log=env.note)
    except (model_params.ExtractError, RuntimeError) as e:
        raise ValueError("model extraction: %s" % e)
    params = env.out("params.txt")
    model_params.write_params(params, P, notes, "python3 -m notar.bench --mode detector",
                              "corner %s, run folder %s" % (env.corner, env.dir))
    exe = os.path.join(env.root, "build/model/notar_model")
    p = subprocess.run([exe, "eyes", "--params", params, "--channel", env.out("channel_s21.txt")],
                       cwd=env.root, capture_output=True, text=True)
    with open(env.out("model_eyes.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0:
        raise ValueError("notar_model eyes failed (exit %d; model_eyes.log)" % p.returncode)
    eyes = spice.figures(p.stdout)
    need = ["best_boost_code"] + ["eye_height_code%d_mv" % c for c in range(8)]
    missing = [n for n in need if n not in eyes]
    if missing:
        raise ValueError("notar_model eyes printed no %s" % ", ".join(missing))
    best = int(eyes["best_boost_code"])
    if not 0 <= best <= 7:
        raise ValueError("notar_model eyes gave boost code %d" % best)
    return best, eyes


# ------------------------------------------------------------------ 3. transient

def decisions(t, ck, diff, q, vdd, settle=0.3e-9):
    """Each rising crossing of ck through vdd/2: (time, diff there, q a `settle` later as
    0 or 1). q between 0.2 and 0.8 vdd at that time is an error (no decision)."""
    t = np.asarray(t, float)
    ck = np.asarray(ck, float)
    out = []
    for i in range(1, t.size):
        if ck[i - 1] < vdd / 2 <= ck[i]:
            tc = t[i - 1] + (vdd / 2 - ck[i - 1]) * (t[i] - t[i - 1]) / (ck[i] - ck[i - 1])
            if tc + settle > t[-1]:
                raise ValueError("the run ends before the decision at %.3g s settles" % tc)
            dv = float(np.interp(tc, t, diff))
            qv = float(np.interp(tc + settle, t, q))
            if 0.2 * vdd < qv < 0.8 * vdd:
                raise ValueError("det_q at %.3g V %.3g s after the decision at %.3g s: undecided"
                                 % (qv, settle, tc))
            out.append((tc, dv, 1 if qv >= 0.8 * vdd else 0))
    return out


def judge(cases):
    """Sign errors: a case counts once if any of its decisions differs from the expected
    det_q (more boost below the best code, less above), or if it has no decision."""
    errors = 0
    for c in cases:
        if not c["decisions"] or any(q != c["expect"] for _, _, q in c["decisions"]):
            errors += 1
    return errors


MAX_STEPS = (2e-12, 1e-12)   # the transient's largest step; the second only if the first aborts


def run_case(env, tag, code, codes, t_sample, max_step=MAX_STEPS[0]):
    t_rst = T_RST
    # the last decision one whole PRBS7 period after the clear, the first DECISION_GAP before
    rises = [t_rst + PRBS_PERIOD_S - k * DECISION_GAP for k in reversed(range(N_DECISIONS))]
    t_stop = rises[-1] + 0.35e-9
    nsym = int(math.ceil(t_stop / UI)) + 2
    syms = driver.symbols(nsym)
    fn = env.out("det_tran_%s.txt" % tag)
    vecs = ["v(int_p)-v(int_n)", "v(det_ck)", "v(det_q)", "i(vs_det)", "v(rect_lp)-v(rect_hp)"]
    lines = head(env, "detector bench: transient at boost code %d" % code) + \
        bench_lines(env, syms, code, codes, t_sample, det_rst_fall=t_rst, det_rises=rises) + [
            ".option method=gear maxord=2 rshunt=1e12",
            ".tran 1p %gp 0 %gp" % (t_stop * 1e12, max_step * 1e12),
            ".control", "set wr_singlescale", "set wr_vecnames", "run",
            "wrdata %s %s" % (fn, " ".join(vecs)), ".endc"]
    run_deck(env, "det_tran_%s" % tag, lines)
    names, a = spice.read_wrdata(fn, ncols=1 + len(vecs))
    t = a[:, 0]
    dec = decisions(t, a[:, 2], a[:, 1], a[:, 3], env.vdd)
    sel = (t >= t_rst) & (t <= rises[0])
    i_det = float(np.trapezoid(a[sel, 4], t[sel]) / (t[sel][-1] - t[sel][0]))
    rect = float(np.trapezoid(a[sel, 5], t[sel]) / (t[sel][-1] - t[sel][0]))
    return dec, i_det, rect


def run_case_retrying(env, tag, code, codes, t_sample, run=None):
    """run_case with the largest step of MAX_STEPS, and once more with the next if ngspice
    aborts (ASAP7 transients can stop on "timestep too small" at one step and pass at a finer
    one; known-here.md). Returns (decisions, supply, rectifier difference, step used); the
    last failure is raised when every step fails."""
    run = run or run_case
    for i, step in enumerate(MAX_STEPS):
        try:
            dec, i_det, rect = run(env, tag, code, codes, t_sample, max_step=step)
            return dec, i_det, rect, step
        except SpiceError as e:
            if i + 1 == len(MAX_STEPS):
                raise
            env.note("case %s: the transient with a %g ps step failed (%s); again with %g ps"
                     % (tag, step * 1e12, str(e).splitlines()[0][:200], MAX_STEPS[i + 1] * 1e12))


# ------------------------------------------------------------------ main

def main(env, args):
    say, note = env.say, env.note
    cpu0 = children_cpu()
    try:
        fig = block_figures(env)
        for n in DET_BLOCK_NAMES:
            say(n, fig[n])
        if args.blocks_only:
            say("detector_cpu_s", children_cpu() - cpu0, "%.1f")
            return 0

        f, hs = ac_codes(env)
        design_best, res = best_code_design(f, hs)
        for c, r in enumerate(res):
            note("boost code %d: lane's design calculation, eye %.1f mV at its centre" %
                 (c, r.get("eye_at_centre", r["eye"]) * 1e3))
        say("design_best_code", design_best, "%d")
        if args.best == "model":
            best, eyes = best_code_model(env, fig)
            for c in range(8):
                say("model_eye_height_code%d_mv" % c, eyes["eye_height_code%d_mv" % c])
            say("best_code", best, "%d")
            say("best_code_source", BEST_MODEL, "%d")
        else:
            note("STAND-IN for the model's best code: the lane bench's ac design calculation "
                 "(notar.lanerun.pulse_design) on this bench's ac (--best design)")
            best = design_best
            say("best_code", best, "%d")
            say("best_code_source", BEST_STAND_IN, "%d")
        bands = {k: fig[k] for k in ("bf_hp_corner_hz", "bf_hp_gain", "bf_lp_corner_hz", "bf_lp_gain")}
        rows = det_bands.ratio_table(f, hs, bands)
        for r in rows:
            note("code %d: band ratio hp/lp %.3f (PRBS7), %.3f (random PAM4); weighted balance "
                 "%.1f uV at the rectifiers (k x (g_lp^2 lp - g_hp^2 hp))"
                 % (r["code"], r["ratio"], r["ratio_random"],
                    1e6 * fig["rect_k_v_per_v2"] * r["balance_v2"]))
        bc = det_bands.balance_code(rows, bands)
        say("balance_code", -1 if bc is None else bc, "%.3f")

        r = res[best]
        outer_mv = r["cursor"] * 1e3
        codes = {"hi": dac_code(2 / 3 * outer_mv), "mid": dac_code(0.0),
                 "lo": dac_code(-2 / 3 * outer_mv)}
        cases = []
        for tag, code, expect in cases_for(best):
            dec, i_det, rect, step = run_case_retrying(env, tag, code, codes, r["t_cursor"])
            cases.append({"tag": tag, "code": code, "expect": expect, "decisions": dec})
            say("case_%s_code" % tag, code, "%d")
            say("case_%s_max_step_ps" % tag, step * 1e12, "%g")
            if not dec:
                raise ValueError("case %s: det_cmp made no decision" % tag)
            say("case_%s_int_mv" % tag, dec[-1][1] * 1e3)
            say("case_%s_int_first_mv" % tag, dec[0][1] * 1e3)
            say("case_%s_rect_diff_mv" % tag, rect * 1e3)
            say("case_%s_decisions" % tag, len(dec), "%d")
            say("case_%s_ones" % tag, sum(q for _, _, q in dec), "%d")
            say("case_%s_expected_q" % tag, expect, "%d")
            say("detector_supply_ua_%s" % tag, i_det * 1e6)
        say("cases", len(cases), "%d")
        say("sign_errors", judge(cases), "%d")
        say("detector_cpu_s", children_cpu() - cpu0, "%.1f")
    except (SpiceError, ValueError) as e:
        print("detector: %s" % e, flush=True)
        return 1
    return 0
