"""CTLE gain against the threshold DAC's reach: the outer PAM4 levels' medians at the
slicer inputs, per boost code, from the lane's own ac calculation at one corner.

The threshold training (docs/interfaces.md, "Threshold training") steps the upper and
lower slicers' DAC codes to the medians of the outer levels, m_hi and m_lo, as the slicer
sees them: the level's median plus the slicer's own raw offset. The DAC reaches
+-127 mV (code k gives (2k - 127) mV), so each outer median plus three sigma of raw
slicer offset must lie inside +-127 mV, with margin, at every boost code that the boost
loop may leave (two either side of the best code).

How it is computed (run through the sign-off command as bench ctle_budget, or as the
bench library's mode of the same name):
 1. the lane's boost calculation (notar.lanerun.boost_design): ac of driver, channel and the
    whole transistor lane (clocks held low) at each of the 8 codes, through
    $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and each code's peak-distortion eye and centre;
 2. from the same ac files, each code's pulse response (notar.measure.pulse_response),
    sampled at that code's own eye centre once a UI;
 3. the slicer-input samples of a PRBS7 PAM4 stream (notar.prbs, two periods after one
    period of run-in) as the sum of the sampled pulse times the symbol levels, and the
    median of the samples of each outer level (level 3: m_hi, level 0: m_lo);
 4. the margin of each code: 127 mV less (max(|m_hi|, |m_lo|) + 3 sigma), sigma the
    slicer's raw input-referred offset sigma (--offset-sigma-mv).

The best code is the lane's (the highest calculated eye at its own centre). Printed:
outer_hi_mv_code<k>, outer_lo_mv_code<k>, eye_mv_code<k>, reach_margin_mv_code<k> for each
code, boost_code, design_eye_mv, offset_3sigma_mv, reach_margin_min_mv (the smallest margin
over the codes best-2..best+2 that exist), budget_codes (how many codes that is) and
budget_cpu_s; and a Markdown table, ctle_budget_<corner>.md, in the run folder.
It exits non-zero when a simulation fails or a measure cannot be made.
"""
import argparse
import os
import resource
import sys

import numpy as np

from . import driver, lanerun, measure, spice
from .env import Env
from .prbs import PRBS7_PERIOD, pam4_symbols, level_value
from .spice import SpiceError

UI = driver.UI
# DAC reach (the specification: 2 mV steps from -127 to +127 mV).
DAC_REACH_MV = 127.0
# Raw input-referred offset sigma of one slicer (threshold pair included), from the
# mismatch law of the specification (15 mV for one fin over the square root of fin count)
# applied to circuits/slicer.sp's devices; the slicer's mismatch bench measures it.
OFFSET_SIGMA_MV = 8.5
# Codes either side of the best that the budget must hold (the detector row's span).
SPAN = 2
# Cursors taken before and after the main one when the stream is formed.
PRE, POST = 8, 120


def sampled_pulse(t, y, t_c, ui, pre=PRE, post=POST):
    """Pulse response y(t) (one record, periodic) sampled at t_c + n ui, n = -pre..post.
    Returns the samples, index pre being the main cursor."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if t.size < 4 or t.size != y.size:
        raise ValueError("pulse response needs matching time and value arrays")
    period = t[-1] - t[0] + (t[1] - t[0])
    if (pre + post + 1) * ui > period:
        raise ValueError("pulse record (%.3g s) shorter than the cursors asked for" % period)
    ts = t_c + np.arange(-pre, post + 1) * ui
    return np.interp(np.mod(ts - t[0], period) + t[0], t, y, period=period)


def stream_samples(h, symbols, pre=PRE):
    """Slicer-input samples of the symbol stream: x_k = sum_n level(s[k - n]) h[pre + n].
    Only symbols whose every contributing neighbour exists are returned, with their levels.
    h is the pulse sampled once a UI (index pre the main cursor), for an outer-level pulse."""
    h = np.asarray(h, float)
    s = np.asarray(symbols)
    post = h.size - 1 - pre
    if post < 0 or pre < 0:
        raise ValueError("the main cursor lies outside the sampled pulse")
    lv = np.array([level_value(int(v)) for v in s])
    ks = np.arange(post, s.size - pre)
    if ks.size < 4 * PRBS7_PERIOD // 2:
        raise ValueError("too few symbols (%d) for the pulse's %d cursors" % (s.size, h.size))
    x = np.zeros(ks.size)
    for i, n in enumerate(range(-pre, post + 1)):
        x += h[i] * lv[ks - n]
    return x, s[ks]


def outer_medians(x, levels):
    """Medians of the samples of the upper (3) and lower (0) levels: (m_hi, m_lo)."""
    x = np.asarray(x, float)
    levels = np.asarray(levels)
    if x.size != levels.size:
        raise ValueError("samples and levels differ in length")
    out = []
    for j in (3, 0):
        if not np.any(levels == j):
            raise ValueError("level %d absent from the stream" % j)
        out.append(float(np.median(x[levels == j])))
    if not out[0] > out[1]:
        raise ValueError("the upper outer level (%.3g) is not above the lower (%.3g)" % tuple(out))
    return out[0], out[1]


def reach_margin_mv(m_hi_mv, m_lo_mv, sigma_mv, reach_mv=DAC_REACH_MV):
    """Margin of the DAC's reach over the farther outer median plus three sigma of offset."""
    if sigma_mv < 0:
        raise ValueError("offset sigma must not be negative")
    return reach_mv - (max(abs(m_hi_mv), abs(m_lo_mv)) + 3.0 * sigma_mv)


