"""Bench `detector_mismatch` (`python3 -m notar.bench --mode detector_mismatch`): the band-energy
detector under fixed-seed mismatch, after its offset cancel as the logic runs it, at the model's
best boost code - 2 and + 2.

FRONT-END REPLAY. The front end (bench driver, channel, rx_pad x 2, rx_term, rx_bias, the CTLE
with its whole load as the detector bench builds it, notar.detector.bench_lines: os_short off,
three thr_dac + slicer clocked at 10 GHz with the demux's first latches, clk_buf, and the
detector itself, nominal; the detector bench's detector lines and its vote's sources,
vote_sources, are taken out and this bench's nominal detector and vote controls put in) is
simulated ONCE per case and corner; the CTLE outputs outp / outn and the current that the detector and
os_short draw from them (two 0 V sense sources) are recorded. Each sample's detector is then
driven by a replay of that recording THROUGH THE CTLE'S OUTPUT RESISTANCE: RL = 490 ohm x
res_scale from a source to each output (the CTLE's load resistor, the common mode's output
resistance) and Rsh = 870 ohm x res_scale across the outputs (its shunt), both read from
circuits/ctle.sp. Checked against the CTLE's header: "490 ohm a side" is RL alone; the
difference sees RL || Rsh/2 = 230 ohm a side, which the header gives as measured (229 / 263 /
195 ohm at tt / ss / ff, with ro). Each source is the recorded output plus the recorded load
current through that network, V_src = V + RL (I + (V - V_other) / Rsh), so the nominal detector
sees exactly the recorded outputs and a sample's own difference of load current meets the CTLE's
own resistance. The replayed wave is the recording on a 2 ps grid (a B source pwl(TIME, ...),
which sets no breakpoints). The replay is checked against the whole deck (front end and the
seeded detector of the first sample, case lo, trim held) on one sample: figures check_*.

MISMATCH. ASAP7 has no statistical models: every device of the detector and of what the cancel
adds (band_filter's MOS capacitors, det_chop, both rectifiers, integrator, det_cds, det_dac,
det_cmp) gets delvtrand = 15 mV / sqrt(nfin) x a gaussian of numpy default_rng(seed), drawn in
the order of INSTANCES and of each cell's device lines (notar.slicer_mc.seeded_subckt). Each
instance gets its own copy (the two rectifiers draw apart). rx_bias (vbn) stays nominal, as do
the front end, os_short and the chop's clock buffers. SEEDS holds the 30 named seeds, the same at
every corner.

THE CANCEL AS THE LOGIC RUNS IT (the cancel's blocks det_chop, det_cds, det_dac in the netlist):
one vote is the logic's sequence with rst_cyc = 1, int_cyc = 6 (word clock 1.6 ns; the detector
bench's settings, read from notar.detector: RST_CYC, INT_CYC, WORD): det_rst = 1,
det_sw = 0, det_smp = 1 for one clock; window A for six; det_smp = 0 for one; det_rst = 1,
det_sw = 1 for one; window B for six; det_ck rises and det_q is read 0.3 ns later. One word
clock before the vote stands for the end of the vote before it (det_sw = 1, det_rst = 1,
det_smp = 1, det_ck = 0), so that the rectifiers meet the vote's first swap settled, as in a
train of votes; so each edge comes one word clock (1.6 ns) later than in the detector bench's
vote, whose det_sw is 0 from t = 0. The chop's pol / polb are ck1g25 / ck1g25b through clk_buf, their edges 0.2 ns
from the logic's. Every control comes through 50 ohm with 15 ps edges; det_trim's bits through
1 kohm. Calibration: zero band energy as os_en = 1 gives it (a stated equivalent: the CTLE
outputs at the front end's operating point with os_en = 1 and the driver at zero difference,
replayed as DC through the same network, with a nominal os_short across the outputs switched
on), then the 8-step successive approximation on det_trim, one vote a step: set the bit, vote,
clear it again if det_q = 1 -- an ngspice .control loop in one ngspice process per sample that
runs one transient a step and sets the next code from the decision. Then one vote at each case
with the trim held (os_short off, the case's replay) in the same process.
Numerics of the sample decks: rshunt 1e10 (as det_blocks has it: det_cds's dummy nodes float at
the operating point), 5 ps largest step at zero band energy and 2 ps with signal, breakpoint ticks
every 2 ps around each control and chop edge and for 300 ps after det_ck's rise, and a vote that
ngspice stops anyway run again at 1 ps (echo vote_retry; the log check counts stops against
retries): docs/failures/detector-mismatch-vote-timestep.md. The chop clocks are complementary
from t = 0 (docs/failures/detector-mismatch-chop-clock-start.md).
Without the cancel's blocks (the present detector) the bench runs the same machinery without a
trim: one vote as the detector bench timed it before the cancel (4cd3f10: det_rst falls at 1.5 ns,
det_ck rises one PRBS7 period later; PRESENT_T_RST), at zero band energy and at each case; det_cmp's own threshold is measured on a
copy of the sample's det_cmp (the same draws) fed through 50 kohm and 200 fF a side (the
integrator's output) at the integrator's output common mode, by 12 bisection steps of one
decision each (a .control loop).

FIGURES (referred to the integrator output: the comparator input over att, att per sample =
(x_lo - x_hi) / (D_lo - D_hi), x = v(cp) - v(cn) and D = VA - VB at the decision of each case;
att = 1 without the cancel):
  sign_errors     wrong decisions over samples and cases (lo expects det_q = 1, hi 0)
  samples, cases, samples_wrong (samples wrong in one case or more)
  raw_offset_mv_mean / _sigma / _worst: cancel: VB + (Ocmp + (rp - rn)) / att at the first cal
      vote (zero band energy, det_trim at mid-scale 128; VB the integrator output difference at
      the decision, one window); present detector: the integrator difference at the decision of
      the zero-energy vote less det_cmp's measured threshold.
      Ocmp (the comparator's own offset, with the CDS switches' charge, at its inputs): minus the
      middle of the bracket that the cal's own votes give, between the largest comparator input
      decided 0 and the smallest decided 1 (cal_bracket_mv_max: the widest bracket / att).
  cancelled_offset_mv_mean / _sigma / _worst: what the cancel leaves with zero band energy:
      (x0 + Ocmp) / att, x0 the comparator input at the decision of a zero-energy vote at the
      held code (the cal vote at that code, or the nearest code's with its rp - rn moved to the
      held code's); known to within half the bracket. Present detector: the raw offset (nothing
      cancels).
  case_<lo|hi>_signal_mv_mean / _min: the case's decision input less the zero-energy one at the
      same code, (x_case - x0) / att (present: the integrator difference at the case's decision
      less the zero-energy vote's); _min is the least toward the expected sign, signed.
  case_<lo|hi>_decision_mv_mean / _min: signal plus the cancelled offset: what det_cmp decides.
  trim_code_min / _max (cancel), att_min / _max, detector_mismatch_cpu_s and its parts.
Worst means largest magnitude, with its sign.
"""
import concurrent.futures
import math
import os
import re
import resource
import time

import numpy as np

from . import detector, driver, spice
from .decks import code_bits, dac_code, static_sources, write_deck
from .slicer_mc import SIGMA_1FIN_V, BenchError, seeded_subckt, subckt_lines
from .spice import SpiceError

