#!/usr/bin/env python3
"""The model extraction's slicer deck (notar/model_params.py, bench 4) with two ramp settings on
the same tree and header: each code's ramp +-W mV around the DAC's dc output over SEG - 1 ns.

Run inside a command bench's environment (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, as
`signoff sim` gives it):
    python3 scripts/slicer_window_compare.py OLD_W OLD_SEG NEW_W NEW_SEG
It runs the DAC's dc (bench 4b) once, then the slicer deck with the old and then the new
setting, and prints for each: the figures that the model reads (threshold_step_mv, offset_mv,
clk_to_q_ps), each code's threshold less its ramp centre, dac_settle_err_mv, and the CPU
seconds of that ngspice run; then the differences. Prints nothing that it did not run.
"""
import os
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from notar import model_params, slicer_dc_deck  # noqa: E402


def kids():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main(argv):
    ow, oseg, nw, nseg = (float(x) for x in argv)
    env = model_params.Env()
    env.root = ROOT
    d = model_params.dac_dc(env, env.header, "cmp")
    lv = d["levels_mv"]
    print("corner %s, header %s" % (env.corner, env.header))
    res = {}
    for label, w, seg in (("old", ow, oseg), ("new", nw, nseg)):
        c0 = kids()
        f = model_params.slicer_dc(env, env.header, "cmp_%s" % label, lv, window_mv=w,
                                   seg_ns=seg, log_figures=True)
        cpu = kids() - c0
        res[label] = f
        print("## %s: +-%.2f mV over %.2f ns a code (deck %.3f ns), ngspice CPU %.1f s"
              % (label, w, seg - 1.0, slicer_dc_deck.T0 + seg * len(slicer_dc_deck.CODES) + 2.75, cpu))
        for k in ("threshold_step_mv", "offset_mv", "clk_to_q_ps", "dac_settle_err_mv"):
            print("%s %s = %.6g" % (label, k, f[k]))
        for c in slicer_dc_deck.CODES:
            print("%s code %3d: threshold %.4f mV, ramp centre %.4f mV, threshold - centre %+.4f mV "
                  "(window +-%.2f)" % (label, c, f["threshold_code%d_mv" % c], lv[c],
                                        f["threshold_code%d_mv" % c] - lv[c], w))
        res[label]["cpu"] = cpu
    print("## new - old")
    for k in ["threshold_step_mv", "offset_mv", "clk_to_q_ps", "dac_settle_err_mv"] + \
            ["threshold_code%d_mv" % c for c in slicer_dc_deck.CODES]:
        print("%s: old %.6g, new %.6g, difference %+.3g" % (k, res["old"][k], res["new"][k],
                                                        res["new"][k] - res["old"][k]))
    print("cpu_s: old %.1f, new %.1f, saved %.1f" % (res["old"]["cpu"], res["new"]["cpu"],
                                                     res["old"]["cpu"] - res["new"]["cpu"]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
