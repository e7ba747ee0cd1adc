import sys, math, itertools, numpy as np
sys.path.insert(0, '.')
from notar import det_bands as db
D = {'tt': 'build/sim/detector_tt_base/spec/detector/tt',
     'ss': '/work/main/build/sim/detector_ss/spec/detector/ss',
     'ff': '/work/main/build/sim/detector_ff/spec/detector/ff'}
best = {'tt': int(sys.argv[1]) if len(sys.argv) > 1 else 5, 'ss': 4, 'ff': 7}
RS = {'tt': 1.0, 'ss': 1.15, 'ff': 0.85}
M = {'tt': 1.0, 'ss': 53.1/65.0, 'ff': 81.8/65.0}     # slvt gate C at the CTLE CM
K = {'tt': 2.14, 'ss': 1.69, 'ff': 2.44}
AC = {c: db.read_ac(d) for c, d in D.items()}
CP = 0.277e-15
def bands(c, Rhp, Chp, Cdh, ah, Rlp, Clp, al):
    rs = cs = RS[c]; m = M[c]
    ch = Chp*cs + Cdh*((1-ah)*cs + ah*m) + CP
    cl = Clp*((1-al)*cs + al*m) + CP
    return {"bf_hp_corner_hz": 1/(2*math.pi*Rhp*rs*ch), "bf_hp_gain": Chp*cs/ch,
            "bf_lp_corner_hz": 1/(2*math.pi*Rlp*rs*cl), "bf_lp_gain": 1.0}
cache = {}
def energies(c, fh, fl):
    key = (c, round(fh/1e6), round(fl/1e5))
    if key not in cache:
        f, hs = AC[c]
        b = {"bf_hp_corner_hz": fh, "bf_hp_gain": 1, "bf_lp_corner_hz": fl, "bf_lp_gain": 1}
        cache[key] = [db.energies_prbs(f, h, b) for h in hs]
    return cache[key]
def evaluate(p, verbose=False):
    res = {}
    for c in ('tt', 'ss', 'ff'):
        b = bands(c, *p)
        e = energies(c, b["bf_hp_corner_hz"], b["bf_lp_corner_hz"])
        w = (b["bf_lp_gain"]/b["bf_hp_gain"])**2
        R = [hp/lp for hp, lp in e]
        bal = [K[c]*(b["bf_lp_gain"]**2*lp - b["bf_hp_gain"]**2*hp)*1e3 for hp, lp in e]
        rows = [{"ratio": r} for r in R]
        bc = db.balance_code(rows, b)
        B = best[c]
        m = []
        if B-2 >= 0: m.append(('lo', math.log(w/R[B-2]), bal[B-2]))
        if B+2 <= 7: m.append(('hi', math.log(R[B+2]/w), -bal[B+2]))
        res[c] = (b, R, w, bc, m, bal)
        if verbose:
            print(c, 'hp %.2f GHz g %.3f lp %.0f MHz w %.3f bc %s' % (b["bf_hp_corner_hz"]/1e9, b["bf_hp_gain"], b["bf_lp_corner_hz"]/1e6, w, 'none' if bc is None else '%.2f' % bc),
                  ' R:', ' '.join('%.2f' % r for r in R))
            print('    bal mV:', ' '.join('%+.2f' % x for x in bal), ' margins', ' '.join('%s %.1f%% %.2fmV' % (t, 100*x, y) for t, x, y in m))
    return res
base = (10e3, 1.92e-15, 1.43e-15, 0.0, 40e3, 13e-15, 0.0)
print('== present design'); evaluate(base, True)
print('== low band MOS, high band shunt MOS (a=1)'); evaluate((10e3, 1.92e-15, 1.43e-15, 1.0, 40e3, 13e-15, 1.0), True)
print('== low band 0.8 MOS, high shunt 1'); evaluate((10e3, 1.92e-15, 1.43e-15, 1.0, 40e3, 13e-15, 0.8), True)

def params(fh0, g0, ah, fl0, al, Rhp=10e3, Rlp=40e3):
    ch = 1/(2*math.pi*Rhp*fh0); Chp = g0*ch; Cdh = ch - Chp - CP
    Clp = 1/(2*math.pi*Rlp*fl0) - CP
    return (Rhp, Chp, Cdh, ah, Rlp, Clp, al)
def score(p):
    r = evaluate(p)
    return min(x for c in r for _, x, _ in r[c][4])
best_s = None
for fh0 in (3e9, 3.5e9, 4.4e9, 5.5e9):
  for fl0 in (0.15e9, 0.3e9, 0.6e9):
    for ah in (0, 0.5, 1.0):
      for al in (0, 0.5, 0.8, 1.0):
        for g0 in np.linspace(0.40, 0.70, 31):
          p = params(fh0, g0, ah, fl0, al)
          if p[2] < 0: continue
          s = score(p)
          if best_s is None or s > best_s[0]:
            best_s = (s, fh0, g0, ah, fl0, al)
        # print best g for this combo
print(best_s)
s, fh0, g0, ah, fl0, al = best_s
evaluate(params(fh0, g0, ah, fl0, al), True)
