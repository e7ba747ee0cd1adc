"""Compare two runs of the lane bench at one corner (an old and a new circuit of the same
bench): decisions, eyes, CPU time, and how far each slicer's q moves while only its keeper
holds it (the precharge half of ck10).

    python3 scripts/lane_compare.py OLD_DIR NEW_DIR [--label-old TEXT] [--label-new TEXT]

OLD_DIR and NEW_DIR are run folders of `signoff sim signoff/notar.toml lane --corner C`
(the folder spec/lane/C that holds command.log and the lane_NN.txt waveforms). It prints a
report on stdout and exits non-zero when a folder lacks a figure or a waveform, or when
the two runs' decisions differ (the report says where).
"""
import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from notar import decks, lanerun, measure, spice  # noqa: E402

FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
SLICERS = ["hi", "mid", "lo"]


def read_figures(path):
    """name = number lines of a bench log, as floats; raises ValueError when there are none."""
    with open(path) as f:
        fig = {}
        for line in f:
            m = FIGURE.match(line.strip())
            if m:
                fig[m.group(1)] = float(m.group(2))
    if not fig:
        raise ValueError("%s holds no figures" % path)
    return fig


def load_waves(run_dir, name="lane"):
    """The vectors that the lane bench wrote for its run `name`, by the bench's own names
    (decks.lane_probes: 8 vectors a file, in order); all files on one time scale."""
    vecs, names = decks.lane_probes()
    nfiles = (len(vecs) + 7) // 8
    d, t = {}, None
    for i in range(nfiles):
        fn = os.path.join(run_dir, "%s_%02d.txt" % (name, i))
        if not os.path.exists(fn):
            raise ValueError("%s is missing" % fn)
        nm = names[8 * i:8 * i + 8]
        _, a = spice.read_wrdata(fn, ncols=1 + len(nm))
        if t is None:
            t = a[:, 0]
        elif a.shape[0] != t.size or np.any(a[:, 0] != t):
            raise ValueError("%s has another time scale" % fn)
        for j, n in enumerate(nm):
            d[n] = a[:, 1 + j]
    d["time"] = t
    return d


def hold_disturbance(t, ck, q, vdd, t_from=0.0):
    """How far q moves while ck is low (the slicer's precharge, when only its keeper holds q).

    For each low half of ck that starts after t_from and ends inside the record, q's level
    at the start of the half decides the state (above vdd/2: high). Returns
    (lowest q in a high half, highest q in a low half, time of each); a state never seen
    gives None for its value and time."""
    t = np.asarray(t, float)
    ck = np.asarray(ck, float)
    q = np.asarray(q, float)
    if t.size < 3 or ck.size != t.size or q.size != t.size:
        raise ValueError("hold_disturbance needs matching time, clock and output arrays")
    edges = measure.transitions(t, ck, vdd / 2)
    if edges.size < 3:
        raise ValueError("the clock has too few edges")
    worst_hi, t_hi, worst_lo, t_lo = None, None, None, None
    for a, b in zip(edges[:-1], edges[1:]):
        mid = 0.5 * (a + b)
        if a < t_from or np.interp(mid, t, ck) > vdd / 2:
            continue                       # not a low half
        sel = (t >= a) & (t <= b)
        if sel.sum() < 2:
            continue
        qs, ts = q[sel], t[sel]
        if np.interp(a, t, q) > vdd / 2:
            i = int(np.argmin(qs))
            if worst_hi is None or qs[i] < worst_hi:
                worst_hi, t_hi = float(qs[i]), float(ts[i])
        else:
            i = int(np.argmax(qs))
            if worst_lo is None or qs[i] > worst_lo:
                worst_lo, t_lo = float(qs[i]), float(ts[i])
    if worst_hi is None and worst_lo is None:
        raise ValueError("no low half of the clock lies after t_from")
    return worst_hi, t_hi, worst_lo, t_lo


