"""Record of the calculation of the record "detector_cases, attempt 4" (docs/attempts/detector_cases/).
The band calculation over band-filter structures: each element's corner factor (overlap 0.936 / 1.064, gate in inversion 0.817 / 1.258, scaled passives res_scale / cap_scale) on the three corners' ac (boost_ac_<code>.txt of detector runs under build/sim), the weight g_hp at tt, and det_bands.case_margins at the model's best codes 3 / 3 / 4.
It reads run folders under build/sim of the tree it was run in (they are not committed), so from a
clean clone it runs only after those benches have been run again under the same names."""
import os
ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "..", ".."))
import sys, math, itertools
sys.path.insert(0, ROOT)
import numpy as np
from notar import det_bands as db
RS = {"tt": 1.0, "ss": 1.15, "ff": 0.85}
OV = {"tt": 1.0, "ss": 0.936, "ff": 1.064}
INV = {"tt": 1.0, "ss": 0.817, "ff": 1.258}
CPAR = 0.28e-15
BEST = {"tt": 3, "ss": 3, "ff": 4}
OPT = {"tt": 3.5, "ss": 3.3, "ff": 4.0}
AC = {}
for c in RS:
    d = ROOT + "/build/sim/detector_a_%s/spec/detector/%s" % (c, c)
    AC[c] = db.read_ac(d)
def bands(c, g_tt, dh_ov, lp_inv, lp_ov, fh=4.39e9, fl=0.30e9):
    # hp at tt: Ctot = 1/(2 pi Rhp fh); Cser = g Ctot; Cdh = Ctot - Cser - Cpar, split dh_ov overlap
    Rhp = 10e3
    Ct = 1 / (2 * math.pi * Rhp * fh)
    cser = g_tt * Ct
    cdh = Ct - cser - CPAR
    cser_c = cser * OV[c]
    cdh_c = cdh * (dh_ov * OV[c] + (1 - dh_ov) * RS[c])
    tot = cser_c + cdh_c + CPAR
    Rlp = 40e3
    Cl = 1 / (2 * math.pi * Rlp * fl) - CPAR
    cl_c = Cl * (lp_inv * INV[c] + lp_ov * OV[c] + (1 - lp_inv - lp_ov) * RS[c]) + CPAR
    return {"bf_hp_corner_hz": 1 / (2 * math.pi * Rhp * RS[c] * tot), "bf_hp_gain": cser_c / tot,
            "bf_lp_corner_hz": 1 / (2 * math.pi * Rlp * RS[c] * cl_c), "bf_lp_gain": 1.0}
def evaluate(g_tt, dh_ov, lp_inv, lp_ov, verbose=False):
    res = {}
    least = 1e9
    for c in ["tt", "ss", "ff"]:
        f, hs = AC[c]
        b = bands(c, g_tt, dh_ov, lp_inv, lp_ov)
        rows = db.ratio_table(f, hs, b)
        bc = db.balance_code(rows, b)
        ms = db.case_margins(rows, b, BEST[c])
        least = min(least, min(m for _, _, m, _ in ms))
        res[c] = (b, bc, ms)
        if verbose:
            print("  %s hp %.2f GHz g %.3f lp %.0f MHz  balance %s  margins %s" % (
                c, b["bf_hp_corner_hz"] / 1e9, b["bf_hp_gain"], b["bf_lp_corner_hz"] / 1e6,
                "none" if bc is None else "%.2f" % bc,
                " ".join("%s%d %+.0f%%" % (t, k, 100 * (math.exp(m) - 1)) for t, k, m, _ in ms)))
    return least, res
if __name__ == "__main__":
    for name, args in [("present (g .548, Cdh ideal, lp 25% inv)", (0.548, 0, 0.25, 0)),
                       ("fixed bands reference", None)]:
        if args:
            print(name); evaluate(*args, verbose=True)
    best = []
    for g in np.arange(0.50, 0.66, 0.005):
        for dh in [0, 0.5, 1.0]:
            for li in [0, 0.25, 0.5, 0.75, 1.0]:
                for lo in [0, 0.25, 0.5, 0.75, 1.0]:
                    if li + lo > 1.0001: continue
                    least, res = evaluate(g, dh, li, lo)
                    best.append((least, g, dh, li, lo))
    best.sort(reverse=True)
    for b in best[:12]:
        print("least %+.1f%%  g_tt %.3f Cdh_ov %.2f lp_inv %.2f lp_ov %.2f" % (100 * (math.exp(b[0]) - 1), *b[1:]))
        evaluate(*b[1:], verbose=True)