UI = driver.UI
T_WORD = detector.WORD     # the logic's word clock (1.6 ns), as the detector bench's vote has it
RST_CYC, INT_CYC = detector.RST_CYC, detector.INT_CYC   # the register settings of the transistor
                           # benches (1, 6), the detector bench's
CK_CYC = 3                 # det_ck high for 3 clocks (the vote ends at the read)
SETTLE = 0.3e-9            # det_q read this long after det_ck's rise
STOP_AFTER = 0.35e-9       # a vote's run ends this long after det_ck's rise
POL_OFFSET = 0.2e-9        # the chop clock's edges this far from the logic's edges
# The present detector (no cancel) is timed as the detector bench timed it before the cancel
# (4cd3f10): det_rst falls at 1.5 ns, det_ck rises one PRBS7 period later. detector.T_RST, the
# name this was once read from, is now the cancel's window-A start (1.6 ns).
PRESENT_T_RST = 1.5e-9
GRID = 2e-12               # replay knots
TMAX_CASE = 2e-12          # largest step with signal (the detector bench's)
TMAX_ZERO = 5e-12          # largest step at zero band energy (DC inputs; 20 ps stopped on "timestep
                           # too small" at det_ck's rise)
TMAX_RETRY = 1e-12         # a vote whose run stops early runs again at this largest step
TRIM_BITS = 8
TRIM_MID = 1 << (TRIM_BITS - 1)
N_BISECT = 12
TMAX_BISECT = 2e-12        # largest step of a bisection step (5 ps stopped on "timestep too small"
TMAX_RETRY_BISECT = 0.5e-12  # at random inputs, not only near the threshold), and of its retry
BISECT_SPAN = 0.064        # det_cmp threshold search +-64 mV (present detector)
CPU_BUDGET_S = 600.0
JOBS = int(os.environ.get("DETECTOR_MC_JOBS", "1"))

SEEDS = [("d%02d" % i, 9100 + i) for i in range(1, 31)]

# (instance, cell): the order of the draws. The present detector, then what the cancel adds.
PRESENT = [("bf", "band_filter"), ("ra", "rectifier"), ("rb", "rectifier"),
           ("int", "integrator"), ("cmp", "det_cmp")]
CANCEL = [("chop", "det_chop"), ("cds", "det_cds"), ("dac", "det_dac")]
CANCEL_CELLS = [c for _, c in CANCEL]


def children_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def add_arguments(ap):
    ap.add_argument("--samples", type=int, default=len(SEEDS),
                    help="the first N seeds only (design runs; the row needs all %d)" % len(SEEDS))
    ap.add_argument("--no-check", action="store_true",
                    help="leave out the whole-deck check of the replay (design runs)")
    ap.add_argument("--best", choices=["model", "design"], default="model",
                    help="best code from the model's eyes (the row's source) or, while "
                         "designing, from the lane's ac design calculation")
    ap.add_argument("--best-code", type=int, default=None,
                    help="while designing only: take this best code (best_code_source = 2)")


# ------------------------------------------------------------------ netlist facts

def has_cancel(netlist_text):
    """True when det_chop, det_cds and det_dac are all in the netlist; BenchError when only
    some are (a half-built cancel is no detector)."""
    have = []
    for c in CANCEL_CELLS:
        try:
            subckt_lines(netlist_text, c)
            have.append(c)
        except BenchError:
            pass
    if have and len(have) != len(CANCEL_CELLS):
        raise BenchError("the netlist has %s but not %s" % (
            ", ".join(have), ", ".join(c for c in CANCEL_CELLS if c not in have)))
    return bool(have)


