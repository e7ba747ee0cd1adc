"""Runs of the lane's benches and the measurements of what they wrote: the channel's
loss, the driver's swing, the ac design calculation of the boost code, the whole-lane
transient, and from a transient the clock buffers' delays, the slicers' clock-to-q delay,
the demux's symbols, the eyes at the slicer inputs and the energy of each supply group.
Also the run plan: the lengths of the runs, the settling and the windows of the
measurements, taken from the channel's measured delay.

Each function raises SpiceError when a simulation fails and ValueError when a measurement
cannot be made; none returns a guess.
"""
import math
import os
import time

import numpy as np

from . import driver, measure, spice
from .decks import (BIAS_SOURCE, CLOCKS, F_NYQ, GROUPS, SLICERS, UI, boost_ac_control,
                    deck_head, lane_probes, lane_sources, run_deck, static_timing)
from .spice import SpiceError

# ------------------------------------------------------------------ run plan

# The bench's counts are set for a lane whose symbol 0 reaches its eye centre at the
# slicers within REF_IN_FLIGHT unit intervals of being sent (the project's channel: about
# 3.5 UI). A channel with a longer delay adds the symbols in flight beyond that to each run,
# to the settling and to the alignment's search, so that the same symbols are seen.
REF_IN_FLIGHT = 4
SETTLE_SYMBOLS = 16        # symbols sent before the first one compared
PRE_SYMBOLS = 16           # symbols of the timing run, for a delay within REF_IN_FLIGHT
EYE_TAIL = 4               # symbols at the end of a run left out of the eyes
ALIGN_SPAN = 64            # offsets tried by the alignment, for a delay within REF_IN_FLIGHT
MIN_COMPARED = 127         # symbols compared at least (the lane_symbols row's bar)
MIN_COMPARED_SHORT = 16    # ... in a run too short for MIN_COMPARED
DEMUX_SLACK = 24           # symbols after settling that the demux's latency may hide (3 words)


def in_flight(t_c):
    """Symbols in flight: unit intervals from sending symbol 0 to a quarter UI past its eye
    centre at the slicers, t_c, rounded up."""
    t_c = float(t_c)
    if not math.isfinite(t_c) or t_c <= 0:
        raise ValueError("the eye centre's time must be positive, got %r s" % t_c)
    return int(math.ceil((t_c + UI / 4) / UI - 1e-9))


def run_plan(t_c, symbols, pre_symbols=PRE_SYMBOLS, settle=SETTLE_SYMBOLS):
    """Lengths and windows of the lane's runs for a lane whose symbol 0 has its eye centre at
    the slicers at t_c (from the design calculation's pulse response, channel delay
    included). `symbols` and `pre_symbols` are the whole run's and the timing run's symbols
    for a delay within REF_IN_FLIGHT; a longer delay adds its extra symbols in flight."""
    if symbols < settle + 8 or pre_symbols < 8:
        raise ValueError("too few symbols: %d in the run (settling %d), %d in the timing run"
                         % (symbols, settle, pre_symbols))
    n = in_flight(t_c)
    extra = max(0, n - REF_IN_FLIGHT)
    sent = symbols + extra
    return {
        "t_c": t_c, "in_flight": n, "extra": extra,
        "pre_sent": pre_symbols + extra,            # timing run
        "sent": sent,                               # whole run
        "first_compared": settle,                   # index of the first sent symbol compared
        "settle_time": (settle + extra) * UI,       # demux decoded and energy taken from here
        "eye_k0": settle,                           # symbols of the eyes: k0 <= k < k1
        "eye_k1": sent - max(EYE_TAIL, n),
        "eye_search": (t_c - UI / 2, t_c + UI / 2),  # symbol 0's cursor searched in one UI
        "align_span": ALIGN_SPAN + extra,
        "min_compared": min(MIN_COMPARED, max(MIN_COMPARED_SHORT,
                                              symbols - settle - DEMUX_SLACK)),
    }


def timing_rises(t_rise0, n_sent, first=2):
    """ck10 rises at the slicers in a timing run of n_sent symbols: t_rise0 + k UI for
    first <= k < n_sent - 1 (t_rise0: the rise that samples symbol 0). Rises near or past
    the run's end find no slicer transition and so count for nothing."""
    return [t_rise0 + k * UI for k in range(first, n_sent - 1)]


# ------------------------------------------------------------------ 1. channel loss

