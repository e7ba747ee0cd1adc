#!/usr/bin/env python3
"""The lane's boost ac (notar.lanerun.boost_design) with all 8 codes in one run against one
code a run, on the same tree and corner: the calculated eye's figures of each code and the
CPU seconds of each ngspice run.

Run inside a command bench's environment (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_VDD, SIGNOFF_CORNER, as `signoff sim` gives the lane bench):
    python3 scripts/boost_ac_one_code_compare.py [CODE ...]      (default: every code)
It runs the 8-code ac once (the old setting, in SIGNOFF_DIR/all8), then each CODE alone (the
new setting, SIGNOFF_DIR/code<k>), and prints each figure of both, their difference, the
largest difference of the ac response itself, and the CPU of each run.
"""
import os
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from notar import driver, lanerun, spice  # noqa: E402
from notar.env import Env  # noqa: E402

KEYS = ("eye", "t_best", "t_cursor", "cursor", "eye_at_centre", "open_ps")


def kids():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def in_folder(env, sub):
    d = os.path.join(os.environ["SIGNOFF_DIR"], sub)
    os.makedirs(d, exist_ok=True)
    env.dir = d
    return d


def main(argv):
    codes = [int(c) for c in argv] or list(range(8))
    env = Env("lane")
    env.root = ROOT
    syms = driver.symbols(4)
    d8 = in_folder(env, "all8")
    c0 = kids()
    all8 = lanerun.boost_design(env, syms)
    cpu8 = kids() - c0
    print("corner %s: 8 codes in one run (old): ngspice CPU %.1f s" % (env.corner, cpu8))
    worst = 0.0
    cpu1 = 0.0
    for c in codes:
        d1 = in_folder(env, "code%d" % c)
        c0 = kids()
        one = lanerun.boost_design(env, syms, codes=[c])
        cpu = kids() - c0
        cpu1 += cpu
        assert all(one[k] is None for k in range(8) if k != c)
        _, a = spice.read_wrdata(os.path.join(d8, "boost_ac_%d.txt" % c), ncols=3)
        _, b = spice.read_wrdata(os.path.join(d1, "boost_ac_%d.txt" % c), ncols=3)
        ha, hb = a[:, 1] + 1j * a[:, 2], b[:, 1] + 1j * b[:, 2]
        rel = float(np.max(np.abs(ha - hb)) / np.max(np.abs(ha)))
        print("code %d alone (new): ngspice CPU %.1f s; ac response: largest |difference| %.3g of "
              "its peak" % (c, cpu, rel))
        for k in KEYS:
            x, y = all8[c].get(k), one[c].get(k)
            if x is None and y is None:
                continue
            sc = 1e12 if k.startswith("t_") else (1 if k == "open_ps" else 1e3)
            u = "ps" if k.startswith("t_") or k == "open_ps" else "mV"
            print("  %-14s old %12.6f %s, new %12.6f %s, difference %+.3g" % (
                k, x * sc, u, y * sc, u, (y - x) * sc))
            worst = max(worst, abs(y - x) * sc)
    print("largest difference of a figure: %.3g (mV or ps)" % worst)
    print("cpu_s: 8 codes in one run %.1f; the %d codes alone %.1f in all, %.1f a code"
          % (cpu8, len(codes), cpu1, cpu1 / len(codes)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
