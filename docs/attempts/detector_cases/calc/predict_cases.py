import sys, json, math, numpy as np
sys.path.insert(0, '.')
from notar import det_bands as db, driver, detector
runs = {'tt': ('build/sim/detector_tt_3a/spec/detector/tt', 5),
        'ss': ('build/sim/detector_ss_3a/spec/detector/ss', 4),
        'ff': ('build/sim/detector_ff_3a/spec/detector/ff', 7),
        'tt_old': ('build/sim/detector_tt_base/spec/detector/tt', 5),
        'ss_old': ('/work/main/build/sim/detector_ss/spec/detector/ss', 4),
        'ff_old': ('/work/main/build/sim/detector_ff/spec/detector/ff', 7)}
T_RST = detector.T_RST; P = detector.PRBS_PERIOD_S
rises = [T_RST + P - detector.DECISION_GAP, T_RST + P]
for name, (d, best) in runs.items():
    fig = json.load(open(d + '/detector_figures.json'))
    f, hs = db.read_ac(d)
    nsym = int(math.ceil((rises[-1] + 0.35e-9) / driver.UI)) + 2
    syms = driver.symbols(nsym)
    for tag, code in (('lo', best - 2), ('hi', best + 2)):
        if not 0 <= code <= 7: continue
        t, v = db.ctle_waveform(f, hs[code], syms, t_end=rises[-1] + 0.1e-9)
        p1 = db.predict_decision(t, v, fig, T_RST, rises[0])
        p2 = db.predict_decision(t, v, fig, T_RST, rises[1])
        tr = (fig.get('case_%s_int_first_mv' % tag), fig.get('case_%s_int_mv' % tag))
        print('%-6s %s code %d: predicted %+.3f / %+.3f mV, transient %+.3f / %+.3f mV' % (name, tag, code, 1e3*p1, 1e3*p2, tr[0], tr[1]))
