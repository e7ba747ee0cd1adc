#!/usr/bin/env python3
"""Plot of the logic bench's training trace: codes against time, one panel a case.

Usage: python3 benches/logic/plot_training.py TRACE.csv OUT.png [CASE ...]
TRACE.csv is tb_logic's trace (time_ns, case, phase, boost, thr_hi, thr_mid, thr_lo, os_en), a
line at every change; the codes are drawn as steps. Default cases: the nominal one (a) and the
channel beyond the CTLE's reach (b). Fails on a missing file, a missing column or an empty case.
"""
import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

PHASES = {0: "idle", 1: "reset", 2: "offset", 3: "boost", 4: "threshold", 5: "done", 6: "failed", 7: "link"}
COLUMNS = ["time_ns", "case", "phase", "boost", "thr_hi", "thr_mid", "thr_lo", "os_en"]


def read(path):
    with open(path) as f:
        r = csv.DictReader(f)
        if r.fieldnames != COLUMNS:
            raise ValueError("%s: columns %s, expected %s" % (path, r.fieldnames, COLUMNS))
        rows = {}
        for row in r:
            rows.setdefault(row["case"], []).append(
                {k: (row[k] if k == "case" else float(row[k])) for k in COLUMNS})
    return rows


def main(argv):
    if len(argv) < 3:
        print(__doc__)
        return 2
    rows = read(argv[1])
    cases = argv[3:] or [c for c in rows if c.startswith(("a_", "b_"))]
    if not cases:
        raise ValueError("%s: no case to plot" % argv[1])
    fig, axes = plt.subplots(len(cases), 1, figsize=(9, 3.2 * len(cases)), squeeze=False)
    for ax, case in zip(axes[:, 0], cases):
        if case not in rows or not rows[case]:
            raise ValueError("%s: case %s has no rows" % (argv[1], case))
        rr = rows[case]
        # up to the first line of a final phase (done, failed) and the pins' change a word clock
        # later (notar_core registers its outputs); the checks after it hold the codes
        end = next((i for i, r in enumerate(rr) if int(r["phase"]) in (5, 6)), len(rr) - 1)
        rr = [r for i, r in enumerate(rr) if i <= end or r["time_ns"] <= rr[end]["time_ns"] + 20.0]
        t0 = rr[0]["time_ns"]
        t = [(r["time_ns"] - t0) / 1000.0 for r in rr]
        t_end = t[-1] + 0.1 * (t[-1] - t[0] + 1e-3)
        for key, lab in (("thr_hi", "thr_hi"), ("thr_mid", "thr_mid"), ("thr_lo", "thr_lo")):
            ax.step(t + [t_end], [r[key] for r in rr] + [rr[-1][key]], where="post", label=lab)
        ax.set_ylabel("DAC code")
        ax.set_ylim(-5, 132)
        ax2 = ax.twinx()
        ax2.step(t + [t_end], [r["boost"] for r in rr] + [rr[-1]["boost"]], where="post",
                 color="k", label="boost")
        ax2.set_ylabel("boost code")
        ax2.set_ylim(-0.5, 7.5)
        last = None
        for ti, r in zip(t, rr):
            if r["phase"] != last:
                ax.axvline(ti, color="0.8", lw=0.8)
                ax.text(ti, 128, PHASES.get(int(r["phase"]), "?"), fontsize=7, rotation=90, va="top")
                last = r["phase"]
        ax.set_title("%s: codes during training (logic bench, model through DPI)" % case, fontsize=9)
        h1, l1 = ax.get_legend_handles_labels()
        h2, l2 = ax2.get_legend_handles_labels()
        ax.legend(h1 + h2, l1 + l2, loc="center right", fontsize=7)
    axes[-1, 0].set_xlabel("time from the case's first code change (us)")
    fig.tight_layout()
    fig.savefig(argv[2], dpi=110)
    print("wrote %s" % argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
