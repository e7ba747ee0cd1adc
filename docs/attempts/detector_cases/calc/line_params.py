exec(open('docs/attempts/detector_cases/calc/line_model.py').read().split("base = (")[0])
def params(fh0, g0, ah, fl0, al, Rhp=10e3, Rlp=40e3):
    ch = 1/(2*math.pi*Rhp*fh0); Chp = g0*ch; Cdh = ch - Chp - CP
    Clp = 1/(2*math.pi*Rlp*fl0) - CP
    return (Rhp, Chp, Cdh, ah, Rlp, Clp, al)
def score(p):
    r = evaluate(p)
    return min(x for c in r for _, x, _ in r[c][4])
out = []
for fh0 in np.arange(2.5e9, 5.01e9, 0.25e9):
  for fl0 in (0.15e9, 0.2e9, 0.25e9, 0.3e9, 0.4e9, 0.5e9):
    for ah in (0, 0.25, 0.5):
      for al in (0.6, 0.8, 1.0):
        bs = None
        for g0 in np.linspace(0.40, 0.70, 61):
          p = params(fh0, g0, ah, fl0, al)
          if p[2] < 0: continue
          s = score(p)
          if bs is None or s > bs[0]: bs = (s, g0)
        if bs: out.append((bs[0], fh0, bs[1], ah, fl0, al))
out.sort(reverse=True)
for o in out[:25]: print('%.3f fh %.2f g %.3f ah %.2f fl %.0f al %.1f' % (o[0], o[1]/1e9, o[2], o[3], o[4]/1e6, o[5]))
