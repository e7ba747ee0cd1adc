"""The lane bench: PRBS7 PAM4 at 10 GBd through the project's channel into the whole
transistor lane (rx_lane), at the corner that the sign-off command gives.

Run by the sign-off command as a command bench (`python3 -m notar.lane`), which sets
SIGNOFF_HEADER (models, temperature, corner parameters), SIGNOFF_NETLIST (the leaf
cells), SIGNOFF_DIR (the run folder), SIGNOFF_VDD and SIGNOFF_CORNER. Each step writes
its own deck from those files and the levels above (circuits/demux8.sp,
circuits/rx_lane.sp), the channel (channel/channel.sp) and the driver (notar/driver.py):

 1. ac of the channel between matched 50 ohm a side terminations: channel_loss_db at 5 GHz.
 2. transient of the driver into a matched 100 ohm load: driver_swing_mvppd.
 3. boost code, a design calculation: ac of driver, channel and the whole lane (clocks
    held low) at each of the 8 codes; the pulse response of each (inverse FFT of the
    response times the spectrum of one symbol) gives the worst-case PAM4 eye by peak
    distortion at each sampling phase. Each code's eye centre in time is the middle of
    the phases at which its calculated eye is open; the code whose eye is highest at its
    own centre is used, and that centre is the sampling instant.
    Until the logic trains the boost, this calculation stands in for it.
 4. a short transient of the whole lane (16 symbols) from which the script measures each
    clock buffer's delay and the slicers' clock-to-q delay with their real loads.
 5. thresholds, a design calculation: the upper and lower thresholds at two thirds of
    the calculated outer level at the sampling instant (the rule that the threshold
    training will apply), the middle one at 0 mV, each rounded to the DAC law of
    (2k - 127) mV for code k.
 6. the clocks: ck10 rises at the slicers at the calculated eye centre; ck5 rises at the
    demux's first flops at the middle of the slicers' output bit; the slower clocks follow
    as circuits/demux8.sp states. All are bench square waves with 15 ps edges behind
    50 ohm, each into its own clk_buf inside rx_lane.
 7. the transient of the whole lane over the symbols asked for, then: the 24 demux outputs
    sampled once a word, thermometer-decoded to symbols and aligned with those sent
    (symbol_errors, symbols_compared after settling); the three eyes at the slicer inputs
    (eye_height_mv, eye_width_ui: the smallest of the three); energy per bit of the CTLE,
    slicers, DACs, demux and clock buffers, each group from its own supply sense source.

It exits non-zero when a simulation fails or a measurement cannot be made.
"""
import argparse
import json
import os
import resource
import sys
import time

import numpy as np

from . import driver, measure, spice
from .spice import SpiceError

UI = driver.UI
F_NYQ = 5e9
# What each energy group's sense source inside rx_lane is called.
GROUPS = ["ctle", "slc", "dac", "dmx", "ck"]
GROUP_NAMES = {"ctle": "CTLE", "slc": "slicers", "dac": "threshold DACs", "dmx": "demux",
               "ck": "clock buffers"}
BIAS_SOURCE = "bias"
SLICERS = ["hi", "mid", "lo"]
CLOCKS = ["ck10", "ck5", "ck5b", "ck2g5", "ck2g5b", "ck1g25", "ck1g25b"]
# Settling before symbols are compared, and words skipped at the start of the demux.
SETTLE_SYMBOLS = 16
DAC_STEP_MV = 2.0
DAC_CODES = 128


def dac_code(threshold_mv):
    """DAC code whose nominal threshold (2k - 127) mV is nearest `threshold_mv`."""
    k = int(round((threshold_mv + 127.0) / DAC_STEP_MV))
    return min(max(k, 0), DAC_CODES - 1)


def code_bits(k, n):
    return [(k >> i) & 1 for i in range(n)]


