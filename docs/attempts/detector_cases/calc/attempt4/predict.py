"""Record of the calculation of the record "detector_cases, attempt 4" (docs/attempts/detector_cases/).
The detector's time-domain model (notar.det_bands.predict_decision) at the bench's own symbols and decision times, on a run's ac and block figures.
It reads run folders under build/sim of the tree it was run in (they are not committed), so from a
clean clone it runs only after those benches have been run again under the same names."""
import os
ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "..", ".."))
import sys, math
sys.path.insert(0, ROOT)
from search import *
from notar import detector as det, driver
def blockfig(c, run="detector_a"):
    d = ROOT + "/build/sim/%s_%s/spec/detector/%s" % (run, c, c)
    out = {}
    for L in open(d + "/detector_block_figures.txt"):
        if "=" in L and not L.startswith("#"):
            k, v = L.split("="); out[k.strip()] = float(v)
    return out
def predict(c, code, b=None, run="detector_a"):
    p = blockfig(c, run)
    if b: p.update(b)
    f, hs = AC[c]
    t_rst = det.T_RST
    rises = [t_rst + det.PRBS_PERIOD_S - k * det.DECISION_GAP for k in reversed(range(det.N_DECISIONS))]
    t_stop = rises[-1] + 0.35e-9
    nsym = int(math.ceil(t_stop / driver.UI)) + 2
    syms = driver.symbols(nsym)
    t, v = db.ctle_waveform(f, hs[code], syms, dt=1e-12, t_end=t_stop)
    return [db.predict_decision(t, v, p, t_rst, td) * 1e3 for td in rises]
if __name__ == "__main__":
    for c, codes in [("tt", (1, 5)), ("ss", (1, 5)), ("ff", (2, 6))]:
        for k in codes:
            print(c, k, "predicted int mV (first, last): %+.3f %+.3f" % tuple(predict(c, k)))
