#!/usr/bin/env python3
"""Margin scan of the C++ model: the smallest of the three PAM4 eyes at the slicer inputs
against the sampling instant, at one boost code, with the margin that the model's stated
noise and jitter leave (an estimate; the model's eyes are peak-distortion heights over the
PRBS7 pattern, noise and jitter are the sigmas that its parameter file states).

    margin(t) = min over |u - t| <= q * jitter_sigma of eye(u)  -  2 * q * noise_sigma

with q = 7 (about 1e-12 of a gaussian tail on each side). The eye is the model's
(build/model/notar_model eyes_at); the plot is docs/plots/model_margin_vs_sampling_phase_tt.png.

usage: python3 scripts/model_margin_scan.py [--params model/params_tt.txt]
           [--channel model/channel_s21.txt] [--boost K] [--out PNG]
(the boost defaults to the model's best code; `make model` builds the command line first)
"""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CLI = os.path.join(ROOT, "build", "model", "notar_model")
Q = 7.0


def parse_figures(text, names):
    """`name = number` lines of the model's command line; every name must be there."""
    out = {}
    for ln in text.splitlines():
        m = re.match(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", ln)
        if m:
            out[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in out]
    if missing:
        raise ValueError("model output lacks %s" % ", ".join(missing))
    return out


def margin_curve(times_ps, eye_mv, noise_mv, jitter_ps, q=Q):
    """Margin at each instant: the worst eye within q jitter sigmas of it, less 2 q noise
    sigmas. times_ps must be increasing; noise and jitter must not be negative."""
    if len(times_ps) != len(eye_mv) or not times_ps:
        raise ValueError("times and eyes must be non-empty and of one length")
    if noise_mv < 0 or jitter_ps < 0:
        raise ValueError("noise and jitter sigmas must not be negative")
    if any(b <= a for a, b in zip(times_ps, times_ps[1:])):
        raise ValueError("times must increase")
    out = []
    for t in times_ps:
        win = [e for u, e in zip(times_ps, eye_mv) if abs(u - t) <= q * jitter_ps + 1e-9]
        out.append(min(win) - 2 * q * noise_mv)
    return out


def run_cli(args):
    p = subprocess.run([CLI] + args, capture_output=True, text=True)
    if p.returncode != 0:
        raise SystemExit("model_margin_scan: notar_model %s failed: %s" % (args[0], p.stderr.strip()))
    return p.stdout


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--params", default=os.path.join(ROOT, "model", "params_tt.txt"))
    ap.add_argument("--channel", default=os.path.join(ROOT, "model", "channel_s21.txt"))
    ap.add_argument("--boost", type=int, default=None)
    ap.add_argument("--span-ps", type=float, default=50.0)
    ap.add_argument("--step-ps", type=float, default=1.0)
    ap.add_argument("--out", default=os.path.join(ROOT, "docs", "plots",
                                                  "model_margin_vs_sampling_phase_tt.png"))
    a = ap.parse_args(argv)
    if not os.path.exists(CLI):
        raise SystemExit("model_margin_scan: %s is missing (make model)" % CLI)
    base = ["--params", a.params, "--channel", a.channel]
    eyes = parse_figures(run_cli(["eyes"] + base), ["best_boost_code", "sample_time_ps"])
    boost = int(eyes["best_boost_code"]) if a.boost is None else a.boost
    pars = {}
    with open(a.params) as f:
        for ln in f:
            m = re.match(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)", ln)
            if m:
                pars[m.group(1)] = float(m.group(2))
    for n in ("noise_sigma_mv", "jitter_sigma_ps"):
        if n not in pars:
            raise SystemExit("model_margin_scan: %s lacks %s" % (a.params, n))
    t0 = eyes["sample_time_ps"]
    n = int(round(a.span_ps / a.step_ps))
    times = [t0 + k * a.step_ps for k in range(-n, n + 1)]
    worst = []
    for t in times:
        f = parse_figures(run_cli(["eyes_at"] + base + ["--boost", str(boost), "--sample-ps",
                                                         "%.3f" % t]),
                          ["eye0_height_mv", "eye1_height_mv", "eye2_height_mv"])
        worst.append(min(f["eye%d_height_mv" % j] for j in range(3)))
    marg = margin_curve(times, worst, pars["noise_sigma_mv"], pars["jitter_sigma_ps"])
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=90)
    x = [t - t0 for t in times]
    ax.plot(x, worst, label="smallest eye, noiseless (model)")
    ax.plot(x, marg, label="less %g noise sigmas, worst within %g jitter sigmas" % (2 * Q, Q))
    ax.axhline(0, color="k", lw=0.6)
    ax.set_xlabel("sampling instant from the model's own sampling instant (ps)")
    ax.set_ylabel("eye height at the slicer inputs (mV)")
    ax.set_title("Margin scan, model estimate: boost %d, noise %.2f mV, jitter %.1f ps (sigma)"
                 % (boost, pars["noise_sigma_mv"], pars["jitter_sigma_ps"]), fontsize=8)
    ax.text(0.01, 0.01, "scripts/model_margin_scan.py on %s" % os.path.relpath(a.params, ROOT),
            transform=ax.transAxes, fontsize=6)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(a.out)
    opened = [t - t0 for t, m in zip(times, marg) if m > 0]
    print("boost_code = %d" % boost)
    print("eye_at_centre_mv = %.3f" % worst[n])
    print("margin_at_centre_mv = %.3f" % marg[n])
    print("margin_open_ps = %.1f" % ((max(opened) - min(opened) + a.step_ps) if opened else 0.0))
    return 0


if __name__ == "__main__":
    sys.exit(main())