_RES = re.compile(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+\{\s*([0-9.]+)\s*([kK]?)\s*\*\s*res_scale\s*\}")


def ctle_output_network(netlist_text):
    """(RL, Rsh) in ohm at res_scale 1 from the ctle subcircuit: RLp (vdd to outp), RLn (vdd to
    outn, equal to RLp) and Rsh (outp to outn). BenchError when one is missing or they differ."""
    vals = {}
    for ln in subckt_lines(netlist_text, "ctle"):
        m = _RES.match(ln)
        if m:
            v = float(m.group(4)) * (1e3 if m.group(5) else 1.0)
            vals[m.group(1).lower()] = (m.group(2).lower(), m.group(3).lower(), v)
    need = {"rlp": ("vdd", "outp"), "rln": ("vdd", "outn"), "rsh": ("outp", "outn")}
    for name, nodes in need.items():
        if name not in vals or tuple(vals[name][:2]) != nodes:
            raise BenchError("ctle: no %s from %s to %s of {R*res_scale}" % (name, nodes[0], nodes[1]))
    if vals["rlp"][2] != vals["rln"][2]:
        raise BenchError("ctle: RLp and RLn differ")
    return vals["rlp"][2], vals["rsh"][2]


def seeded_detector(netlist_text, name, seed, cancel):
    """Seeded copies of every detector instance of one sample: (text, {instance: cell copy},
    draws {instance: [(device, nfin, dv)]}). A seeded cell that instantiates a subcircuit
    is refused (its devices would carry no mismatch)."""
    rng = np.random.default_rng(seed)
    texts, names, draws = [], {}, {}
    for inst, cell in PRESENT + (CANCEL if cancel else []):
        lines = subckt_lines(netlist_text, cell)
        for ln in lines[1:]:
            if ln.strip()[:1] in ("X", "x"):
                raise BenchError("%s instantiates a subcircuit (%s): its devices would carry no "
                                 "mismatch" % (cell, ln.split()[0]))
        new = "%s_%s_%s" % (cell, name, inst)
        t, d = seeded_subckt(lines, new, rng)
        texts.append(t)
        names[inst] = new
        draws[inst] = d
    return "\n".join(texts), names, draws


def nominal_names(cancel):
    return {inst: cell for inst, cell in PRESENT + (CANCEL if cancel else [])}


# ------------------------------------------------------------------ the vote's schedule

def vote_schedule(cancel, t0=T_WORD, t_word=T_WORD, rst_cyc=RST_CYC, int_cyc=INT_CYC):
    """Edges of one vote. Returns a dict: levels {signal: [(t, level 0/1)]} (the level from t
    on; the first entry at t = 0), t_smp (det_smp's fall, cancel only), t_ck (det_ck's rise),
    t_stop. Cancel: the logic's sequence from t0, the word clock before it standing for the
    end of the vote before. Present detector: the detector bench's timing."""
    if not cancel:
        t_rst = PRESENT_T_RST
        t_ck = t_rst + detector.PRBS_PERIOD_S
        return {"levels": {"det_rst": [(0.0, 1), (t_rst, 0)], "det_ck": [(0.0, 0), (t_ck, 1)]},
                "t_smp": None, "t_ck": t_ck, "t_stop": t_ck + STOP_AFTER}
    if rst_cyc < 1 or int_cyc < 1:
        raise BenchError("rst_cyc and int_cyc must be 1 or more")
    a0 = t0 + rst_cyc * t_word                # window A starts
    smp = a0 + int_cyc * t_word               # det_smp falls: the CDS holds VA
    r2 = smp + t_word                         # det_rst = 1, det_sw = 1
    b0 = r2 + rst_cyc * t_word                # window B starts
    ck = b0 + int_cyc * t_word                # det_ck rises
    return {"levels": {"det_rst": [(0.0, 1), (a0, 0), (r2, 1), (b0, 0)],
                       "det_sw": [(0.0, 1), (t0, 0), (r2, 1)],
                       "det_smp": [(0.0, 1), (smp, 0)],
                       "det_ck": [(0.0, 0), (ck, 1)]},
            "t_smp": smp, "t_ck": ck, "t_stop": ck + STOP_AFTER}


def level_source(name, node, vdd, levels, ramp=driver.RAMP):
    """A 0..vdd PWL source of `levels` [(t, 0/1)], linear edges of `ramp` centred on each
    change, behind 50 ohm."""
    pts = [(0.0, vdd * levels[0][1])]
    for (t, b), (_, prev) in zip(levels[1:], levels[:-1]):
        if b == prev:
            continue
        if t - ramp / 2 <= pts[-1][0]:
            raise BenchError("%s: edges closer than a ramp" % name)
        pts += [(t - ramp / 2, vdd * prev), (t + ramp / 2, vdd * b)]
    body = " ".join("%.6gp %.6g" % (t * 1e12, v) for t, v in pts)
    return ["V%s %s_s 0 PWL(%s)" % (name, node, body), "R%s %s_s %s 50" % (name, node, node)]


# rshunt: 1e10 as the analog helper's det_blocks (det_cds's dummy nodes float at the operating
# point; 1e11 and 1e12 did not converge there): 55 pA at 0.55 V on every node
RSHUNT = 1e10
TICK = 2e-12              # breakpoints this far apart around each edge of the sample decks
TICK_EDGE = (-10e-12, 60e-12)     # around each chop and control edge (the clk_buf's delay inside)
TICK_DECIDE = (-10e-12, 300e-12)  # around det_ck's rise: det_cmp regenerating


def tick_times(sched, cancel, t_stop=None):
    """Times of the sample decks' breakpoint ticks: every TICK around each edge of the vote's
    controls and of the chop clock, and after det_ck's rise (det_cmp's regeneration stopped
    ngspice at 5 ps steps: docs/failures/detector-mismatch-vote-timestep.md)."""
    t_stop = sched["t_stop"] if t_stop is None else t_stop
    edges = []
    for sig, lv in sched["levels"].items():
        if sig == "det_ck":
            continue
        edges += [t for (t, b), (_, p) in zip(lv[1:], lv[:-1]) if b != p]
    if cancel:
        t0 = sched["levels"]["det_sw"][1][0]
        e = (t0 + POL_OFFSET) % (4 * UI)
        while e < t_stop:
            edges.append(e)
            e += 4 * UI
    wins = [(e + TICK_EDGE[0], e + TICK_EDGE[1]) for e in edges if e + TICK_EDGE[1] > 0]
    wins.append((sched["t_ck"] + TICK_DECIDE[0], sched["t_ck"] + TICK_DECIDE[1]))
    ts = set()
    for a, b in wins:
        n0, n1 = int(math.ceil(max(a, TICK) / TICK)), int(math.floor(min(b, t_stop) / TICK))
        ts.update(range(n0, n1 + 1))
    return [n * TICK for n in sorted(ts)]


def tick_source(times):
    """A PWL source whose knots are breakpoints at `times` (alternating 0 / 1 mV into 1 kohm;
    no other node sees it)."""
    pts = ["0 0"] + ["%.3fp %g" % (t * 1e12, 1e-3 * (i % 2)) for i, t in enumerate(times)]
    rows = [" ".join(pts[i:i + 10]) for i in range(0, len(pts), 10)]
    return ["* breakpoint ticks: ngspice steps at most TICK around each edge and the decision",
            "Vtick tick 0 PWL(\n+ %s )" % "\n+ ".join(rows), "Rtick tick 0 1k"]


def pol_sources(vdd, t0, ramp=driver.RAMP):
    """ck1g25 / ck1g25b: 1.25 GHz, 15 ps edges, behind 50 ohm, into one clk_buf each (as in
    rx_lane); ck1g25 rises POL_OFFSET after t0."""
    per = 8 * UI
    td = (t0 + POL_OFFSET - ramp / 2) % per
    L = []
    # the complement is the same pulse from vdd to 0: complementary from t = 0 (a PULSE from 0
    # with its first rise half a period later sat at 0 beside pol until then, and with pol =
    # polb = 0 det_chop's every gate was off at the operating point:
    # docs/failures/detector-mismatch-chop-clock-start.md)
    for name, lv in (("ck1g25", (0.0, vdd)), ("ck1g25b", (vdd, 0.0))):
        L.append("V%s %s_s 0 PULSE(%g %g %gp %gp %gp %gp %gp)" % (
            name, name, lv[0], lv[1], td * 1e12, ramp * 1e12, ramp * 1e12, (per / 2 - ramp) * 1e12,
            per * 1e12))
        L.append("R%s %s_s %s 50" % (name, name, name))
        L.append("X%s %s %s_i vdd 0 clk_buf" % (name, name, name))
    return L


# ------------------------------------------------------------------ decks

def detector_lines(names, cancel, inp="outp", inn="outn"):
    """The detector on inp / inn as rx_lane hangs it, on its own supply sense source; names:
    {instance: subcircuit}. Cancel: rectifier b drives the integrator's inp, a its inn."""
    n = names
    L = ["* band-energy detector, on its own supply sense source (as in rx_lane)",
         "Vs_det vdd vdd_det 0",
         "Xbf %s %s hpp hpn lpp lpn 0 %s" % (inp, inn, n["bf"])]
    if not cancel:
        L += ["Xra hpp hpn rect_hp vbn vdd_det 0 %s" % n["ra"],
              "Xrb lpp lpn rect_lp vbn vdd_det 0 %s" % n["rb"],
              "Xint rect_lp rect_hp int_p int_n det_rst vbn vdd_det 0 %s" % n["int"],
              "Xcmp int_p int_n det_ck det_q det_qb vdd_det 0 %s" % n["cmp"]]
    else:
        L += ["Xchop hpp hpn lpp lpn rap ran rbp rbn det_sw ck1g25_i ck1g25b_i vdd_det 0 %s" % n["chop"],
              "Xra rap ran rect_a vbn vdd_det 0 %s" % n["ra"],
              "Xrb rbp rbn rect_b vbn vdd_det 0 %s" % n["rb"],
              "Xint rect_b rect_a int_p int_n det_rst vbn vdd_det 0 %s" % n["int"],
              "Xcds int_p int_n cp cn rp rn det_smp vdd_det 0 %s" % n["cds"],
              "Xdac %s rp rn vbn vdd_det 0 %s" % (" ".join("det_t%d" % j for j in range(TRIM_BITS)),
                                                  n["dac"]),
              "Xcmp cp cn det_ck det_q det_qb vdd_det 0 %s" % n["cmp"]]
    L += ["* det_q into one register pin of the logic", "Cdet_q det_q 0 1f"]
    return L


def control_lines(vdd, cancel, sched, trim=None):
    """The logic's outputs for one vote (det_rst, det_ck, and with the cancel det_sw, det_smp,
    det_t0..7 through 1 kohm at `trim`, and the chop clocks)."""
    L = []
    for sig, lv in sched["levels"].items():
        L += level_source(sig, sig, vdd, lv)
    if cancel:
        t0 = sched["levels"]["det_sw"][1][0]
        L += pol_sources(vdd, t0)
        L += static_sources(vdd, {"det_t%d" % j: b for j, b in
                                  enumerate(code_bits(TRIM_MID if trim is None else trim, TRIM_BITS))})
    return L


_PRESENT_DET = None


def front_lines(env, syms, boost, codes, t_sample, cancel, det_names, os_en=0, driver_dc=False,
                sched=None, trim=None):
    """The detector bench's deck (detector.bench_lines) with its detector (det_ports_lines) and
    its vote's sources (vote_sources: det_rst, det_sw, det_smp, det_ck, the chop clock's
    sources and clk_buf, det_t0..7) taken out, os_short moved behind the load's sense sources
    Vsnp / Vsnn (outp -> outp_l), and the detector `det_names` hung on outp_l / outn_l with
    this bench's vote controls (control_lines of `sched`, `trim`). os_en as given; driver_dc:
    the driver at its common mode on both sides (zero difference)."""
    bench_trim = TRIM_MID if trim is None else trim
    base = detector.bench_lines(env, syms, boost, codes, t_sample, trim=bench_trim, os_en=os_en)
    det = detector.det_ports_lines()
    vote = detector.vote_sources(env, bench_trim)
    drop = {}
    for ln in det + vote:
        drop[ln] = drop.get(ln, 0) + 1
    want = dict(drop)
    out, seen_os = [], 0
    for ln in base:
        if drop.get(ln, 0) > 0:
            drop[ln] -= 1
            continue
        if ln.startswith("* bench driver") and driver_dc:
            ln = "\n".join(["* bench driver held at its common mode (zero difference), 50 ohm and 150 fF a side",
                            "Vtxp txp_s 0 %g" % driver.V_CM, "Vtxn txn_s 0 %g" % driver.V_CM,
                            "Rtxp txp_s txp %g" % driver.R_SOURCE, "Rtxn txn_s txn %g" % driver.R_SOURCE,
                            "Ctxp txp 0 %g" % driver.C_PAD, "Ctxn txn 0 %g" % driver.C_PAD])
        if ln == "Xos outp outn os_en vdd 0 os_short":
            seen_os += 1
            ln = "\n".join(["* the load's current from the CTLE outputs (detector and os_short)",
                            "Vsnp outp outp_l 0", "Vsnn outn outn_l 0",
                            "Xos outp_l outn_l os_en vdd 0 os_short"])
        if ln.startswith("Vos_en "):
            ln = "Vos_en os_en_s 0 %g" % (env.vdd if os_en else 0.0)
        out.append(ln)
    left = sum(drop.values())
    if left or seen_os != 1:
        raise BenchError("the detector bench's deck is not as this bench knows it "
                         "(detector and vote lines %d of %d, os_short %d)"
                         % (sum(want.values()) - left, sum(want.values()), seen_os))
    # what this bench adds must not meet a source or instance left in the deck
    names = {ln.split()[0].lower() for ln in out if ln[:1] in "VRXBCIvrxbci" and ln.split()}
    for ln in detector_lines(det_names, cancel, "outp_l", "outn_l") + \
            control_lines(env.vdd, cancel, sched, trim):
        if ln[:1] != "*" and ln.split()[0].lower() in names:
            raise BenchError("the detector bench's deck already has %s" % ln.split()[0])
    out += detector_lines(det_names, cancel, "outp_l", "outn_l")
    out += control_lines(env.vdd, cancel, sched, trim)
    return out


def replay_sources(vdd_unused, rl, rsh, tag, wave=None, dc=None):
    """Replay sources srcp / srcn (B sources of pwl(TIME) on the GRID, or DC) and the CTLE's
    output network: RL x res_scale from each source to outp / outn, Rsh x res_scale across."""
    L = ["* CTLE output replay (%s): sources through RL = %g ohm x res_scale a side and "
         "Rsh = %g ohm x res_scale across" % (tag, rl, rsh)]
    if dc is not None:
        L += ["Vsrcp srcp 0 %.9g" % dc[0], "Vsrcn srcn 0 %.9g" % dc[1]]
    else:
        t, vp, vn = wave
        L.append(driver.pwl_bsource("srcp", "srcp", list(zip(t, vp))))
        L.append(driver.pwl_bsource("srcn", "srcn", list(zip(t, vn))))
    L += ["Rrlp srcp outp {%g*res_scale}" % rl, "Rrln srcn outn {%g*res_scale}" % rl,
          "Rrsh outp outn {%g*res_scale}" % rsh]
    return L


def source_wave(t, vp, vn, ip, in_, rl, rsh, grid=GRID, t_stop=None):
    """The replay sources on a uniform grid from the recorded outputs vp / vn and load
    currents ip / in_ (A into the load): V_src = V + RL (I + (V - V_other) / Rsh), with RL and
    Rsh already scaled. Returns (tg, sp, sn)."""
    t = np.asarray(t, float)
    arrs = [np.asarray(a, float) for a in (vp, vn, ip, in_)]
    if t.size < 2 or any(a.size != t.size for a in arrs) or not np.all(np.diff(t) > 0):
        raise BenchError("the front end's recording is garbled")
    if not all(np.all(np.isfinite(a)) for a in arrs):
        raise BenchError("the front end's recording holds a value that is not finite")
    t_stop = t[-1] if t_stop is None else t_stop
    if t_stop > t[-1] * (1 + 1e-9):
        raise BenchError("the front end's recording ends at %.4g s, before %.4g s" % (t[-1], t_stop))
    n = int(math.floor(t_stop / grid + 1e-6))
    tg = np.arange(n + 1) * grid
    vp, vn, ip, in_ = (np.interp(tg, t, a) for a in arrs)
    sp = vp + rl * (ip + (vp - vn) / rsh)
    sn = vn + rl * (in_ + (vn - vp) / rsh)
    return tg, sp, sn


# ------------------------------------------------------------------ reading a vote

def crossing(t, y, level, rising=True):
    """Times at which y crosses level upward (or downward), interpolated."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if t.size < 2 or y.size != t.size or not np.all(np.isfinite(y)):
        raise BenchError("waveform missing or garbled")
    if rising:
        i = np.nonzero((y[:-1] < level) & (y[1:] >= level))[0]
    else:
        i = np.nonzero((y[:-1] > level) & (y[1:] <= level))[0]
    return t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])


def read_vote(t, cols, vdd, cancel):
    """One vote's figures from its waveforms. cols: 'int' (v(int_p) - v(int_n)), 'ck', 'q',
    and with the cancel 'x' (v(cp) - v(cn)), 'dac' (v(rp) - v(rn)), 'smp'. Returns a dict:
    q (0/1), vb (int at det_ck's rise), and with the cancel va (int at det_smp's fall), x, dac."""
    t = np.asarray(t, float)
    for k in ["int", "ck", "q"] + (["x", "dac", "smp"] if cancel else []):
        if k not in cols:
            raise BenchError("vote: no %s waveform" % k)
    ck = crossing(t, cols["ck"], vdd / 2, True)
    if ck.size != 1:
        raise BenchError("vote: %d rises of det_ck, 1 expected" % ck.size)
    tc = float(ck[0])
    if tc + SETTLE > t[-1]:
        raise BenchError("vote: the run ends before det_q settles")
    qv = float(np.interp(tc + SETTLE, t, cols["q"]))
    if 0.2 * vdd < qv < 0.8 * vdd:
        raise BenchError("vote: det_q at %.3g V %.3g s after det_ck's rise: undecided" % (qv, SETTLE))
    out = {"t_ck": tc, "q": 1 if qv >= 0.8 * vdd else 0,
           "vb": float(np.interp(tc, t, cols["int"]))}
    if cancel:
        sm = crossing(t, cols["smp"], vdd / 2, False)
        if sm.size != 1:
            raise BenchError("vote: %d falls of det_smp, 1 expected" % sm.size)
        out["va"] = float(np.interp(sm[0], t, cols["int"]))
        out["x"] = float(np.interp(tc, t, cols["x"]))
        out["dac"] = float(np.interp(tc, t, cols["dac"]))
    return out


def sar_check(trials):
    """The logic's search from its votes: trials [(code tried, q)] in order. Each step sets
    the next bit below on the code kept so far and keeps it if q = 0. Returns the code held;
    BenchError when the codes tried are not that search."""
    if len(trials) != TRIM_BITS:
        raise BenchError("%d cal votes, %d expected" % (len(trials), TRIM_BITS))
    code = 0
    for (tried, q), b in zip(trials, range(TRIM_BITS - 1, -1, -1)):
        if tried != code | (1 << b) or q not in (0, 1):
            raise BenchError("cal vote on bit %d tried code %r with q %r, not the search's %d"
                             % (b, tried, q, code | (1 << b)))
        if q == 0:
            code = tried
    return code


def bracket(votes):
    """The comparator-input bracket of the cal's votes [(x, q)]: (largest x decided 0,
    smallest x decided 1); None for a side with no vote. BenchError when the two overlap (a
    decision that does not follow its input)."""
    lo = [x for x, q in votes if q == 0]
    hi = [x for x, q in votes if q == 1]
    a = max(lo) if lo else None
    b = min(hi) if hi else None
    if a is not None and b is not None and a >= b:
        raise BenchError("cal votes overlap: %.4g mV decided 0, %.4g mV decided 1"
                         % (a * 1e3, b * 1e3))
    return a, b


def worst(values):
    """The value of largest magnitude, its sign kept; BenchError on none or a non-finite."""
    v = [float(x) for x in values]
    if not v or not all(np.isfinite(v)):
        raise BenchError("no values, or a value that is not finite")
    return max(v, key=abs)


def least_toward(values, expect):
    """The value least toward the expected sign (expect 1: the smallest; 0: the largest)."""
    v = [float(x) for x in values]
    if not v or not all(np.isfinite(v)) or expect not in (0, 1):
        raise BenchError("no values, a value that is not finite, or no expected sign")
    return min(v) if expect == 1 else max(v)


def sample_figures(s, cancel):
    """Per-sample figures from its votes. s: {"zero": [vote, ...] (cal votes in order, or the
    one zero-energy vote), "trials": [(code, q)] (cancel), "cases": {tag: (expect, vote)},
    "cmp_threshold" (present detector: det_cmp's threshold, V)}. Adds raw, cancelled, att,
    code, bracket, and per case signal / decision / wrong (all in V) and returns s."""
    cases = s["cases"]
    if not cases:
        raise BenchError("a sample with no case")
    if not cancel:
        z = s["zero"][0]
        th = s["cmp_threshold"]
        s["att"] = 1.0
        s["raw"] = z["vb"] - th
        s["cancelled"] = s["raw"]
        s["bracket"] = 0.0
        s["code"] = None
        for tag, (expect, v) in cases.items():
            s["signal_" + tag] = v["vb"] - z["vb"]
            s["decision_" + tag] = v["vb"] - th
            s["wrong_" + tag] = int(v["q"] != expect)
        return s
    code = sar_check(s["trials"])
    zero = s["zero"]
    if [v["q"] for v in zero] != [q for _, q in s["trials"]]:
        raise BenchError("the cal's decisions read from the waves differ from the loop's")
    if not ("lo" in cases and "hi" in cases):
        raise BenchError("att needs both cases")
    vlo, vhi = cases["lo"][1], cases["hi"][1]
    dd = (vlo["va"] - vlo["vb"]) - (vhi["va"] - vhi["vb"])
    if abs(dd) < 1e-5:
        raise BenchError("the two cases' VA - VB are too close for att")
    att = (vlo["x"] - vhi["x"]) / dd
    if not 0.3 < att < 1.2:
        raise BenchError("att %.3g is not a CDS's" % att)
    a, b = bracket([(v["x"], v["q"]) for v in zero])
    if a is None or b is None:
        raise BenchError("det_trim at its end (code %d): the cal's votes all decided %d"
                         % (code, 1 if a is None else 0))
    ocmp = -(a + b) / 2
    first = zero[0]
    codes = [c for c, _ in s["trials"]]
    j = int(np.argmin([abs(c - code) for c in codes]))
    dac_held = np.mean([v[1]["dac"] for v in cases.values()])
    x0 = zero[j]["x"] + (dac_held - zero[j]["dac"])
    s.update({"att": att, "code": code, "ocmp": ocmp, "bracket": (b - a) / 2 / att,
              "raw": first["vb"] + (ocmp + first["dac"]) / att,
              "cancelled": (x0 + ocmp) / att})
    for tag, (expect, v) in cases.items():
        s["signal_" + tag] = (v["x"] - x0) / att
        s["decision_" + tag] = (v["x"] + ocmp) / att
        s["wrong_" + tag] = int(v["q"] != expect)
    return s


def summary(samples, cancel):
    """The bench's figures (mV where named so) from the per-sample figures."""
    if not samples:
        raise BenchError("no samples")
    tags = sorted(samples[0]["cases"])
    for s in samples:
        if sorted(s["cases"]) != tags:
            raise BenchError("samples with different cases")
    raw = [1e3 * s["raw"] for s in samples]
    can = [1e3 * s["cancelled"] for s in samples]
    f = {"samples": len(samples), "cases": len(tags),
         "sign_errors": sum(s["wrong_" + t] for s in samples for t in tags),
         "samples_wrong": sum(1 for s in samples if any(s["wrong_" + t] for t in tags)),
         "cancel_built": 1 if cancel else 0,
         "raw_offset_mv_mean": float(np.mean(raw)),
         "raw_offset_mv_sigma": float(np.std(raw, ddof=1)) if len(raw) > 1 else 0.0,
         "raw_offset_mv_worst": worst(raw),
         "cancelled_offset_mv_mean": float(np.mean(can)),
         "cancelled_offset_mv_sigma": float(np.std(can, ddof=1)) if len(can) > 1 else 0.0,
         "cancelled_offset_mv_worst": worst(can),
         "cal_bracket_mv_max": max(1e3 * s["bracket"] for s in samples),
         "att_min": min(s["att"] for s in samples), "att_max": max(s["att"] for s in samples)}
    for t in tags:
        expect = samples[0]["cases"][t][0]
        sig = [1e3 * s["signal_" + t] for s in samples]
        dec = [1e3 * s["decision_" + t] for s in samples]
        f["case_%s_signal_mv_mean" % t] = float(np.mean(sig))
        f["case_%s_signal_mv_min" % t] = least_toward(sig, expect)
        f["case_%s_decision_mv_mean" % t] = float(np.mean(dec))
        f["case_%s_decision_mv_min" % t] = least_toward(dec, expect)
        f["case_%s_wrong" % t] = sum(s["wrong_" + t] for s in samples)
        f["case_%s_expected_q" % t] = expect
    if cancel:
        codes = [s["code"] for s in samples]
        f["trim_code_min"] = min(codes)
        f["trim_code_max"] = max(codes)
    return f


# ------------------------------------------------------------------ runs

VOTE_VECS_PRESENT = [("int", "v(int_p)-v(int_n)"), ("ck", "v(det_ck)"), ("q", "v(det_q)")]
VOTE_VECS_CANCEL = VOTE_VECS_PRESENT + [("x", "v(cp)-v(cn)"), ("dac", "v(rp)-v(rn)"),
                                        ("smp", "v(det_smp)")]


def vote_vecs(cancel):
    return VOTE_VECS_CANCEL if cancel else VOTE_VECS_PRESENT


def read_vote_file(path, vdd, cancel):
    vecs = vote_vecs(cancel)
    names, a = spice.read_wrdata(path, ncols=1 + len(vecs))
    cols = {k: spice.column(names, a, v) for k, v in vecs}
    return read_vote(a[:, 0], cols, vdd, cancel)


def run_front_end(env, tag, code, codes, t_sample, cancel, sched, os_en=0, driver_dc=False,
                  t_stop=None, names=None, cells_path=None, trim=None, extra_vecs=()):
    """One front-end run (the nominal detector, or `names` with cells_path); returns the
    wrdata names and array."""
    t_stop = sched["t_stop"] if t_stop is None else t_stop
    nsym = int(math.ceil(t_stop / UI)) + 2
    fn = env.out("fe_%s.txt" % tag)
    vecs = ["v(outp)", "v(outn)", "i(vsnp)", "i(vsnn)"] + [v for _, v in vote_vecs(cancel)] + \
        list(extra_vecs)
    lines = detector.head(env, "detector mismatch bench: front end, %s, boost code %d" % (tag, code))
    if cells_path:
        lines.append(".include %s" % cells_path)
    lines += front_lines(env, driver.symbols(nsym), code, codes, t_sample, cancel,
                         names or nominal_names(cancel), os_en=os_en, driver_dc=driver_dc,
                         sched=sched, trim=trim)
    lines += [".option method=gear maxord=2 rshunt=%g" % RSHUNT,
              ".tran 1p %gp 0 %gp" % (t_stop * 1e12, TMAX_CASE * 1e12),
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata %s %s" % (fn, " ".join(vecs)), ".endc"]
    detector.run_deck(env, "fe_%s" % tag, lines)
    return spice.read_wrdata(fn, ncols=1 + len(vecs))


def tran_lines(t_stop, tmax, indent=""):
    """A vote's transient in a .control block, run again at TMAX_RETRY when ngspice stops it
    before t_stop (echo vote_retry; a second stop fails the bench through the log)."""
    return [indent + "tran 1p %gp 0 %gp" % (t_stop * 1e12, tmax * 1e12),
            indent + "let tl = time[length(time) - 1]",
            indent + "if tl < %.9g" % (t_stop * (1 - 1e-4)),
            indent + "  echo vote_retry",
            indent + "  tran 1p %gp 0 %gp" % (t_stop * 1e12, TMAX_RETRY * 1e12),
            indent + "end"]


RETRY_MARKS = ("vote_retry", "bisect_retry", "bisect_meta")


_STOP = re.compile(r"timestep too small|tran simulation\(s\) aborted", re.IGNORECASE)
_STOP_EVENT = re.compile(r"timestep too small", re.IGNORECASE)


def check_log_with_retries(text, name):
    """spice.check_log, except that transients stopped on "timestep too small" are allowed as
    long as each has its retry mark (a vote run again, or a bisection step that stayed
    undecided: RETRY_MARKS, echoed by the .control loop). ngspice writes the two to different
    streams, so they are counted, not paired by place: more stops than marks fails, and so
    does any other fatal line."""
    lines = text.splitlines()
    stops = sum(1 for ln in lines if _STOP_EVENT.search(ln))
    marks = sum(1 for ln in lines if ln.strip().startswith(RETRY_MARKS))
    if stops > marks:
        raise SpiceError("%s: %d transients stopped, %d retried" % (name, stops, marks))
    spice.check_log("\n".join(ln for ln in lines if not _STOP.search(ln)), name)


def run_tolerant(path, workdir):
    """spice.run, with the retries of the .control loops allowed (check_log_with_retries)."""
    try:
        return spice.run(path, workdir)
    except SpiceError as e:
        log = os.path.splitext(path)[0] + ".log"
        if "exited" in str(e) or not os.path.exists(log):
            raise
        with open(log) as f:
            text = f.read()
        check_log_with_retries(text, os.path.basename(path))
        return text


def cal_trials(log, name="sample"):
    """The cal's votes from the .control loop's echoes ("calvote BIT Q", bit 7 first): [(code
    tried, q)], each code the bit set on the code kept so far. BenchError when the echoes are
    not eight votes of bits 7 .. 0 with q 0 or 1."""
    lv = [ln.split() for ln in log.splitlines() if ln.startswith("calvote ")]
    if len(lv) != TRIM_BITS or any(len(f) != 3 for f in lv):
        raise BenchError("%s: %d cal votes in the log, %d expected" % (name, len(lv), TRIM_BITS))
    code, trials = 0, []
    for (_, bit_s, q_s), want in zip(lv, range(TRIM_BITS - 1, -1, -1)):
        try:
            b, q = int(bit_s), int(q_s)
        except ValueError:
            raise BenchError("%s: cal vote %r garbled" % (name, " ".join([bit_s, q_s])))
        if b != want or q not in (0, 1):
            raise BenchError("%s: cal vote on bit %d (q %d), bit %d expected" % (name, b, q, want))
        trials.append((code | (1 << b), q))
        if q == 0:
            code |= 1 << b
    return trials


def sample_deck(env, name, cells_path, det_names, cancel, sched, rl, rsh, zero_dc, waves,
                cmp_name=None):
    """One sample's deck: the replay network with DC (zero band energy) and the cases'
    waves selected by DC sources into one B source a side, a nominal os_short across the
    outputs, the sample's detector, rx_bias nominal, and the .control loop: the cal (cancel:
    the 8-step search; present: one zero-energy vote and the det_cmp threshold bisection),
    then one vote a case."""
    vdd = env.vdd
    tags = list(waves)
    L = detector.head(env, "detector mismatch bench: sample %s" % name)
    L.append(".include %s" % cells_path)
    L += ["Vdd vdd 0 {vdd}",
          "* reference current: 20 uA pushed into iref, 1 Mohm across the source; rx_bias nominal",
          "Iref 0 iref 20u", "Riref iref 0 1meg",
          "Xbias iref vbn vtt vdd 0 rx_bias"]
    L.append("* replay selection: one DC source a wave, 0 or 1")
    sel = ["zero"] + tags
    for s in sel:
        L.append("Vsel_%s sel_%s 0 %d" % (s, s, 1 if s == "zero" else 0))
    for side, k in (("p", 0), ("n", 1)):
        terms = ["v(sel_zero)*%.9g" % zero_dc[k]]
        for tg in tags:
            t, sp, sn = waves[tg]
            pts = list(zip(t, sp if k == 0 else sn))
            body = ",\n+ ".join(", ".join("%.2fp, %.7g" % (round(tt * 1e14) / 100.0, v)
                                          for tt, v in pts[i:i + 6]) for i in range(0, len(pts), 6))
            terms.append("v(sel_%s)*pwl(TIME,\n+ %s)" % (tg, body))
        L.append("Bsrc%s src%s 0 V = %s" % (side, side, " +\n+ ".join(terms)))
    L += ["Rrlp srcp outp {%g*res_scale}" % rl, "Rrln srcn outn {%g*res_scale}" % rl,
          "Rrsh outp outn {%g*res_scale}" % rsh,
          "* os_short across the CTLE outputs as in the lane: on for the cal (os_en = 1), off after",
          "Vos_en os_en_s 0 %g" % vdd, "Ros_en os_en_s os_en 1k",
          "Xos outp outn os_en vdd 0 os_short"]
    L += detector_lines(det_names, cancel)
    L += control_lines(vdd, cancel, sched, trim=0 if cancel else None)
    L += tick_source(tick_times(sched, cancel))
    vecs = " ".join(v for _, v in vote_vecs(cancel))
    C = [".option method=gear maxord=2 rshunt=%g" % RSHUNT, ".control", "set wr_singlescale",
         "set wr_vecnames"]
    if cancel:
        C += ["foreach bit %s" % " ".join(str(b) for b in range(TRIM_BITS - 1, -1, -1)),
              "  alter vdet_t$bit dc = %g" % vdd] + tran_lines(sched["t_stop"], TMAX_ZERO, "  ") + [
              "  wrdata %s %s" % (env.out("%s_cal$bit" % name), vecs),
              "  let qv = v(det_q)[length(time) - 1]",
              "  if qv > %g" % (vdd / 2),
              "    alter vdet_t$bit dc = 0",
              "    echo calvote $bit 1",
              "  else",
              "    echo calvote $bit 0",
              "  end",
              "  destroy all",
              "end"]
    else:
        C += tran_lines(sched["t_stop"], TMAX_ZERO) + [
              "wrdata %s %s" % (env.out("%s_zero" % name), vecs),
              "let n = length(time) - 1",
              "let cm = (v(int_p)[n] + v(int_n)[n]) / 2",
              "alter vbcm dc = $&cm",
              "destroy all",
              "let lo = %g" % -BISECT_SPAN, "let hi = %g" % BISECT_SPAN,
              "let k = 0",
              "while k < %d" % N_BISECT,
              "  let mid = (lo + hi) / 2",
              "  let half = mid / 2",
              "  alter vbdp dc = $&half",
              "  let nhalf = -half",
              "  alter vbdn dc = $&nhalf",
              "  tran 1p 1n 0 %gp" % (TMAX_BISECT * 1e12),
              "  let tl = time[length(time) - 1]",
              "  if tl < 0.999n",
              "    echo bisect_retry $&k $&mid",
              "    tran 1p 1n 0 %gp" % (TMAX_RETRY_BISECT * 1e12),
              "    let tl = time[length(time) - 1]",
              "  end",
              "  let qv = v(bq)[length(time) - 1]",
              "  if tl < 0.999n",
              "    echo bisect_meta $&k $&mid",
              "    let lo = mid",
              "    let hi = mid",
              "    break",
              "  end",
              "  if qv > %g" % (vdd / 2),
              "    let hi = mid",
              "  else",
              "    let lo = mid",
              "  end",
              "  echo bisect $&k $&mid $&qv",
              "  destroy all",
              "  let k = k + 1",
              "end",
              "let th = (lo + hi) / 2",
              "echo cmp_threshold $&th"]
    C += ["alter vos_en dc = 0", "alter vsel_zero dc = 0"]
    prev = None
    for tg in tags:
        if prev:
            C.append("alter vsel_%s dc = 0" % prev)
        C += ["alter vsel_%s dc = 1" % tg] + tran_lines(sched["t_stop"], TMAX_CASE) + [
              "wrdata %s %s" % (env.out("%s_case_%s" % (name, tg)), vecs), "destroy all"]
        prev = tg
    C.append(".endc")
    if not cancel:
        # det_cmp's threshold: a copy of the sample's det_cmp through 50 kohm and 200 fF a side
        # (the integrator's output) at the integrator's common mode; det_ck_b rises at 0.5 ns
        L += ["* det_cmp threshold copy (the sample's own det_cmp)",
              "Vbcm bcm 0 %g" % (vdd - 0.25),
              "Vbdp bsp bcm 0", "Vbdn bsn bcm 0",
              "Rbp bsp bip {50k*res_scale}", "Rbn bsn bin {50k*res_scale}",
              "Cbp bip 0 {200f*cap_scale}", "Cbn bin 0 {200f*cap_scale}",
              "Xbcmp bip bin bck bq bqb vdd_det 0 %s" % cmp_name,
              "Cbq bq 0 1f",
              "Vbck bck_s 0 PWL(0 0 487.5p 0 512.5p %g)" % vdd, "Rbck bck_s bck 50"]
    path = write_deck(env, name, L + C)
    return path


def run_sample(env, name, seed, netlist_text, cancel, sched, rl, rsh, zero_dc, waves, expects):
    """One sample: its seeded cells, its deck, its run; returns the sample's dict."""
    text, det_names, _ = seeded_detector(netlist_text, name, seed, cancel)
    cells = env.out("cells_%s.sp" % name)
    with open(cells, "w") as f:
        f.write("* seeded detector cells of sample %s (seed %d)\n%s\n" % (name, seed, text))
    path = sample_deck(env, name, cells, det_names, cancel, sched, rl, rsh, zero_dc, waves,
                       cmp_name=det_names["cmp"])
    c0 = time.time()
    log = run_tolerant(path, env.dir)
    s = {"name": name, "seed": seed, "wall": time.time() - c0, "cases": {}}
    if cancel:
        s["trials"] = cal_trials(log, name)
        s["zero"] = [read_vote_file(env.out("%s_cal%d" % (name, b)), env.vdd, True)
                     for b in range(TRIM_BITS - 1, -1, -1)]
    else:
        th = [ln.split() for ln in log.splitlines() if ln.startswith("cmp_threshold ")]
        if len(th) != 1:
            raise BenchError("sample %s: no det_cmp threshold in the log" % name)
        bis = [ln for ln in log.splitlines() if ln.startswith("bisect ")]
        meta = [ln for ln in log.splitlines() if ln.startswith("bisect_meta")]
        if len(bis) + len(meta) != N_BISECT and not (meta and len(bis) < N_BISECT):
            raise BenchError("sample %s: %d bisection steps" % (name, len(bis)))
        s["bisect_meta"] = len(meta)
        qs = [float(ln.split()[3]) for ln in bis]
        if any(0.2 * env.vdd < q < 0.8 * env.vdd for q in qs):
            raise BenchError("sample %s: det_cmp copy undecided in the bisection" % name)
        s["cmp_threshold"] = float(th[0][1])
        if abs(s["cmp_threshold"]) > BISECT_SPAN * (1 - 1.0 / 2 ** (N_BISECT - 1)):
            raise BenchError("sample %s: det_cmp threshold beyond +-%g mV" % (name, BISECT_SPAN * 1e3))
        s["zero"] = [read_vote_file(env.out("%s_zero" % name), env.vdd, False)]
    for tg in waves:
        s["cases"][tg] = (expects[tg], read_vote_file(env.out("%s_case_%s" % (name, tg)), env.vdd, cancel))
    return sample_figures(s, cancel)


# ------------------------------------------------------------------ main

def main(env, args):
    say, note = env.say, env.note
    cpu0 = children_cpu()
    parts = {}
    try:
        with open(env.netlist) as f:
            netlist_text = f.read()
        cancel = has_cancel(netlist_text)
        rl, rsh = ctle_output_network(netlist_text)
        note("cancel blocks (det_chop, det_cds, det_dac) in the netlist: %s" % ("yes" if cancel else
             "no: the present detector, no trim, one window (the detector bench's timing)"))
        note("replay network: RL %g ohm x res_scale a side, Rsh %g ohm across: %.0f ohm a side "
             "for the difference, %.0f for the common mode (at res_scale 1)"
             % (rl, rsh, 1 / (1 / rl + 2 / rsh), rl))
        res_scale = _param(env.header, "res_scale")
        rl_s, rsh_s = rl * res_scale, rsh * res_scale

        # 1. the detector bench's block figures and the model's best code
        c = children_cpu()
        fig = detector.block_figures(env)
        f, hs = detector.ac_codes(env)
        design_best, res = detector.best_code_design(f, hs)
        parts["cpu_blocks_ac_s"] = children_cpu() - c
        c = children_cpu()
        if args.best_code is not None:
            note("STAND-IN for the model's best code: given on the command line (--best-code)")
            best = args.best_code
            say("best_code_source", 2, "%d")
        elif args.best == "model":
            best, _ = detector.best_code_model(env, fig)
            say("best_code_source", detector.BEST_MODEL, "%d")
        else:
            note("STAND-IN for the model's best code: the lane's ac design calculation (--best design)")
            best = design_best
            say("best_code_source", detector.BEST_STAND_IN, "%d")
        parts["cpu_best_code_s"] = children_cpu() - c
        say("best_code", best, "%d")
        r = res[best]
        outer_mv = r["cursor"] * 1e3
        codes = {"hi": dac_code(2 / 3 * outer_mv), "mid": dac_code(0.0), "lo": dac_code(-2 / 3 * outer_mv)}
        cases = detector.cases_for(best)
        if not cases:
            raise BenchError("no case inside 0..7")
        sched = vote_schedule(cancel)

        # 2. the front end: the zero-energy operating point (os_en = 1) and each case
        c = children_cpu()
        names_fe, a = run_front_end(env, "zero_op", best, codes, r["t_cursor"], cancel, sched,
                                    os_en=1, driver_dc=True, t_stop=20e-12)
        cols = {k: spice.column(names_fe, a, k) for k in ("v(outp)", "v(outn)", "i(vsnp)", "i(vsnn)")}
        vp, vn, ip, in_ = (float(cols[k][0]) for k in ("v(outp)", "v(outn)", "i(vsnp)", "i(vsnn)"))
        zero_dc = (vp + rl_s * (ip + (vp - vn) / rsh_s), vn + rl_s * (in_ + (vn - vp) / rsh_s))
        note("zero band energy: CTLE outputs %.4f / %.4f V with os_en = 1 (difference %.3g uV)"
             % (vp, vn, (vp - vn) * 1e6))
        waves, expects, fe_votes = {}, {}, {}
        jobs = max(1, min(2, JOBS))
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
            futs = {tag: ex.submit(run_front_end, env, tag, code, codes, r["t_cursor"], cancel, sched)
                    for tag, code, _ in cases}
            runs = {tag: fu.result() for tag, fu in futs.items()}
        for tag, code, expect in cases:
            names_fe, a = runs[tag]
            col = lambda k: spice.column(names_fe, a, k)
            waves[tag] = source_wave(a[:, 0], col("v(outp)"), col("v(outn)"), col("i(vsnp)"),
                                     col("i(vsnn)"), rl_s, rsh_s, t_stop=sched["t_stop"])
            expects[tag] = expect
            vv = {k: col(v) for k, v in vote_vecs(cancel)}
            fe_votes[tag] = read_vote(a[:, 0], vv, env.vdd, cancel)
            say("case_%s_code" % tag, code, "%d")
            say("case_%s_nominal_int_mv" % tag, fe_votes[tag]["vb"] * 1e3)
            say("case_%s_nominal_q" % tag, fe_votes[tag]["q"], "%d")
        parts["cpu_front_end_s"] = children_cpu() - c

        # 3. the samples
        c = children_cpu()
        seeds = SEEDS[:args.samples]
        samples = []
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
            futs = [ex.submit(run_sample, env, n, sd, netlist_text, cancel, sched, rl, rsh,
                              zero_dc, waves, expects) for n, sd in seeds]
            for fu in futs:
                s = fu.result()
                samples.append(s)
                note("sample %s (seed %d): raw %+.2f mV, cancelled %+.3f mV, att %.3f, code %s; %s (%.0f s)"
                     % (s["name"], s["seed"], 1e3 * s["raw"], 1e3 * s["cancelled"], s["att"],
                        s["code"], ", ".join("%s %+.3f mV q=%d%s" % (
                            t, 1e3 * s["decision_" + t], s["cases"][t][1]["q"],
                            " WRONG" if s["wrong_" + t] else "") for t in sorted(s["cases"])),
                        s["wall"]))
        parts["cpu_samples_s"] = children_cpu() - c

        # 4. the check of the replay: the whole deck with the first sample's detector
        if not args.no_check:
            c = children_cpu()
            s0 = samples[0]
            tag = "lo" if "lo" in waves else sorted(waves)[0]
            text, det_names, _ = seeded_detector(netlist_text, s0["name"], s0["seed"], cancel)
            cells = env.out("cells_%s.sp" % s0["name"])
            names_fe, a = run_front_end(env, "check_%s_%s" % (s0["name"], tag), dict(
                (t, cd) for t, cd, _ in cases)[tag], codes, r["t_cursor"], cancel, sched,
                names=det_names, cells_path=cells, trim=s0["code"])
            vv = {k: spice.column(names_fe, a, v) for k, v in vote_vecs(cancel)}
            whole = read_vote(a[:, 0], vv, env.vdd, cancel)
            rep = s0["cases"][tag][1]
            say("check_sample", int(s0["name"][1:]), "%d")
            say("check_int_replay_mv", rep["vb"] * 1e3)
            say("check_int_whole_mv", whole["vb"] * 1e3)
            say("check_int_diff_mv", (rep["vb"] - whole["vb"]) * 1e3)
            if cancel:
                say("check_cmp_in_replay_mv", rep["x"] * 1e3)
                say("check_cmp_in_whole_mv", whole["x"] * 1e3)
                say("check_cmp_in_diff_mv", (rep["x"] - whole["x"]) * 1e3)
                say("check_va_diff_mv", (rep["va"] - whole["va"]) * 1e3)
            say("check_q_replay", rep["q"], "%d")
            say("check_q_whole", whole["q"], "%d")
            parts["cpu_check_s"] = children_cpu() - c

        figs = summary(samples, cancel)
        for k, v in figs.items():
            say(k, v, "%d" if isinstance(v, int) else "%.6g")
        for k, v in parts.items():
            say(k, v, "%.1f")
        total = children_cpu() - cpu0
        say("detector_mismatch_cpu_s", total, "%.1f")
        say("cpu_budget_s", CPU_BUDGET_S, "%.0f")
        say("cpu_over_budget", 1 if total > CPU_BUDGET_S else 0, "%d")
    except (SpiceError, ValueError, BenchError) as e:
        print("detector_mismatch: %s" % e, flush=True)
        return 1
    return 0


def _param(header, name):
    with open(header) as f:
        text = f.read()
    m = re.search(r"^\s*\.param\s+%s\s*=\s*([-+0-9.eE]+)" % re.escape(name), text, re.MULTILINE)
    if not m:
        raise BenchError("the corner header sets no %s" % name)
    return float(m.group(1))
