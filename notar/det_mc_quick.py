"""Quick mismatch sanity check of the detector's offset cancel (a design run, not a sign-off
bench; the 30-seed bench detector_mismatch is built elsewhere).

What it runs, per fixed seed (numpy default_rng(seed)): every transistor of the detector's cells
gets delvtrand = 15 mV / sqrt(nfin) x a gaussian, as notar/slicer_mc.py applies it, drawn in
this order: band_filter (its MOS capacitors), det_chop, rectifier a, rectifier b (each its own
copy), integrator, det_cds, det_dac, det_cmp. Seed 0 means no mismatch (the nominal copy).
The deck: the bench driver's PRBS7 PAM4 through the channel, rx_pad x 2, rx_term, rx_bias, the
CTLE at the case's boost code, os_short, and the detector as rx_lane hangs it with the vote's
sources of notar/detector.py (vote_sources: the logic's sequence, rst_cyc 1, int_cyc 6 at 1.6 ns).
The three slicers and their DACs are left out (their load on the CTLE output is not in this
deck: the same for every seed, so the seeds' differences are still the cancel's residue).
1. Calibration as the logic runs it: os_en = 1 (the CTLE's outputs shorted by os_short), the
   8-step SAR on det_trim, one vote a step.
2. One vote at the case's code with os_en = 0 and the trim held.
Prints per seed: the trim code, VA, VB, the comparator's input at the decision less the DAC's
(cp - cn - (rp - rn)), the DAC's own rp - rn at the trim, the decision, and the error against
the nominal copy's comparator input on the same stimulus.

usage: python3 -m notar.det_mc_quick --header H --netlist N --dir D --corner tt --vdd 0.7
       --code 1 --expect 1 --seeds 0 1 2 3
"""
import argparse
import math
import os
import resource
import sys

import numpy as np

from . import detector, driver
from .decks import code_bits, deck_head, front_sources, run_deck, static_sources
from .env import Env
from .slicer_mc import seeded_subckt, subckt_lines
from .spice import SpiceError

CELLS = [("band_filter", "band_filter"), ("det_chop", "det_chop"), ("rectifier", "rect_a"),
         ("rectifier", "rect_b"), ("integrator", "integrator"), ("det_cds", "det_cds"),
         ("det_dac", "det_dac"), ("det_cmp", "det_cmp")]


def seeded(netlist_text, seed):
    """Seeded copies of the detector's cells: (text, {instance key: subckt name}, draws)."""
    if seed == 0:
        return "", {}, {}
    rng = np.random.default_rng(seed)
    texts, names, draws = [], {}, {}
    for cell, key in CELLS:
        nm = "%s_s%d" % (key, seed)
        t, d = seeded_subckt(subckt_lines(netlist_text, cell), nm, rng)
        texts.append(t)
        names[key] = nm
        draws[key] = d
    return "\n".join(texts), names, draws


def det_lines(names):
    """detector.det_ports_lines with the seeded cells' names."""
    out = []
    for ln in detector.det_ports_lines():
        w = ln.split()
        if w and w[0][0] in "Xx":
            cell = w[-1]
            key = cell
            if cell == "rectifier":
                key = "rect_a" if "rect_a" in w else "rect_b"
            if key in names:
                w[-1] = names[key]
            ln = " ".join(w)
        out.append(ln)
    return out