def channel_loss(env):
    """Loss at 5 GHz (dB) of the channel between matched 50 ohm a side terminations."""
    out = env.out("channel_ac.txt")
    lines = deck_head(env, "channel loss between matched terminations", lane=False) + [
        "Vsp sp 0 dc 0 ac 0.5",
        "Vsn sn 0 dc 0 ac -0.5",
        "Rsp sp inp 50",
        "Rsn sn inn 50",
        "Xch inp inn outp outn 0 channel",
        "Rlp outp 0 50",
        "Rln outn 0 50",
        ".ac lin 11 4.5e9 5.5e9",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "run",
        "let s21 = 2*(v(outp)-v(outn))",
        "wrdata %s mag(s21)" % out,
        ".endc",
    ]
    run_deck(env, "channel_ac", lines)
    names, a = spice.read_wrdata(out, ncols=2)
    f, mag = a[:, 0], a[:, 1]
    if not (f[0] <= F_NYQ <= f[-1]):
        raise SpiceError("channel ac does not reach 5 GHz")
    return -20 * np.log10(np.interp(F_NYQ, f, mag))


# ------------------------------------------------------------------ 2. driver swing

def driver_swing(env, syms):
    """Peak-to-peak differential swing (mV) of the driver into a matched 100 ohm load."""
    out = env.out("driver_tran.txt")
    lines = deck_head(env, "bench driver into a matched 100 ohm load", lane=False, channel=False) + [
        driver.netlist(syms, "txp", "txn"),
        "Rload txp txn 100",
        ".tran 1p %gp" % (len(syms) * UI * 1e12),
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "run",
        "wrdata %s v(txp)-v(txn)" % out,
        ".endc",
    ]
    run_deck(env, "driver_tran", lines)
    names, a = spice.read_wrdata(out, ncols=2)
    v = a[:, 1]
    return (v.max() - v.min()) * 1e3


# ------------------------------------------------------------------ 3. boost code

def boost_design(env, syms, codes=None):
    """Peak-distortion eye at the slicer inputs for each boost code of `codes` (default all
    8), from an ac run of the driver, channel and whole lane (clocks held low, so the
    slicers are in reset and load the CTLE as they do between evaluations). A list of 8,
    one dict a code run (None for a code not run): eye (best phase), t_best, and where the
    eye opens t_cursor (its centre in time: symbol 0's, channel included), cursor,
    eye_at_centre, open_ps. Each code's ac has its own operating point, so a code's
    figures do not depend on which other codes the run holds (each code alone against the
    8-code run at ss and ff: the same response to the last digit written,
    docs/sweeps/lane_boost_ac_one_code.txt)."""
    codes = list(range(8)) if codes is None else sorted(set(int(c) for c in codes))
    if not codes or not all(0 <= c < 8 for c in codes):
        raise ValueError("boost codes must be among 0..7, got %r" % (codes,))
    out = env.out("boost_ac_%d.txt")
    ctrl = boost_ac_control(env.vdd, out, "v(xlane.outp)-v(xlane.outn)", 50e6, 32e9, codes)
    statics = lane_sources(env, syms[:4], static_timing(), {s: 64 for s in SLICERS}, 0, ac=True)
    # rshunt 1 Gohm from every node (under 1 nA at vdd): with every clock held low the demux's
    # dynamic latches and the detector's comparator leave nodes that only leakage sets, and at
    # 1 Tohm the operating point failed at some codes (docs/failures/lane-ac-operating-point.md)
    lines = deck_head(env, "boost code design: ac of driver, channel and whole lane") + statics + \
        [".option rshunt=1e9"] + ctrl
    run_deck(env, "boost_ac", lines)
    results = [None] * 8
    for code in codes:
        names, a = spice.read_wrdata(out % code, ncols=3)
        results[code] = pulse_design(a[:, 0], a[:, 1] + 1j * a[:, 2])
    return results


def pulse_design(f, h):
    """Peak-distortion figures of one response h(f) on a uniform grid from one step."""
    t, y = measure.pulse_response(f, h, UI, driver.SWING_PPD, driver.RAMP)
    ts, eyes, curs = measure.peak_distortion_profile(t, y, UI)
    ib = int(np.argmax(eyes))
    r = {"eye": float(eyes[ib]), "t_best": float(ts[ib])}
    if eyes[ib] > 0:
        # sample at the eye centre in time: the middle of the open run of phases
        c, t0, t1 = measure.eye_centre(ts, eyes)
        ic = int(np.argmin(np.abs(ts - c)))
        r.update({"t_cursor": float(ts[ic]), "cursor": float(curs[ic]),
                  "eye_at_centre": float(eyes[ic]), "open_ps": (t1 - t0) * 1e12})
    return r