def decisions(d, vdd, nsym):
    """The symbols decoded from the 24 demux outputs, as the lane bench decodes them."""
    tstop = nsym * decks.UI
    rx, times, marginal, bubbles = lanerun.decode_demux(d, vdd, lanerun.SETTLE_SYMBOLS * decks.UI, tstop)
    return rx, times, marginal, bubbles


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("old")
    ap.add_argument("new")
    ap.add_argument("--label-old", default="old")
    ap.add_argument("--label-new", default="new")
    ap.add_argument("--plot", help="write a figure of the middle slicer's q in both runs here")
    args = ap.parse_args(argv)
    runs = {}
    for key, path, label in (("old", args.old, args.label_old), ("new", args.new, args.label_new)):
        fig = read_figures(os.path.join(path, "command.log"))
        need = ["symbol_errors", "symbols_compared", "eye_height_mv", "eye_width_ui",
                "eye0_height_mv", "eye1_height_mv", "eye2_height_mv", "lane_cpu_s",
                "symbols_simulated", "boost_code", "sampling_instant_ps"]
        miss = [n for n in need if n not in fig]
        if miss:
            raise ValueError("%s lacks %s" % (path, ", ".join(miss)))
        runs[key] = {"fig": fig, "path": path, "label": label, "d": load_waves(path)}
    vdd = 0.7
    hdr = os.path.join(args.new, "header.spice")
    if os.path.exists(hdr):
        m = re.search(r"\.param vdd=([0-9.eE+-]+)", open(hdr).read())
        if m:
            vdd = float(m.group(1))
    out = []
    ok = True
    for key in ("old", "new"):
        r = runs[key]
        f = r["fig"]
        rx, times, marg, bub = decisions(r["d"], vdd, int(f["symbols_simulated"] - 16))
        r["rx"] = rx
        bits = 2 * f["symbols_simulated"]
        out.append("## %s: %s" % (r["label"], r["path"]))
        out.append("symbol_errors = %d" % f["symbol_errors"])
        out.append("symbols_compared = %d" % f["symbols_compared"])
        out.append("symbols_simulated = %d (bits %d)" % (f["symbols_simulated"], bits))
        out.append("boost_code = %d, sampling_instant_ps = %.3f" % (f["boost_code"], f["sampling_instant_ps"]))
        for j in range(3):
            out.append("eye%d_height_mv = %.3f, eye%d_width_ui = %.4f" % (
                j, f["eye%d_height_mv" % j], j, f.get("eye%d_width_ui" % j, float("nan"))))
        out.append("eye_height_mv = %.3f, eye_width_ui = %.4f" % (f["eye_height_mv"], f["eye_width_ui"]))
        out.append("undecided_samples = %d, bubble_codes = %d" % (marg, bub))
        out.append("lane_cpu_s = %.1f" % f["lane_cpu_s"])
        out.append("lane_cpu_s_per_bit = %.3f" % (f["lane_cpu_s"] / bits))
        for s in SLICERS:
            hi, thi, lo, tlo = hold_disturbance(r["d"]["time"], r["d"]["ck10_buf"],
                                                r["d"]["%s_slicer_q" % s], vdd,
                                                lanerun.SETTLE_SYMBOLS * decks.UI)
            out.append("slicer_%s_q_while_keeper_holds: lowest high %s V%s, highest low %s V%s" % (
                s, "%.3f" % hi if hi is not None else "-", " at %.1f ps" % (thi * 1e12) if thi else "",
                "%.3f" % lo if lo is not None else "-", " at %.1f ps" % (tlo * 1e12) if tlo else ""))
    a, b = runs["old"], runs["new"]
    n = min(len(a["rx"]), len(b["rx"]))
    diff = [i for i in range(n) if a["rx"][i] != b["rx"][i]]
    out.append("## comparison")
    out.append("decoded symbols compared between the runs = %d, differing = %d%s" % (
        n, len(diff), (" (first at word %d)" % (diff[0] // 8)) if diff else ""))
    if diff or n == 0:
        ok = False
    for k in ("eye0_height_mv", "eye1_height_mv", "eye2_height_mv", "eye_height_mv"):
        dv = b["fig"][k] - a["fig"][k]
        out.append("%s: %s %.3f, %s %.3f, difference %+.3f mV" % (
            k, a["label"], a["fig"][k], b["label"], b["fig"][k], dv))
    ca = a["fig"]["lane_cpu_s"] / (2 * a["fig"]["symbols_simulated"])
    cb = b["fig"]["lane_cpu_s"] / (2 * b["fig"]["symbols_simulated"])
    out.append("lane_cpu_s_per_bit: %s %.3f, %s %.3f (ratio %.2f)" % (a["label"], ca, b["label"], cb, ca / cb))
    if args.plot:
        plot_hold(args.plot, runs, vdd)
        out.append("figure: %s" % args.plot)
    print("\n".join(out))
    return 0 if ok else 1


def plot_hold(path, runs, vdd, slicer="mid", span=600e-12):
    """The slicer's q with ck10 at the slicers and ck5 / ck5b at the demux, in each run, over
    `span` from the low half of ck10 in which the old run's q moved most."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    a = runs["old"]["d"]
    hi, thi, lo, tlo = hold_disturbance(a["time"], a["ck10_buf"], a["%s_slicer_q" % slicer], vdd,
                                        lanerun.SETTLE_SYMBOLS * decks.UI)
    tw = thi if hi is not None and (lo is None or vdd - hi > lo) else tlo
    t0 = tw - span / 2
    fig, axs = plt.subplots(2, 1, figsize=(7, 5), dpi=90, sharex=True)
    for ax, key in zip(axs, ("old", "new")):
        r = runs[key]
        d = r["d"]
        sel = (d["time"] >= t0) & (d["time"] <= t0 + span)
        tp = (d["time"][sel] - t0) * 1e12
        ax.plot(tp, d["ck10_buf"][sel], color="0.75", lw=0.8, label="ck10 at the slicers")
        ax.plot(tp, d["ck5_buf"][sel], color="tab:green", lw=0.6, ls="--", label="ck5 at the demux")
        ax.plot(tp, d["ck5b_buf"][sel], color="tab:olive", lw=0.6, ls=":", label="ck5b at the demux")
        ax.plot(tp, d["%s_slicer_q" % slicer][sel], color="tab:red", lw=1.2, label="%s slicer q" % slicer)
        ax.axhline(vdd / 2, color="k", lw=0.4)
        ax.set_ylabel("V")
        ax.set_title("%s (%s)" % (r["label"], os.path.relpath(r["path"])), fontsize=8)
        ax.grid(alpha=0.3)
    axs[0].legend(fontsize=6, loc="center right")
    axs[1].set_xlabel("time from %.0f ps (ps)" % (t0 * 1e12))
    fig.suptitle("Slicer q while only its keeper holds it (ck10 low), whole lane", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


if __name__ == "__main__":
    sys.exit(main())
