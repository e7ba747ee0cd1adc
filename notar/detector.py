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
 3. the trim (det_dac's code) as the logic finds it in phase DCAL: an 8-step successive
    approximation on det_trim, one vote a step (sar_trim; det_trim from 0, each bit from the top
    set, then cleared again on det_q = 1). The calibration's votes run on a short deck: the
    detector alone (as rx_lane hangs it, with rx_bias and the two clk_buf of the polarity clock)
    on the shorted CTLE's outputs, i.e. both inputs at the CTLE's output common mode
    (vdd - 0.152 V x res_scale) through 490 ohm a side (cal_lines). That the shorted CTLE of
    the whole bench leaves no band energy of note (os_en = 1 with the driver running) was shown
    at tt only, by one design run (docs/sweeps/detector_cancel.txt, "Quick mismatch check"):
    the nominal cal vote at trim 128 on the whole front end (notar/det_mc_quick.py) read
    0.098 mV at the comparator against 0.090 mV on this short deck, both with rshunt 1e12
    (before the votes took VOTE_RSHUNT = 1e10). Not run at ss or ff, nor with 1e10.
 4. one vote at best - 2 and at best + 2 (a code outside 0..7 is not a case), with the trim held:
    the bench driver's PRBS7 PAM4 through the channel, rx_pad, rx_term, rx_bias, CTLE, os_short
    (off), the three threshold DACs and slicers clocked at 10 GHz through clk_buf (each slicer's
    q loaded by the demux's first stage, two dlat clocked by ck5 / ck5b through clk_buf), and
    the detector with its offset cancel (band_filter, det_chop, two rectifiers, integrator,
    det_cds, det_dac, det_cmp) on its own supply sense source.
The vote (vote_sources) is the logic's sequence at the 1.6 ns word clock with the register
settings rst_cyc = 1, int_cyc = 6: det_rst = 1, det_sw = 0, det_smp = 1 for one clock; window A
for 6 clocks; det_smp falls (det_cds holds VA) and one clock later det_rst and det_sw rise for
one clock; window B for 6 clocks (128 UI after A: the PRBS7 pattern 1 UI apart); det_ck rises
(the decision) and stays high for 3 clocks (the run stops 0.35 ns after its rise). Every
control comes through 50 ohm with the bench's 25 ps ramps (15 ps 20-80 %); the polarity clock
is a 1.25 GHz bench source (ck1g25, ck1g25b) through clk_buf into det_chop's pol / polb.
Figures: sign_errors (cases where the decision disagrees with "more boost below the best, less
above"), cases, det_trim_code, cal_votes, and per case (lo = best - 2, hi = best + 2):
case_<lo|hi>_code, case_<lo|hi>_va_mv (the integrator's output difference at det_smp's fall),
case_<lo|hi>_vb_mv (at the decision), case_<lo|hi>_int_mv (the integrator-referred signal,
(VA - VB) / 2: the additive offsets cancel in it; before the offset cancel this name was the
integrator's output at the last decision), case_<lo|hi>_cmp_mv (det_cmp's input difference at
the decision less the DAC's rp - rn: att (VA - VB) with det_cds's charge), case_<lo|hi>_
rect_diff_a_mv / _b_mv (the rectifier difference b - a in each window), case_<lo|hi>_decisions
and _ones (det_q = 1 count), detector_supply_ua_<lo|hi> (the whole detector, det_dac included);
case_<lo|hi>_max_step_ps (2 ps, or 1 ps when the run at 2 ps aborted); detector_cpu_s (CPU
seconds of this bench's simulations).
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
# The logic's vote (docs/interfaces.md, "Boost detector"; the coordination note's sequence) at the
# 1.6 ns word clock, with the register settings the transistor benches use: rst_cyc = 1, int_cyc = 6.
WORD = 1.6e-9
RST_CYC, INT_CYC = 1, 6
T_A = RST_CYC * WORD                       # window A starts (det_rst falls)
T_SMP = T_A + INT_CYC * WORD               # det_smp falls: det_cds holds VA
T_B_RST = T_SMP + WORD                     # det_rst rises, det_sw rises (the bands swap)
T_B = T_B_RST + RST_CYC * WORD             # window B starts (128 UI after A)
T_DEC = T_B + INT_CYC * WORD               # det_ck rises: the decision
T_RST = T_A                                # (the old name: det_rst's first fall)
CK_HIGH = 3 * WORD                         # det_ck high for 3 clocks
CK1G25_RISE = 0.4e-9                       # the 1.25 GHz polarity clock's first rise at the bench source
CAL_CM_R = 490.0                           # the cal deck: the shorted CTLE's output resistance a side
N_TRIM_BITS = 8
AC_STEP, AC_MAX = 50e6, 32e9
BEST_MODEL, BEST_STAND_IN = 0, 1   # best_code_source: the model's eyes, or the design stand-in
DET_BLOCK_NAMES = ["bf_hp_corner_hz", "bf_hp_gain", "bf_lp_corner_hz", "bf_lp_gain",
                   "rect_k_v_per_v2", "rect_out0_v", "int_gain_per_s", "int_tau_s",
                   "int_offset_v", "cmp_offset_v", "det_dac_step_mv", "cds_att"]
# det_blocks' figures of the offset cancel, printed when present (the model reads the two that
# DET_BLOCK_NAMES lists, det_dac_step_mv and cds_att)
DET_CANCEL_NAMES = ["det_dac_step_mv", "det_dac_reach_mv", "det_dac_step_err_max", "det_dac_cm_v",
                    "cds_att", "cds_window_gain_diff_pct", "det_supply_ua"]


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
    """The detector on the CTLE outputs, as circuits/rx_lane.sp hangs it (with its offset cancel:
    det_chop's polarity from the ck1g25 / ck1g25b buffers, det_dac on the detector's rail)."""
    return ["* band-energy detector, on its own supply sense source (as in rx_lane)",
            "Vs_det vdd vdd_det 0",
            "Xbf outp outn hpp hpn lpp lpn 0 band_filter",
            "Xdet_chop hpp hpn lpp lpn rap ran rbp rbn det_sw ck1g25_i ck1g25b_i vdd_det 0 det_chop",
            "Xrect_a rap ran rect_a vbn vdd_det 0 rectifier",
            "Xrect_b rbp rbn rect_b vbn vdd_det 0 rectifier",
            "Xint rect_b rect_a int_p int_n det_rst vbn vdd_det 0 integrator",
            "Xdet_cds int_p int_n det_cp det_cn det_rp det_rn det_smp vdd_det 0 det_cds",
            "Xdet_dac %s det_rp det_rn vbn vdd_det 0 det_dac" % " ".join("det_t%d" % j for j in range(8)),
            "Xcmp det_cp det_cn det_ck det_q det_qb vdd_det 0 det_cmp",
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


def vote_sources(env, trim, ac=False):
    """The detector's control inputs for one vote as the logic runs it (module constants), each
    0..vdd through 50 ohm with the bench's edges: det_rst, det_sw, det_smp, det_ck; the
    polarity clock ck1g25 / ck1g25b (1.25 GHz bench sources through clk_buf, as in rx_lane); the
    trim code det_t0..7 as static levels. With ac every control sits at its window-A level."""
    vdd = env.vdd
    ramp = driver.RAMP
    L = []
    if ac:
        for c in ("ck1g25", "ck1g25b", "det_ck", "det_sw"):
            L += ["V%s %s_s 0 0" % (c, c), "R%s %s_s %s 50" % (c, c, c)]
        for c in ("det_rst", "det_smp"):
            L += ["V%s %s_s 0 %g" % (c, c, vdd), "R%s %s_s %s 50" % (c, c, c)]
    else:
        # det_rst: high to T_A, low in window A and the hold clock, high T_B_RST..T_B, then low
        L += pwl_levels("det_rst", vdd, 1, [(T_A, 0), (T_B_RST, 1), (T_B, 0)], ramp)
        L += pwl_levels("det_sw", vdd, 0, [(T_B_RST, 1)], ramp)
        L += pwl_levels("det_smp", vdd, 1, [(T_SMP, 0)], ramp)
        L += pwl_pulses("det_ck", "det_ck", vdd, [T_DEC], CK_HIGH, ramp)
        per = WORD / 2       # 1.25 GHz: 0.8 ns
        for c, t0 in (("ck1g25", CK1G25_RISE), ("ck1g25b", CK1G25_RISE + per / 2)):
            td = (t0 - ramp / 2) % per
            L.append("V%s %s_s 0 PULSE(0 %g %gp %gp %gp %gp %gp)" % (
                c, c, vdd, td * 1e12, ramp * 1e12, ramp * 1e12, (per / 2 - ramp) * 1e12, per * 1e12))
            L.append("R%s %s_s %s 50" % (c, c, c))
    for c in ("ck1g25", "ck1g25b"):
        L.append("X%s %s %s_i vdd 0 clk_buf" % (c, c, c))
    L += static_sources(vdd, {"det_t%d" % j: b for j, b in enumerate(code_bits(trim, N_TRIM_BITS))})
    return L


def pwl_levels(name, vdd, start, steps, ramp):
    """A 0..vdd PWL source starting at level `start` (0 or 1) and moving to each (time, level) of
    `steps` with a linear edge of `ramp` centred there, behind 50 ohm."""
    pts = [(0.0, start)]
    lvl = start
    for t, v in steps:
        pts += [(t - ramp / 2, lvl), (t + ramp / 2, v)]
        lvl = v
    body = " ".join("%.6gp %.6g" % (t * 1e12, vdd * v) for t, v in pts)
    return ["V%s %s_s 0 PWL(%s)" % (name, name, body), "R%s %s_s %s 50" % (name, name, name)]


def bench_lines(env, syms, boost, codes, t_sample, ac=False, trim=128, os_en=0):
    """Driver, channel, front end, CTLE with its whole load, and the detector with its vote's
    sources. With ac, the driver carries the ac excitation and every clock sits at 0 (slicers in
    reset)."""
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
        for c in ("ck10", "ck5", "ck5b"):
            L += ["V%s %s_s 0 0" % (c, c), "R%s %s_s %s 50" % (c, c, c)]
    else:
        for c, period, t0 in (("ck10", UI, t_sample - 20e-12),
                              ("ck5", 2 * UI, t_sample + 35e-12 + UI / 2 - 20e-12),
                              ("ck5b", 2 * UI, t_sample + 35e-12 + UI / 2 - 20e-12 + UI)):
            td = (t0 - ramp / 2) % period
            L.append("V%s %s_s 0 PULSE(0 %g %gp %gp %gp %gp %gp)" % (
                c, c, vdd, td * 1e12, ramp * 1e12, ramp * 1e12, (period / 2 - ramp) * 1e12,
                period * 1e12))
            L.append("R%s %s_s %s 50" % (c, c, c))
    L += vote_sources(env, trim, ac=ac)
    statics = {"b%d" % j: b for j, b in enumerate(code_bits(boost, 3))}
    for s in SLICERS:
        for j, b in enumerate(code_bits(codes[s], 7)):
            statics["%s_d%d" % (s, j)] = b
    statics["os_en"] = os_en
    return L + static_sources(vdd, statics)


def cal_lines(env, trim):
    """The calibration's short deck: the detector alone (as rx_lane hangs it) on the shorted
    CTLE's output, i.e. both inputs at the CTLE's output common mode through its 490 ohm output
    resistance a side, rx_bias for vbn, and the vote's sources with the trim code `trim`."""
    vdd = env.vdd
    L = ["Vdd vdd 0 {vdd}",
         "* reference current: 20 uA pushed into iref, 1 Mohm across the source",
         "Iref 0 iref 20u",
         "Riref iref 0 1meg",
         "Xbias iref vbn vtt vdd 0 rx_bias",
         "* the shorted CTLE's outputs: its output common mode behind 490 ohm a side",
         "Vocm ocm 0 {vdd - 0.152*res_scale}",
         "Rocp ocm outp %g" % CAL_CM_R,
         "Rocn ocm outn %g" % CAL_CM_R]
    L += det_ports_lines()
    L += vote_sources(env, trim)
    return L


def head(env, title):
    return deck_head(env, title, lane=False, channel=True) + [".include %s" % env.netlist]


# ------------------------------------------------------------------ 2. best code (stand-in)

def ac_codes(env):
    """ac of the bench deck at each code: boost_ac_<code>.txt (f, re, im of the CTLE output
    difference per volt of open-circuit driver difference). Returns (f, H[code])."""
    ctrl = boost_ac_control(env.vdd, env.out("boost_ac_%d.txt"), "v(outp)-v(outn)", AC_STEP, AC_MAX)
    lines = head(env, "detector bench: ac of driver, channel, CTLE and its load at each code") + \
        bench_lines(env, driver.symbols(4), 0, {s: 64 for s in SLICERS}, 0.0, ac=True) + [
            "* rshunt 1 Gohm from every node, as the lane's ac (notar/lanerun.py): det_cds's dummy",
            "* plates float on capacitors while det_smp = 1, and the operating point failed without it",
            ".option rshunt=1e9"] + ctrl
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
# rshunt of the vote's transients: det_cds's held gates and dummy plates float on capacitors, and
# at 1e12 ohm the operating point failed (the calibration's vote at trim 127, tt: gmin and source
# stepping and the transient op failed). 1e10 ohm converges (det_blocks too); its cost: 55 pA from
# each node at 0.55 V, a common-mode droop of about 27 mV on det_cds's held gates over the 13 ns
# hold (the same in the calibration and the cases; the difference sees (cp - cn) / 1e10, 0.1 pA).
VOTE_RSHUNT = 1e10
VOTE_VECS = ["v(int_p)-v(int_n)", "v(det_ck)", "v(det_q)", "i(vs_det)",
             "v(det_cp)-v(det_cn)-v(det_rp)+v(det_rn)", "v(rect_b)-v(rect_a)"]


def vote_figures(env, fn, t_stop, ncols=None):
    """Read one vote's transient: its decision (time, cp - cn less rp - rn at det_ck's rise, q),
    VA (the integrator's difference at det_smp's fall), VB (at the decision), the detector's mean
    supply current over the vote, and the rectifier difference (b - a) in each window."""
    names, a = spice.read_wrdata(fn, ncols=ncols or 1 + len(VOTE_VECS))
    t = a[:, 0]
    dec = decisions(t, a[:, 2], a[:, 5], a[:, 3], env.vdd)
    if len(dec) != 1:
        raise ValueError("the vote made %d decisions, not one" % len(dec))
    va = float(np.interp(T_SMP, t, a[:, 1]))
    vb = float(np.interp(dec[0][0], t, a[:, 1]))
    sel = t <= T_DEC
    i_det = float(np.trapezoid(a[sel, 4], t[sel]) / (t[sel][-1] - t[sel][0]))
    rect = []
    for t0, t1 in ((T_A, T_SMP), (T_B, T_DEC)):
        w = (t >= t0) & (t <= t1)
        rect.append(float(np.trapezoid(a[w, 6], t[w]) / (t[w][-1] - t[w][0])))
    return {"decision": dec[0], "va": va, "vb": vb, "i_det": i_det, "rect_a_win": rect[0],
            "rect_b_win": rect[1]}


def run_case(env, tag, code, codes, t_sample, max_step=MAX_STEPS[0], trim=128):
    t_stop = T_DEC + 0.35e-9
    nsym = int(math.ceil(t_stop / UI)) + 2
    syms = driver.symbols(nsym)
    fn = env.out("det_tran_%s.txt" % tag)
    lines = head(env, "detector bench: one vote at boost code %d, trim %d" % (code, trim)) + \
        bench_lines(env, syms, code, codes, t_sample, trim=trim) + [
            ".option method=gear maxord=2 rshunt=%g" % VOTE_RSHUNT,
            ".tran 1p %gp 0 %gp" % (t_stop * 1e12, max_step * 1e12),
            ".control", "set wr_singlescale", "set wr_vecnames", "run",
            "wrdata %s %s" % (fn, " ".join(VOTE_VECS)), ".endc"]
    run_deck(env, "det_tran_%s" % tag, lines)
    return vote_figures(env, fn, t_stop)


def run_cal_vote(env, trim, step, max_step=MAX_STEPS[0]):
    """One vote of the calibration on the short deck (cal_lines) with code `trim`."""
    t_stop = T_DEC + 0.35e-9
    fn = env.out("det_cal_%d.txt" % step)
    lines = deck_head(env, "detector bench: calibration vote %d, trim %d" % (step, trim),
                      lane=False, channel=False) + [".include %s" % env.netlist] + \
        cal_lines(env, trim) + [
            ".option method=gear maxord=2 rshunt=%g" % VOTE_RSHUNT,
            ".tran 1p %gp 0 %gp" % (t_stop * 1e12, max_step * 1e12),
            ".control", "set wr_singlescale", "set wr_vecnames", "run",
            "wrdata %s %s" % (fn, " ".join(VOTE_VECS)), ".endc"]
    run_deck(env, "det_cal_%d" % step, lines)
    return vote_figures(env, fn, t_stop)


def sar_trim(vote, bits=N_TRIM_BITS):
    """The logic's calibration: det_trim from 0; for each bit from the top, set it, run one vote
    (vote(code) -> det_q), clear it again on det_q = 1. Returns (code, [(code tried, q)])."""
    code, trace = 0, []
    for b in reversed(range(bits)):
        trial = code | (1 << b)
        q = vote(trial)
        trace.append((trial, q))
        if not q:
            code = trial
    return code, trace


def run_case_retrying(env, tag, code, codes, t_sample, run=None, **kw):
    """run_case with the largest step of MAX_STEPS, and once more with the next if ngspice
    aborts (ASAP7 transients can stop on "timestep too small" at one step and pass at a finer
    one; known-here.md). Returns (the vote's figures, step used); the last failure is raised
    when every step fails."""
    run = run or run_case
    for i, step in enumerate(MAX_STEPS):
        try:
            return run(env, tag, code, codes, t_sample, max_step=step, **kw), step
        except SpiceError as e:
            if i + 1 == len(MAX_STEPS):
                raise
            env.note("case %s: the transient with a %g ps step failed (%s); again with %g ps"
                     % (tag, step * 1e12, str(e).splitlines()[0][:200], MAX_STEPS[i + 1] * 1e12))


def calibrate(env):
    """The trim code by the logic's 8-step SAR, one vote a step on the short deck."""
    def vote(trial):
        for i, step in enumerate(MAX_STEPS):
            try:
                r = run_cal_vote(env, trial, len(trace_all), max_step=step)
                break
            except SpiceError as e:
                if i + 1 == len(MAX_STEPS):
                    raise
                env.note("cal vote at %d: %g ps step failed; again at %g ps"
                         % (trial, step * 1e12, MAX_STEPS[i + 1] * 1e12))
        trace_all.append((trial, r))
        env.note("cal vote %d: trim %d, cp - cn less rp - rn %.4f mV, det_q %d"
                 % (len(trace_all), trial, r["decision"][1] * 1e3, r["decision"][2]))
        return r["decision"][2]
    trace_all = []
    code, trace = sar_trim(vote)
    return code, trace_all


# ------------------------------------------------------------------ main

def main(env, args):
    say, note = env.say, env.note
    cpu0 = children_cpu()
    try:
        fig = block_figures(env)
        for n in DET_BLOCK_NAMES:
            say(n, fig[n])
        for n in DET_CANCEL_NAMES:
            if n in fig and n not in DET_BLOCK_NAMES:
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
        trim, cal = calibrate(env)
        say("det_trim_code", trim, "%d")
        say("cal_votes", len(cal), "%d")
        cases = []
        for tag, code, expect in cases_for(best):
            v, step = run_case_retrying(env, tag, code, codes, r["t_cursor"], trim=trim)
            dec = [v["decision"]]
            cases.append({"tag": tag, "code": code, "expect": expect, "decisions": dec})
            say("case_%s_code" % tag, code, "%d")
            say("case_%s_max_step_ps" % tag, step * 1e12, "%g")
            say("case_%s_va_mv" % tag, v["va"] * 1e3)
            say("case_%s_vb_mv" % tag, v["vb"] * 1e3)
            # the integrator's signal: half the A/B difference (the offsets cancel in it)
            say("case_%s_int_mv" % tag, 0.5 * (v["va"] - v["vb"]) * 1e3)
            say("case_%s_cmp_mv" % tag, dec[0][1] * 1e3)
            say("case_%s_rect_diff_a_mv" % tag, v["rect_a_win"] * 1e3)
            say("case_%s_rect_diff_b_mv" % tag, v["rect_b_win"] * 1e3)
            say("case_%s_decisions" % tag, len(dec), "%d")
            say("case_%s_ones" % tag, sum(q for _, _, q in dec), "%d")
            say("case_%s_expected_q" % tag, expect, "%d")
            say("detector_supply_ua_%s" % tag, v["i_det"] * 1e6)
        say("cases", len(cases), "%d")
        say("sign_errors", judge(cases), "%d")
        say("detector_cpu_s", children_cpu() - cpu0, "%.1f")
    except (SpiceError, ValueError) as e:
        print("detector: %s" % e, flush=True)
        return 1
    return 0