# ------------------------------------------------------------------ the lane transient

# Largest step of the lane's transients. The bench sources are B sources that set no
# breakpoints (decks.lane_sources with tstop), so the step is this ceiling nearly
# everywhere; 2 ps against the earlier 1 ps with a breakpoint at every edge's corners gave
# the same decisions and eyes within 0.3 mV at tt (docs/sweeps/lane_cpu_settings_tt.txt).
TRAN_TMAX = 2e-12
# Transient options: second-order Gear (trapezoidal rings on the stiff 50 ohm clock
# inputs); rshunt (1 Tohm from every node, under a pA) lets the operating point converge
# with the demux's dynamic latches; the default sparse solver (KLU stopped the timing run
# with "timestep too small": docs/failures/lane-klu-timestep.md).
TRAN_OPTIONS = "method=gear maxord=2 rshunt=1e12"


def run_lane(env, name, syms, timing, codes, boost, tstep=1e-12, tmax=TRAN_TMAX):
    """Transient of driver, channel and whole lane over the symbols sent; the probes of
    decks.lane_probes by name, with "time", and the run's wall time. tstep: the print step;
    tmax: the largest step."""
    tstop = len(syms) * UI
    vecs, names = lane_probes()
    files = []
    ctrl = [".control", "set wr_singlescale", "set wr_vecnames", "run"]
    # one file a group of vectors keeps lines short
    for i in range(0, len(vecs), 8):
        fn = env.out("%s_%02d.txt" % (name, i // 8))
        files.append((fn, names[i:i + 8]))
        ctrl.append("wrdata %s %s" % (fn, " ".join(vecs[i:i + 8])))
    ctrl.append(".endc")
    lines = deck_head(env, "whole lane: PRBS7 PAM4 through the channel into rx_lane") + \
        lane_sources(env, syms, timing, codes, boost, tstop=tstop) + [
        ".option " + TRAN_OPTIONS,
        ".tran %gp %gp 0 %gp" % (tstep * 1e12, tstop * 1e12, tmax * 1e12),
        ] + ctrl
    t0 = time.time()
    run_deck(env, name, lines)
    wall = time.time() - t0
    return read_groups(files), wall


def read_groups(files):
    """Vectors of several wrdata files of one run, by name; all on one time scale."""
    data = {}
    t = None
    for fn, nm in files:
        names_in, a = spice.read_wrdata(fn, ncols=1 + len(nm))
        if t is None:
            t = a[:, 0]
        elif a.shape[0] != t.size or np.any(a[:, 0] != t):
            raise SpiceError("%s has another time scale" % fn)
        for j, n in enumerate(nm):
            data[n] = a[:, 1 + j]
    data["time"] = t
    return data


# ------------------------------------------------------------------ measurements of a run

def clock_delays(d, vdd, t_from):
    """Delay of each clock buffer: its output's crossing of vdd/2 after the bench clock's
    own crossing, median over the edges after t_from."""
    out = {}
    for c in CLOCKS:
        t = d["time"]
        sel = t >= t_from
        a = measure.transitions(t[sel], d[c + "_bench"][sel], vdd / 2)
        b = measure.transitions(t[sel], d[c + "_buf"][sel], vdd / 2)
        if a.size < 2 or b.size < 2:
            raise ValueError("clock %s has too few edges to time its buffer" % c)
        dl = []
        for ta in a:
            later = b[b > ta]
            if later.size:
                dl.append(later[0] - ta)
        if not dl:
            raise ValueError("clock %s: no buffer edge follows a bench edge" % c)
        # rising and falling both counted; median of the nearest following edge
        out[c] = float(np.median(dl))
    return out


def slicer_cq(d, vdd, t_ck_rises):
    """Median delay from a ck10 rise at the slicers to the next transition of a slicer q."""
    dl = []
    for s in SLICERS:
        tr = measure.transitions(d["time"], d[s + "_slicer_q"], vdd / 2)
        for tc in t_ck_rises:
            later = tr[(tr > tc) & (tr < tc + UI)]
            if later.size:
                dl.append(later[0] - tc)
    if len(dl) < 5:
        raise ValueError("the slicers' outputs did not switch: no clock-to-q delay")
    return float(np.median(dl))


def decode_demux(d, vdd, t_from, tstop):
    """Symbols from the 24 demux outputs: one sample a word, at the phase farthest from
    every output transition; q0 is the earliest symbol of each word."""
    t = d["time"]
    period = 8 * UI
    trs = []
    for s in SLICERS:
        for j in range(8):
            trs.extend(measure.transitions(t, d["%s_q%d" % (s, j)], vdd / 2).tolist())
    trs = [x for x in trs if x > t_from]
    ph = measure.quiet_phase(trs, period)
    times = np.arange(ph + np.ceil((t_from - ph) / period) * period, tstop - period / 4, period)
    if times.size == 0:
        raise ValueError("no whole word between %.4g s and %.4g s to decode" % (t_from, tstop))
    bits = {}
    marginal = 0
    for s in SLICERS:
        for j in range(8):
            b, m = measure.sample_digital(t, d["%s_q%d" % (s, j)], times, vdd)
            bits[(s, j)] = b
            marginal += m
    rx, bubbles = [], 0
    for w in range(times.size):
        for j in range(8):
            lvl, ok = measure.thermometer(bits[("hi", j)][w], bits[("mid", j)][w], bits[("lo", j)][w])
            rx.append(lvl)
            bubbles += 0 if ok else 1
    return rx, times, marginal, bubbles


def align_demux(rx, times, syms, plan):
    """Offset, errors and count compared of the decoded symbols against those sent. rx[i]
    is sent symbol i + off; the first word sampled at times[0] cannot hold a symbol sent
    later than times[0], nor one sent more than plan["align_span"] symbols before."""
    k_last = int(times[0] / UI)
    return measure.align(rx, syms, range(k_last, k_last - plan["align_span"], -1),
                         first_tx=plan["first_compared"], min_compared=plan["min_compared"])


def eyes(d, syms, k0, k1, search):
    """The three eyes at the slicer inputs over symbols k0 <= k < k1; symbol 0's cursor
    searched within `search` (s)."""
    t, v = d["time"], d["slicer_in"]
    tu, vu = measure.resample(t, v, 0.25e-12)
    dly = measure.symbol_timing(tu, vu, syms, UI, k0, k1, search)
    ph, h = measure.eye_profiles(tu, vu, syms, UI, dly, k0, k1, nphase=100)
    ey = measure.eye_metrics(ph, h, UI)
    w = measure.worst_eye(ey)
    # eye centre: the phase at which the smallest of the three eyes is highest
    p, _ = measure.best_phase(ph, h)
    centre = dly + p
    med = measure.level_medians(tu, vu, syms, UI, centre, k0, k1)
    return ey, w, centre, med, (tu, vu, dly, ph, h)


def energy(d, vdd, t0, t1):
    """Energy per bit of each group between t0 and t1. Each group's sense source inside
    rx_lane runs from vdd (its + node) to the group's rail, so ngspice reports the group's
    draw as a positive current through it: the source that delivers it is seen negated."""
    bits = 2 * (t1 - t0) / UI
    out = {}
    for g in GROUPS + [BIAS_SOURCE]:
        out[g] = measure.energy_per_bit(d["time"], -np.asarray(d["i_" + g]), vdd, t0, t1, bits)
    return out


def cpu_per_bit(cpu_s, symbols):
    """CPU seconds over the bits of `symbols` PAM4 symbols (two bits each)."""
    if symbols <= 0 or not math.isfinite(cpu_s) or cpu_s < 0:
        raise ValueError("CPU per bit needs symbols > 0 and a CPU time >= 0")
    return cpu_s / (2.0 * symbols)


def eye_plot(path, tu, vu, syms, t_sample, k0, k1, corner, run):
    """Two unit intervals of the slicer input around each sampling instant t_sample + k UI."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=90)
    for k in range(k0, k1):
        a = t_sample + (k - 1) * UI
        sel = (tu >= a) & (tu <= a + 2 * UI)
        ax.plot((tu[sel] - a) * 1e12 - UI * 1e12, vu[sel] * 1e3, lw=0.5, color="tab:blue", alpha=0.5)
    ax.axvline(0, color="k", lw=0.6, ls="--")
    ax.set_xlabel("time from the sampling instant, ck10 rising at the slicers (ps)")
    ax.set_ylabel("slicer input, differential (mV)")
    ax.set_title("Eye at the slicer inputs, %s corner (transistors, whole lane)" % corner, fontsize=9)
    ax.text(0.01, 0.01, run, transform=ax.transAxes, fontsize=6)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
