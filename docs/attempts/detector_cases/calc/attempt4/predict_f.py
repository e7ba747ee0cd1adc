"""Record of the calculation of the record "detector_cases, attempt 4" (docs/attempts/detector_cases/).
predict.py and search.py over the structures with no DC voltage across a MOS capacitor (Cdh scaled or overlap, the low band's capacitor overlap) and weights.
It reads run folders under build/sim of the tree it was run in (they are not committed), so from a
clean clone it runs only after those benches have been run again under the same names."""
import os
ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "..", ".."))
import sys; sys.argv = ["x"]; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import predict as P
from search import evaluate, bands
import math
P.AC = {c: P.db.read_ac(ROOT + "/build/sim/detector_d_%s/spec/detector/%s" % (c, c)) for c in ["tt","ss","ff"]}
import search; search.AC = P.AC
OFF = {"tt": -0.17, "ss": 0.0, "ff": -0.33}
for (dh, li, lo) in [(0, 0, 1), (0.5, 0, 1), (0,0,0.75)]:
    for g in [0.57, 0.585, 0.60, 0.615, 0.63]:
        least, res = evaluate(g, dh, li, lo)
        s = []; worst = 9
        for c, codes in [("tt",(1,5)),("ss",(1,5)),("ff",(2,6))]:
            b = bands(c, g, dh, li, lo)
            pr = [P.predict(c, k, b, run="detector_d") for k in codes]
            worst = min(worst, min(pr[0]) + OFF[c], -max(pr[1]) - OFF[c])
            s.append("%s bal %.2f lo %+.2f/%+.2f hi %+.2f/%+.2f" % (c, res[c][1] or -1, pr[0][0], pr[0][1], pr[1][0], pr[1][1]))
        print("dh %g li %g lo %g g %.3f least %+.0f%% worst(off) %.2f | " % (dh, li, lo, g, 100*(math.exp(least)-1), worst) + " | ".join(s))
