exec(open('docs/attempts/detector_cases/calc/line_search.py').read().split("import sys\nout")[0])
def show(name, as_, ah, al, g=None):
    AS[0] = as_
    if g is None:
        g = max((score(params(4.39e9, gg, ah, 0.3e9, al)), gg) for gg in np.linspace(0.45, 0.70, 101))[1]
    r = evaluate(params(4.39e9, g, ah, 0.3e9, al))
    bcs = ' / '.join('none' if r[c][3] is None else '%.2f' % r[c][3] for c in ('tt', 'ss', 'ff'))
    ms = [(math.exp(x) - 1) * 100 for c in r for _, x, _ in r[c][4]]
    print('| %s | %.3f | %s | %s | %.1f |' % (name, g, bcs, ' / '.join('%.0f' % m for m in ms), min(ms)))
print('| option | g_hp (tt) | balance code tt / ss / ff | margins % (tt lo, hi, ss lo, hi, ff lo) | least % |')
show('RC bands (attempt 2)', 0, 0, 0, 0.529)
show('RC high band, low band on the MOS gate', 0, 0, 1)
show('high band shunt and low band on the MOS gate', 0, 1, 1)
show('overlap series capacitor, RC low band', 1, 0, 0)
show('overlap series capacitor, low band 65 % MOS gate (built)', 1, 0, 0.65, 0.592)
show('overlap series capacitor, low band 50 % MOS gate', 1, 0, 0.5)
show('overlap series capacitor, low band on the MOS gate', 1, 0, 1)
