import sys, json, math, numpy as np
sys.path.insert(0, '.')
from notar import det_bands as db, driver, detector
runs = {'tt': ('build/sim/detector_tt_3a/spec/detector/tt', 5),
        'ss': ('build/sim/detector_ss_3a/spec/detector/ss', 4),
        'ff': ('build/sim/detector_ff_3a/spec/detector/ff', 7)}
OFF = {'tt': -0.21e-3, 'ss': -0.02e-3, 'ff': -0.46e-3}
RS = {'tt': 1.0, 'ss': 1.15, 'ff': 0.85}
M = {'tt': 1.0, 'ss': 53.1/65.0, 'ff': 81.8/65.0}
MS = {'tt': 1.0, 'ss': 21.12/22.56, 'ff': 24.00/22.56}
CP = 0.277e-15
T_RST = detector.T_RST; P = detector.PRBS_PERIOD_S
rises = [T_RST + P - detector.DECISION_GAP, T_RST + P]
W = {}
for c, (d, best) in runs.items():
    fig = json.load(open(d + '/detector_figures.json'))
    f, hs = db.read_ac(d)
    nsym = int(math.ceil((rises[-1] + 0.35e-9) / driver.UI)) + 2
    syms = driver.symbols(nsym)
    W[c] = (fig, [(tag, code) + db.ctle_waveform(f, hs[code], syms, t_end=rises[-1] + 0.1e-9)
                  for tag, code in (('lo', best - 2), ('hi', best + 2)) if 0 <= code <= 7])
def bands(c, g0, al, as_=1.0, fh0=4.39e9, fl0=0.3e9, Rhp=10e3, Rlp=40e3):
    ch0 = 1/(2*math.pi*Rhp*fh0); Chp = g0*ch0; Cdh = ch0 - Chp - CP
    Clp = 1/(2*math.pi*Rlp*fl0) - CP
    rs = cs = RS[c]
    cser = Chp*((1-as_)*cs + as_*MS[c]); ch = cser + Cdh*cs + CP
    cl = Clp*((1-al)*cs + al*M[c]) + CP
    return {"bf_hp_corner_hz": 1/(2*math.pi*Rhp*rs*ch), "bf_hp_gain": cser/ch,
            "bf_lp_corner_hz": 1/(2*math.pi*Rlp*rs*cl), "bf_lp_gain": 1.0}
def margins(g0, al, as_=1.0, verbose=False):
    out = []
    for c, (fig, cases) in W.items():
        p = dict(fig); p.update(bands(c, g0, al, as_))
        for tag, code, t, v in cases:
            a = [db.predict_decision(t, v, p, T_RST, r) + OFF[c] for r in rises]
            m = min(a) if tag == 'lo' else -max(a)
            out.append(m)
            if verbose: print('  %s %s code %d: %+.3f / %+.3f mV (hp %.2f GHz g %.3f lp %.0f MHz)' % (c, tag, code, 1e3*a[0], 1e3*a[1], p['bf_hp_corner_hz']/1e9, p['bf_hp_gain'], p['bf_lp_corner_hz']/1e6))
    return min(out)
print('built (0.592, 0.65):'); margins(0.592, 0.65, verbose=True)
best = None
for as_ in (1.0, 0.0):
  for al in (0.0, 0.25, 0.4, 0.5, 0.65):
    for g0 in np.linspace(0.50, 0.62, 25):
        m = margins(g0, al, as_)
        if best is None or m > best[0]: best = (m, g0, al, as_)
    print('as %.0f al %.2f done, best so far %s' % (as_, al, best), flush=True)
print(best); margins(best[1], best[2], best[3], verbose=True)

print('== final (0.548 a la 88 fins, al 0.25): predicted + offset at the last decision, every code')
g0 = 1.985/3.625
for c, (d, best) in runs.items():
    fig = json.load(open(d + '/detector_figures.json'))
    f, hs = db.read_ac(d)
    nsym = int(math.ceil((rises[-1] + 0.35e-9) / driver.UI)) + 2
    syms = driver.symbols(nsym)
    p = dict(fig); p.update(bands(c, g0, 0.25))
    vals = []
    for code in range(8):
        t, v = db.ctle_waveform(f, hs[code], syms, t_end=rises[-1] + 0.1e-9)
        vals.append(db.predict_decision(t, v, p, T_RST, rises[1]) + OFF[c])
    zc = None
    for k in range(7):
        if vals[k] > 0 >= vals[k+1]:
            zc = k + vals[k] / (vals[k] - vals[k+1])
    print(c, ' '.join('%+.2f' % (1e3*x) for x in vals), 'crossing', zc)
