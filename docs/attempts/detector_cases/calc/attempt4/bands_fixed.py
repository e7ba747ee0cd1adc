"""Record of the calculation of the record "detector_cases, attempt 4" (docs/attempts/detector_cases/).
The band ratio per code at bands fixed in frequency (4.39 GHz and 300 MHz) on each corner's ac.
It reads run folders under build/sim of the tree it was run in (they are not committed), so from a
clean clone it runs only after those benches have been run again under the same names."""
import os
ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "..", ".."))
import sys, math
sys.path.insert(0, ROOT)
from notar import det_bands as db
for c in ["tt", "ss", "ff"]:
    d = ROOT + "/build/sim/detector_a_%s/spec/detector/%s" % (c, c)
    f, hs = db.read_ac(d)
    for fh, fl in [(4.39e9, 0.3e9)]:
        bands = {"bf_hp_corner_hz": fh, "bf_hp_gain": 1, "bf_lp_corner_hz": fl, "bf_lp_gain": 1}
        rows = db.ratio_table(f, hs, bands)
        print(c, fh, fl, "R:", " ".join("%.3f" % r["ratio"] for r in rows))