def budget_codes(best, ncodes=8, span=SPAN):
    """Codes best-span..best+span that exist."""
    if not 0 <= best < ncodes:
        raise ValueError("best code %r outside 0..%d" % (best, ncodes - 1))
    return [c for c in range(best - span, best + span + 1) if 0 <= c < ncodes]


def best_code(results):
    """The lane's rule: the open code whose calculated eye is highest at its own centre."""
    open_codes = [c for c, r in enumerate(results) if "t_cursor" in r]
    if not open_codes:
        raise ValueError("the calculated eye is closed at every boost code")
    return int(max(open_codes, key=lambda c: results[c]["eye_at_centre"]))


def code_levels(env, results, symbols):
    """m_hi, m_lo (V) of each code from the ac files that boost_design wrote."""
    out = []
    for code, r in enumerate(results):
        if "t_cursor" not in r:
            out.append(None)
            continue
        names, a = spice.read_wrdata(os.path.join(env.dir, "boost_ac_%d.txt" % code), ncols=3)
        t, y = measure.pulse_response(a[:, 0], a[:, 1] + 1j * a[:, 2], UI,
                                      driver.SWING_PPD, driver.RAMP)
        h = sampled_pulse(t, y, r["t_cursor"], UI)
        x, lv = stream_samples(h, symbols)
        out.append(outer_medians(x, lv))
    return out


def table(corner, results, levels, best, sigma_mv, run):
    rows = ["Outer levels at the slicer inputs against the threshold DAC's reach, corner %s "
            "(%s)." % (corner, run), "",
            "| code | calculated eye (mV) | outer median hi / lo (mV) | farther median + 3 sigma (mV) "
            "| reach (mV) | margin (mV) |",
            "|---|---|---|---|---|---|"]
    for c in budget_codes(best):
        r, lv = results[c], levels[c]
        if lv is None:
            rows.append("| %d%s | closed | - | - | %g | - |" % (c, " (best)" if c == best else "",
                                                                DAC_REACH_MV))
            continue
        hi, lo = lv[0] * 1e3, lv[1] * 1e3
        rows.append("| %d%s | %.1f | %.1f / %.1f | %.1f | %g | %.1f |" % (
            c, " (best)" if c == best else "", r["eye_at_centre"] * 1e3, hi, lo,
            max(abs(hi), abs(lo)) + 3 * sigma_mv, DAC_REACH_MV,
            reach_margin_mv(hi, lo, sigma_mv)))
    return "\n".join(rows) + "\n"


def add_arguments(ap):
    ap.add_argument("--offset-sigma-mv", type=float, default=OFFSET_SIGMA_MV,
                    help="raw input-referred offset sigma of a slicer (mV)")
    ap.add_argument("--symbols", type=int, default=3 * PRBS7_PERIOD + PRE + POST,
                    help="PRBS7 PAM4 symbols in the calculated stream")
    return ap


def main(env, args):
    """Body of the ctle_budget bench; env is a notar.env.Env, args from add_arguments."""
    def say(name, value, fmt="%.6g"):
        print(("%s = " + fmt) % (name, value), flush=True)

    syms = pam4_symbols(args.symbols)
    try:
        results = lanerun.boost_design(env, syms)
        levels = code_levels(env, results, syms)
        best = best_code(results)
        sigma = args.offset_sigma_mv
        for c, (r, lv) in enumerate(zip(results, levels)):
            say("eye_mv_code%d" % c, r["eye_at_centre"] * 1e3 if "t_cursor" in r else r["eye"] * 1e3)
            if lv is not None:
                say("outer_hi_mv_code%d" % c, lv[0] * 1e3)
                say("outer_lo_mv_code%d" % c, lv[1] * 1e3)
                say("reach_margin_mv_code%d" % c, reach_margin_mv(lv[0] * 1e3, lv[1] * 1e3, sigma))
        codes = budget_codes(best)
        closed = [c for c in codes if levels[c] is None]
        if closed:
            raise ValueError("calculated eye closed at code(s) %s within two of the best" % closed)
        say("boost_code", best, "%d")
        say("design_eye_mv", results[best]["eye_at_centre"] * 1e3)
        say("offset_3sigma_mv", 3 * sigma)
        say("reach_margin_min_mv", min(reach_margin_mv(levels[c][0] * 1e3, levels[c][1] * 1e3, sigma)
                                       for c in codes))
        say("budget_codes", len(codes), "%d")
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        say("budget_cpu_s", cpu.ru_utime + cpu.ru_stime, "%.1f")
        run = "notar.ctle_budget through signoff sim, corner %s, cwire %s F, %d symbols" % (
            env.corner, env.cwire or "?", len(syms))
        with open(os.path.join(env.dir, "ctle_budget_%s.md" % env.corner), "w") as f:
            f.write(table(env.corner, results, levels, best, sigma, run))
    except (SpiceError, ValueError) as e:
        print("ctle_budget: %s" % e, file=sys.stderr)
        return 1
    return 0


def cli(argv=None):
    ap = add_arguments(argparse.ArgumentParser(description="NOTAR CTLE gain against the DAC's "
                                                           "reach (run through signoff)"))
    args = ap.parse_args(argv)
    return main(Env("ctle_budget"), args)


if __name__ == "__main__":
    sys.exit(cli())
