"""Record of the calculation of the record "detector_cases, attempt 4" (docs/attempts/detector_cases/).
Decisions and mean rectifier difference of a detector run's transients (det_tran_<lo|hi>.txt), read with notar.detector.decisions.
It reads run folders under build/sim of the tree it was run in (they are not committed), so from a
clean clone it runs only after those benches have been run again under the same names."""
import os
ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "..", ".."))
import sys
sys.path.insert(0, ROOT)
import numpy as np
from notar import detector as det, spice
VDD = {"tt": 0.7, "ss": 0.665, "ff": 0.735}
def read(run, c, tag):
    fn = ROOT + "/build/sim/%s_%s/spec/detector/%s/det_tran_%s.txt" % (run, c, c, tag)
    names, a = spice.read_wrdata(fn, ncols=6)
    t = a[:, 0]
    dec = det.decisions(t, a[:, 2], a[:, 1], a[:, 3], VDD[c])
    sel = (t >= det.T_RST) & (t <= dec[0][0])
    rect = float(np.trapezoid(a[sel, 5], t[sel]) / (t[sel][-1] - t[sel][0]))
    return [(round(d[1]*1e3, 3), d[2]) for d in dec], rect * 1e3
if __name__ == "__main__":
    run = sys.argv[1]
    for c in ["tt", "ss", "ff"]:
        for tag in ["lo", "hi"]:
            try:
                print(run, c, tag, read(run, c, tag))
            except Exception as e:
                print(run, c, tag, "n/a", str(e)[:80])