def vote_deck(env, cells_text, names, code, trim, os_en, tag):
    t_stop = detector.T_DEC + 0.35e-9
    nsym = int(math.ceil(t_stop / driver.UI)) + 2
    syms = driver.symbols(nsym)
    L = deck_head(env, "detector mismatch check: %s" % tag, lane=False, channel=True)
    L += [".include %s" % env.netlist, cells_text]
    L += front_sources(env, syms) + [
        "Xpadp padp vdd 0 rx_pad", "Xpadn padn vdd 0 rx_pad",
        "Xterm padp padn vtt vdd 0 rx_term", "Xbias iref vbn vtt vdd 0 rx_bias",
        "Xctle padp padn outp outn b0 b1 b2 vbn vdd 0 ctle",
        "Xos outp outn os_en vdd 0 os_short"]
    L += det_lines(names)
    L += detector.vote_sources(env, trim)
    st = {"b%d" % j: b for j, b in enumerate(code_bits(code, 3))}
    st["os_en"] = os_en
    L += static_sources(env.vdd, st)
    fn = env.out("mc_%s.txt" % tag)
    L += [".option method=gear maxord=2 rshunt=%g" % detector.VOTE_RSHUNT,
          ".tran 1p %gp 0 2p" % (t_stop * 1e12),
          ".control", "set wr_singlescale", "set wr_vecnames", "run",
          "wrdata %s %s v(det_rp)-v(det_rn)" % (fn, " ".join(detector.VOTE_VECS)), ".endc"]
    run_deck(env, "mc_%s" % tag, L)
    r = detector.vote_figures(env, fn, t_stop, ncols=2 + len(detector.VOTE_VECS))
    from .spice import read_wrdata
    _, a = read_wrdata(fn, ncols=2 + len(detector.VOTE_VECS))
    r["dac_mv"] = float(np.interp(r["decision"][0], a[:, 0], a[:, -1])) * 1e3
    return r


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--header", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--dir", required=True)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vdd", type=float, default=0.7)
    ap.add_argument("--code", type=int, default=1)
    ap.add_argument("--expect", type=int, default=1)
    ap.add_argument("--seeds", type=int, nargs="+", default=[0, 1, 2, 3])
    a = ap.parse_args(argv)
    os.makedirs(a.dir, exist_ok=True)
    env = Env(environ={"SIGNOFF_HEADER": a.header, "SIGNOFF_NETLIST": a.netlist,
                       "SIGNOFF_DIR": a.dir, "SIGNOFF_VDD": str(a.vdd),
                       "SIGNOFF_CORNER": a.corner},
              root=os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    with open(a.netlist) as f:
        net = f.read()
    for seed in a.seeds:
        text, names, _ = seeded(net, seed)
        trace = []

        def vote(trial):
            r = vote_deck(env, text, names, a.code, trial, 1, "s%d_cal%d" % (seed, len(trace)))
            trace.append((trial, r["decision"][2], r["decision"][1] * 1e3))
            return r["decision"][2]
        try:
            trim, _ = detector.sar_trim(vote)
            z = vote_deck(env, text, names, a.code, trim, 1, "s%d_zero" % seed)
            r = vote_deck(env, text, names, a.code, trim, 0, "s%d_case" % seed)
        except (SpiceError, ValueError) as e:
            print("seed %d: %s" % (seed, e), flush=True)
            continue
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        # the decision variable less the comparator's own offset, as the trim leaves it: the
        # comparator's input at the case less its input at zero band energy with the same trim
        d = (r["decision"][1] + r["dac_mv"] * 1e-3) - (z["decision"][1] + z["dac_mv"] * 1e-3)
        print("seed %d: trim %d (cal %s) zero-energy VA %.3f VB %.3f cp-cn %.4f mV q %d; case VA %.3f mV "
              "VB %.3f mV cp-cn %.4f mV (att(VA-VB) part %.4f) q %d (expected %d); case less zero %.4f mV; "
              "cpu %.0f s" % (
                  seed, trim, " ".join("%d:%d" % (c, q) for c, q, _ in trace), z["va"] * 1e3,
                  z["vb"] * 1e3, (z["decision"][1] * 1e3 + z["dac_mv"]), z["decision"][2],
                  r["va"] * 1e3, r["vb"] * 1e3, r["decision"][1] * 1e3 + r["dac_mv"],
                  r["decision"][1] * 1e3, r["decision"][2], a.expect, d * 1e3,
                  cpu.ru_utime + cpu.ru_stime), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