class Env:
    """What the sign-off command gives a command bench."""

    def __init__(self):
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
        missing = [k for k in need if not os.environ.get(k)]
        if missing:
            raise SystemExit("lane: %s not set (run it through signoff)" % ", ".join(missing))
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.dir = os.environ["SIGNOFF_DIR"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.cwire = os.environ.get("SIGNOFF_CWIRE", "")
        self.root = os.getcwd()
        for f in (self.header, self.netlist):
            if not os.path.exists(f):
                raise SystemExit("lane: %s is missing" % f)

    def path(self, rel):
        p = os.path.join(self.root, rel)
        if not os.path.exists(p):
            raise SystemExit("lane: %s is missing" % p)
        return p


def deck_head(env, title, lane=True, channel=True):
    lines = ["* %s (corner %s)" % (title, env.corner), ".include %s" % env.header]
    if lane:
        lines += [".include %s" % env.netlist,
                  ".include %s" % env.path("circuits/demux8.sp"),
                  ".include %s" % env.path("circuits/rx_lane.sp")]
    if channel:
        lines += [".include %s" % env.path("channel/channel.sp")]
    return lines


def run_deck(env, name, lines):
    path = os.path.join(env.dir, name + ".sp")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n.end\n")
    return spice.run(path, env.dir)


# ------------------------------------------------------------------ 1. channel loss

def channel_loss(env):
    out = os.path.join(env.dir, "channel_ac.txt")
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
    out = os.path.join(env.dir, "driver_tran.txt")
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


# ------------------------------------------------------------------ the lane deck

def lane_sources(env, syms, timing, codes, boost, os_en=0, ac=False):
    """Bench sources around rx_lane: driver, channel, clocks, codes, reference current."""
    vdd = env.vdd
    L = [driver.netlist(syms, "txp", "txn", ac=ac),
         "Xch txp txn padp padn 0 channel",
         "Vdd vdd 0 {vdd}",
         "* reference current: 20 uA pushed into iref, 1 Mohm across the source",
         "Iref 0 iref 20u",
         "Riref iref 0 1meg"]
    # clocks: 0..vdd square waves, 15 ps (20-80 %) edges (25 ps full ramps), behind 50 ohm
    ramp = driver.RAMP
    for name, (period, t_rise) in timing["clocks"].items():
        for suffix, t0 in (("", t_rise), ("b", t_rise + period / 2)):
            if name == "ck10" and suffix:
                continue
            node = name + suffix
            # PULSE(v1 v2 td tr tf pw per): rise centred on t0
            td = (t0 - ramp / 2) % period
            pw = period / 2 - ramp
            L.append("V%s %s_s 0 PULSE(0 %g %gp %gp %gp %gp %gp)" % (
                node, node, vdd, td * 1e12, ramp * 1e12, ramp * 1e12, pw * 1e12, period * 1e12))
            L.append("R%s %s_s %s 50" % (node, node, node))
    # static inputs at CMOS levels through 1 kohm
    statics = {}
    for j, b in enumerate(code_bits(boost, 3)):
        statics["b%d" % j] = b
    for s in SLICERS:
        for j, b in enumerate(code_bits(codes[s], 7)):
            statics["%s_d%d" % (s, j)] = b
    statics["os_en"] = os_en
    statics["det_ck"] = 0
    statics["det_rst"] = 0
    for n, b in statics.items():
        L.append("V%s %s_s 0 %g" % (n, n, vdd if b else 0.0))
        L.append("R%s %s_s %s 1k" % (n, n, n))
    # the logic's inputs load each demux output (1 fF, a register's D pin and its wire)
    for s in SLICERS:
        for j in range(8):
            L.append("C%s_q%d %s_q%d 0 1f" % (s, j, s, j))
    L.append("Cdet_q det_q 0 1f")
    ports = ["padp", "padn", "ck10", "ck5", "ck5b", "ck2g5", "ck2g5b", "ck1g25", "ck1g25b",
             "b0", "b1", "b2"]
    for s in SLICERS:
        ports += ["%s_d%d" % (s, j) for j in range(7)]
    ports += ["os_en", "det_ck", "det_rst", "det_q"]
    for s in SLICERS:
        ports += ["%s_q%d" % (s, j) for j in range(8)]
    ports += ["iref", "vdd", "0"]
    L.append("Xlane %s rx_lane" % " ".join(ports))
    return L


def lane_probes():
    v = ["v(xlane.outp)-v(xlane.outn)"]
    names = ["slicer_in"]
    for c in CLOCKS:
        v += ["v(%s)" % c, "v(xlane.%s_i)" % c]
        names += [c + "_bench", c + "_buf"]
    for s in SLICERS:
        v.append("v(xlane.%s_q)" % s)
        names.append(s + "_slicer_q")
        for j in range(8):
            v.append("v(%s_q%d)" % (s, j))
            names.append("%s_q%d" % (s, j))
    for g in GROUPS + [BIAS_SOURCE]:
        v.append("i(v.xlane.vs_%s)" % g)
        names.append("i_" + g)
    return v, names


def run_lane(env, name, syms, timing, codes, boost, tstep=1e-12):
    tstop = len(syms) * UI
    vecs, names = lane_probes()
    files = []
    ctrl = [".control", "set wr_singlescale", "set wr_vecnames", "run"]
    # one file a group of vectors keeps lines short
    for i in range(0, len(vecs), 8):
        fn = os.path.join(env.dir, "%s_%02d.txt" % (name, i // 8))
        files.append((fn, names[i:i + 8]))
        ctrl.append("wrdata %s %s" % (fn, " ".join(vecs[i:i + 8])))
    ctrl.append(".endc")
    lines = deck_head(env, "whole lane: PRBS7 PAM4 through the channel into rx_lane") + \
        lane_sources(env, syms, timing, codes, boost) + [
        # second-order Gear (trapezoidal rings on the stiff 50 ohm clock inputs), 1 ps
        # largest step: the edges are 15 ps or slower; rshunt (1 Tohm from every node, under
        # a pA) lets the operating point converge with the demux's dynamic latches; the
        # default sparse solver (KLU stopped the timing run with "timestep too small")
        ".option method=gear maxord=2 rshunt=1e12",
        ".tran %gp %gp 0 %gp" % (tstep * 1e12, tstop * 1e12, tstep * 1e12),
        ] + ctrl
    t0 = time.time()
    run_deck(env, name, lines)
    wall = time.time() - t0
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
    return data, wall


# ------------------------------------------------------------------ 3. boost code

def boost_design(env, syms):
    """Peak-distortion eye at the slicer inputs for each boost code, from an ac run of the
    driver, channel and whole lane (clocks held low, so the slicers are in reset and load
    the CTLE as they do between evaluations)."""
    out = os.path.join(env.dir, "boost_ac_%d.txt")
    fstep, fmax = 50e6, 32e9
    npts = int(round(fmax / fstep))
    ctrl = [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in range(8):
        for j, b in enumerate(code_bits(code, 3)):
            ctrl.append("alter vb%d dc = %g" % (j, env.vdd if b else 0.0))
        ctrl.append("ac lin %d %g %g" % (npts, fstep, fmax))
        ctrl.append("wrdata %s real(v(xlane.outp)-v(xlane.outn)) imag(v(xlane.outp)-v(xlane.outn))"
                    % (out % code))
    ctrl.append(".endc")
    statics = lane_sources(env, syms[:4], static_timing(), {s: 64 for s in SLICERS}, 0, ac=True)
    lines = deck_head(env, "boost code design: ac of driver, channel and whole lane") + statics + \
        [".option rshunt=1e12"] + ctrl
    run_deck(env, "boost_ac", lines)
    results = []
    for code in range(8):
        names, a = spice.read_wrdata(out % code, ncols=3)
        t, y = measure.pulse_response(a[:, 0], a[:, 1] + 1j * a[:, 2], UI,
                                      driver.SWING_PPD, driver.RAMP)
        ts, eyes, curs = measure.peak_distortion_profile(t, y, UI)
        ib = int(np.argmax(eyes))
        r = {"eye": float(eyes[ib]), "t_best": float(ts[ib])}
        if eyes[ib] > 0:
            # sample at the eye centre in time: the middle of the open run of phases
            c, t0, t1 = measure.eye_centre(ts, eyes)
            ic = int(np.argmin(np.abs(ts - c)))
            r.update({"t_cursor": float(ts[ic]), "cursor": float(curs[ic]),
                      "eye_at_centre": float(eyes[ic]), "open_ps": (t1 - t0) * 1e12})
        results.append(r)
    return results


def static_timing():
    """Clocks for the ac run: phases do not matter, the sources sit at 0 at the op point."""
    return clock_timing(50e-12, {c: 0.0 for c in CLOCKS}, 0.0)


def provisional_timing(t_sample):
    """Clock edges placed from the design calculation's cursor time, before the buffers'
    delays are measured (taken as 20 ps each, clock-to-q as 35 ps)."""
    return clock_timing(t_sample, {c: 20e-12 for c in CLOCKS}, 35e-12)


def clock_timing(t_sample, buf, t_cq):
    """Bench clock edges. t_sample: a sampling instant wanted at the slicers (any symbol's
    eye centre); buf: each clock's buffer delay; t_cq: the slicers' clock-to-q delay.

    ck10 rises at the slicers at t_sample. The slicer output bit that follows is valid from
    t_sample + t_cq for one UI; ck5 rises at the demux's first flops in its middle, and
    each slower clock rises at a falling edge of the one above (circuits/demux8.sp)."""
    t10 = t_sample - buf["ck10"]
    t5 = t_sample + t_cq + UI / 2 - buf["ck5"]
    # ck5 falls at t5 + UI (its period is 2 UI); ck2g5 rises there, ck1g25 at ck2g5's fall
    t2g5 = t5 + UI - (buf["ck2g5"] - buf["ck5"])
    t1g25 = t2g5 + 2 * UI - (buf["ck1g25"] - buf["ck2g5"])
    return {"clocks": {"ck10": (UI, t10), "ck5": (2 * UI, t5), "ck2g5": (4 * UI, t2g5),
                       "ck1g25": (8 * UI, t1g25)},
            "t_sample": t_sample, "t_cq": t_cq, "buf": buf}


# ------------------------------------------------------------------ measurements of a run

def clock_delays(d, vdd, t_from):
    """Delay of each clock buffer: its output's rising crossing of vdd/2 after the bench
    clock's own rising crossing, median over the edges after t_from."""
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


def eyes(d, syms, k0, k1, t_center_guess):
    t, v = d["time"], d["slicer_in"]
    tu, vu = measure.resample(t, v, 0.25e-12)
    # symbol k's cursor lies near t_center_guess + k UI: search one UI around it
    dly = measure.symbol_timing(tu, vu, syms, UI, k0, k1,
                                (t_center_guess - UI / 2, t_center_guess + UI / 2))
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


# ------------------------------------------------------------------ main

def main(argv=None):
    ap = argparse.ArgumentParser(description="NOTAR lane bench (run through signoff)")
    ap.add_argument("--symbols", type=int, default=170,
                    help="symbols in the final transient (16 to settle, then those compared)")
    ap.add_argument("--pre-symbols", type=int, default=16,
                    help="symbols in the short run that times the clocks and levels")
    args = ap.parse_args(argv)
    env = Env()
    fig = {}

    def say(name, value, fmt="%.6g"):
        fig[name] = value
        print(("%s = " + fmt) % (name, value), flush=True)

    def note(text):
        print("# " + text, flush=True)

    syms = driver.symbols(args.symbols)
    try:
        say("channel_loss_db", channel_loss(env))
        say("driver_swing_mvppd", driver_swing(env, syms[:64]))

        # 3. boost code: the largest peak-distortion eye from the ac of the lane
        res = boost_design(env, syms)
        for c, r in enumerate(res):
            if "t_cursor" in r:
                note("boost code %d: peak-distortion eye %.1f mV at best, open %.1f ps; at the "
                     "centre %.1f ps: eye %.1f mV, outer level %.1f mV"
                     % (c, r["eye"] * 1e3, r["open_ps"], r["t_cursor"] * 1e12,
                        r["eye_at_centre"] * 1e3, r["cursor"] * 1e3))
            else:
                note("boost code %d: peak-distortion eye closed (%.1f mV)" % (c, r["eye"] * 1e3))
        open_codes = [c for c in range(8) if "t_cursor" in res[c]]
        if not open_codes:
            raise ValueError("the calculated eye is closed at every boost code")
        # the code whose calculated eye is highest at its own centre in time
        boost = int(max(open_codes, key=lambda c: res[c]["eye_at_centre"]))
        say("boost_code", boost, "%d")
        say("boost_design_eye_mv", res[boost]["eye_at_centre"] * 1e3)
        say("boost_design_open_ps", res[boost]["open_ps"])
        t_c = res[boost]["t_cursor"]         # eye centre of symbol k at t_c + k UI
        outer_mv = res[boost]["cursor"] * 1e3
        codes = {"hi": dac_code(2 / 3 * outer_mv), "mid": dac_code(0.0),
                 "lo": dac_code(-2 / 3 * outer_mv)}

        # 4. short run at provisional timing: the clock buffers' delays and the slicers'
        # clock-to-q delay with their real loads
        npre = args.pre_symbols
        pre = syms[:npre]
        timing = provisional_timing(t_c)
        dpre, _ = run_lane(env, "lane_pre", pre, timing, codes, boost)
        buf = clock_delays(dpre, env.vdd, 2 * UI)
        t10 = timing["clocks"]["ck10"][1]
        rises = [t10 + buf["ck10"] + k * UI for k in range(2, npre - 1)]
        t_cq = slicer_cq(dpre, env.vdd, rises)
        for c in CLOCKS:
            say("clkbuf_delay_%s_ps" % c, buf[c] * 1e12)
        say("slicer_clk_to_q_ps", t_cq * 1e12)

        # 5. thresholds: two thirds of the outer level of the design calculation either
        # side, the middle one at zero (no systematic offset in the nominal circuit)
        thr = {"hi": 2 / 3 * outer_mv, "mid": 0.0, "lo": -2 / 3 * outer_mv}
        codes = {s: dac_code(thr[s]) for s in SLICERS}
        for s in SLICERS:
            say("thr_%s_mv" % s, thr[s])
            say("thr_%s_code" % s, codes[s], "%d")
        centre = t_c
        say("sampling_instant_ps", centre * 1e12)

        # 6 and 7. the whole run at the eye centre
        timing = clock_timing(centre, buf, t_cq)
        d, _ = run_lane(env, "lane", syms, timing, codes, boost)
        tstop = len(syms) * UI
        t_set = SETTLE_SYMBOLS * UI
        rx, times, marginal, bubbles = decode_demux(d, env.vdd, t_set, tstop)
        # rx[i] is sent symbol i + off; the first word sampled at times[0] cannot hold a
        # symbol sent later than times[0], nor one sent more than 64 symbols before
        k_last = int(times[0] / UI)
        off, err, n = measure.align(rx, syms, range(k_last, k_last - 64, -1),
                                    first_tx=SETTLE_SYMBOLS, min_compared=127)
        say("symbol_errors", err, "%d")
        say("symbols_compared", n, "%d")
        say("demux_latency_ps", (times[0] - (off + 0.5) * UI) * 1e12)
        say("undecided_samples", marginal, "%d")
        say("bubble_codes", bubbles, "%d")

        k0, k1 = SETTLE_SYMBOLS, len(syms) - 4
        ey, w, _, _, (tu, vu, dly, ph, h) = eyes(d, syms, k0, k1, centre)
        c_mid, p_first, p_last = measure.eye_centre(ph, h)
        say("eye_centre_ps", (dly + c_mid) * 1e12)
        say("sampling_offset_ps", (centre - dly - c_mid) * 1e12)
        say("eye_margin_early_ps", (centre - dly - p_first) * 1e12)
        say("eye_margin_late_ps", (dly + p_last - centre) * 1e12)
        for j, e in enumerate(ey):
            say("eye%d_height_mv" % j, e["height"] * 1e3)
            say("eye%d_width_ui" % j, e["width"])
        say("eye_height_mv", w["height"] * 1e3)
        say("eye_width_ui", w["width"])
        en = energy(d, env.vdd, t_set, tstop)
        for g in GROUPS:
            say("energy_%s_pj_per_bit" % g, en[g] * 1e12)
        say("energy_pj_per_bit", sum(en[g] for g in GROUPS) * 1e12)
        say("energy_bias_pj_per_bit", en[BIAS_SOURCE] * 1e12)
        say("symbols_simulated", len(syms) + len(pre), "%d")
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        say("lane_cpu_s", cpu.ru_utime + cpu.ru_stime, "%.1f")
        run = "notar.lane, corner %s, cwire %s F, %d symbols simulated, %d compared" % (
            env.corner, env.cwire or "?", len(syms), n)
        eye_plot(os.path.join(env.dir, "slicer_input_eye_vs_time_%s.png" % env.corner),
                 tu, vu, syms, centre, k0, k1, env.corner, run)
        with open(os.path.join(env.dir, "lane_figures.json"), "w") as f:
            json.dump(fig, f, indent=1)
    except (SpiceError, ValueError) as e:
        print("lane: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
