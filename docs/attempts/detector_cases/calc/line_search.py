exec(open('docs/attempts/detector_cases/calc/line_params.py').read().split("out = []")[0])
MS = {'tt': 1.0, 'ss': 21.12/22.56, 'ff': 24.00/22.56}   # nmos_rvt at Vgs = 0 (overlap), per fin
AS = [0.0]
def bands(c, Rhp, Chp, Cdh, ah, Rlp, Clp, al):
    rs = cs = RS[c]; m = M[c]; as_ = AS[0]
    cser = Chp*((1-as_)*cs + as_*MS[c])
    ch = cser + Cdh*((1-ah)*cs + ah*m) + CP
    cl = Clp*((1-al)*cs + al*m) + CP
    return {"bf_hp_corner_hz": 1/(2*math.pi*Rhp*rs*ch), "bf_hp_gain": cser/ch,
            "bf_lp_corner_hz": 1/(2*math.pi*Rlp*rs*cl), "bf_lp_gain": 1.0}
import sys
out = []
for as_ in (0.0, 1.0):
  AS[0] = as_
  for fh0 in (3.0e9, 3.5e9, 4.0e9, 4.39e9, 5.0e9):
    for fl0 in (0.2e9, 0.25e9, 0.3e9, 0.4e9):
      for ah in (0, 0.5, 1.0):
        for al in (0, 0.5, 1.0):
          bs = None
          for g0 in np.linspace(0.40, 0.75, 36):
            p = params(fh0, g0, ah, fl0, al)
            if p[2] < 0: continue
            s = score(p)
            if bs is None or s > bs[0]: bs = (s, g0)
          if bs: out.append((bs[0], as_, fh0, bs[1], ah, fl0, al))
out.sort(reverse=True)
for o in out[:30]: print('%.3f series_dev %.0f fh %.2f g %.3f ah %.2f fl %.0f al %.1f' % (o[0], o[1], o[2]/1e9, o[3], o[4], o[5]/1e6, o[6]))
