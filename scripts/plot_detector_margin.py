"""The detector's decision value per mismatch sample, from the detector mismatch bench's
design-run records in docs/sweeps/ (transistors, schematic): docs/plots/detector_margin_per_sample.png.

Reads, and only these (each must exist and parse, or the script fails):
  detector_mismatch_present_tt.txt   the detector before the offset cancel, tt, 30 seeds: per
                                     sample "hi X mV q=.., lo Y mV q=.." (the integrator's output
                                     difference at the decision: raw offset plus signal)
  detector_mismatch_cancel_tt_design.txt, _ss_quick.txt, _ff_quick.txt   the cancel, an earlier
                                     revision of its circuits, 2 / 1 / 1 seeds: per sample
                                     "lo x .. dec D q ..; hi x .. dec D q .." (tt's record; dec:
                                     det_cmp's input at the decision, att (VA - VB) + (rp - rn)),
                                     or the bench's own "# sample" line (ss, ff), whose hi / lo
                                     figures are that same decision value
A right sign is positive at best - 2 (more boost) and negative at best + 2.
Usage: python3 scripts/plot_detector_margin.py [--out PNG]
"""
import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SWEEPS = os.path.join(ROOT, "docs", "sweeps")
PRESENT = "detector_mismatch_present_tt.txt"
CANCEL = [("tt", "detector_mismatch_cancel_tt_design.txt"),
          ("ss", "detector_mismatch_cancel_ss_quick.txt"),
          ("ff", "detector_mismatch_cancel_ff_quick.txt")]

_PRESENT_RE = re.compile(r"^# sample (d\d+) \(seed \d+\): .*; hi ([-+0-9.]+) mV q=[01]( WRONG)?, "
                         r"lo ([-+0-9.]+) mV q=[01]( WRONG)?")
_CANCEL_RE = re.compile(r"^sample (d\d+): .*; lo x [-+0-9.]+ dec ([-+0-9.]+) q [01]; "
                        r"hi x [-+0-9.]+ dec ([-+0-9.]+) q [01];")


def parse_present(text):
    """[(sample, lo_mv, hi_mv)] from the present detector's record; an empty or garbled record
    fails. A sample line that starts like one but does not match is an error."""
    out = []
    for ln in text.splitlines():
        if ln.startswith("# sample d"):
            m = _PRESENT_RE.match(ln)
            if not m:
                raise ValueError("unparsed sample line: %r" % ln[:120])
            out.append((m.group(1), float(m.group(4)), float(m.group(2))))
    if not out:
        raise ValueError("no sample lines")
    return out


def parse_cancel(text):
    """[(sample, lo_dec_mv, hi_dec_mv)] from a cancel record; empty or garbled fails."""
    out = []
    for ln in text.splitlines():
        if ln.startswith("sample d"):
            m = _CANCEL_RE.match(ln)
            if not m:
                raise ValueError("unparsed sample line: %r" % ln[:120])
            out.append((m.group(1), float(m.group(2)), float(m.group(3))))
    if not out:
        raise ValueError("no sample lines")
    return out


def parse_record(text):
    """A cancel record in either form: "sample d.." lines (parse_cancel) when there are any,
    else the bench's "# sample d.." lines (parse_present)."""
    if any(ln.startswith("sample d") for ln in text.splitlines()):
        return parse_cancel(text)
    return parse_present(text)


def wrong_signs(rows):
    """Decisions of the wrong sign: lo must be > 0, hi < 0."""
    return sum((lo <= 0) + (hi >= 0) for _, lo, hi in rows)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.path.join(ROOT, "docs", "plots", "detector_margin_per_sample.png"))
    a = ap.parse_args(argv)
    with open(os.path.join(SWEEPS, PRESENT)) as f:
        present = parse_present(f.read())
    cancel = []
    for corner, name in CANCEL:
        with open(os.path.join(SWEEPS, name)) as f:
            cancel += [(corner,) + r for r in parse_record(f.read())]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(10, 4), gridspec_kw={"width_ratios": [3, 1.4]})
    x = range(1, len(present) + 1)
    ax1.plot(x, [r[1] for r in present], "o", label="best - 2 (right if > 0)")
    ax1.plot(x, [r[2] for r in present], "s", mfc="none", label="best + 2 (right if < 0)")
    ax1.axhline(0, color="k", lw=0.8)
    ax1.set_yscale("symlog", linthresh=1.0)
    ax1.set_xlabel("sample (fixed seed)")
    ax1.set_ylabel("integrator output at the decision (mV)")
    ax1.set_title("before the cancel, tt: %d wrong of %d" % (wrong_signs(present), 2 * len(present)),
                  fontsize=10)
    ax1.legend(fontsize=8)
    lab = ["%s %s" % (c, s) for c, s, _, _ in cancel]
    xs = range(1, len(cancel) + 1)
    ax2.plot(xs, [r[2] for r in cancel], "o", label="best - 2")
    ax2.plot(xs, [r[3] for r in cancel], "s", mfc="none", label="best + 2")
    ax2.axhline(0, color="k", lw=0.8)
    ax2.set_xticks(list(xs))
    ax2.set_xticklabels(lab, fontsize=8)
    ax2.set_ylabel("det_cmp input at the decision (mV)")
    ax2.set_title("with the cancel (earlier revision):\n%d wrong of %d" %
                  (wrong_signs([r[1:] for r in cancel]), 2 * len(cancel)), fontsize=10)
    ax2.legend(fontsize=8)
    fig.suptitle("Detector under mismatch, transistors (schematic), design runs of bench "
                 "detector_mismatch (docs/sweeps/)", fontsize=9)
    fig.tight_layout()
    fig.savefig(a.out, dpi=90)
    print("wrote %s" % a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
