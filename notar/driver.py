"""The bench driver: PRBS7 PAM4 as two PWL voltage sources, each behind 50 ohm.

At a matched 100 ohm load (50 ohm a side) the differential levels are -250, -83.3, +83.3,
+250 mV (500 mVppd); the open-circuit source levels are twice those. Edges are linear
ramps whose 20 to 80 % time is 15 ps (25 ps from 0 to 100 %), centred on the symbol
boundaries. A 150 fF pad loads each side at the driver's end of the channel.
"""
from .prbs import pam4_symbols

UI = 100e-12            # 10 GBd
SWING_PPD = 0.500       # V, differential peak to peak at the matched load
EDGE_20_80 = 15e-12     # s
RAMP = EDGE_20_80 / 0.6  # s, 0 to 100 % of a linear ramp
R_SOURCE = 50.0         # ohm a side
C_PAD = 150e-15         # F a side
V_CM = 0.45             # V, open-circuit common mode of the driver


def load_levels():
    """Differential levels at the matched load for symbol indices 0..3 (V)."""
    return [SWING_PPD / 2 * (2 * j - 3) / 3 for j in range(4)]


def pwl_points(symbols, scale):
    """PWL (time, value) knots of `scale` times the load level of each symbol."""
    lv = load_levels()
    pts = [(0.0, scale * lv[symbols[0]])]
    for k in range(1, len(symbols)):
        a, b = scale * lv[symbols[k - 1]], scale * lv[symbols[k]]
        tb = k * UI
        pts.append((tb - RAMP / 2, a))
        pts.append((tb + RAMP / 2, b))
    pts.append((len(symbols) * UI, scale * lv[symbols[-1]]))
    return pts


def _pwl(name, node, pts, cm, ac=None, no_breaks=False):
    # knot times to 10 fs, exactly (k UI +- RAMP/2): four significant digits, as this once
    # wrote, moved the edges by up to 5 ps past 10 ns, and 1 ps quantisation from 1 ns
    if no_breaks:
        return pwl_bsource(name, node, [(t, cm + v) for t, v in pts])
    pairs = ["%.2fp %.6g" % (round(t * 1e14) / 100.0, cm + v) for t, v in pts]
    rows = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    acs = " ac %g" % ac if ac is not None else ""
    return "V%s %s 0%s PWL(\n+ %s )" % (name, node, acs, "\n+ ".join(rows))


def pwl_bsource(name, node, pts):
    """A B source whose voltage is the piecewise-linear function of time through the knots
    pts [(t s, v V)]: the same wave as a PWL source, but ngspice sets no breakpoint at its
    knots (a PWL or PULSE source makes the step land on each knot, cuts the step after it
    to a tenth and restarts the integration at first order). Knot times to 10 fs."""
    pairs = ["%.2fp, %.6g" % (round(t * 1e14) / 100.0, v) for t, v in pts]
    rows = [", ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return "B%s %s 0 V = pwl(TIME,\n+ %s)" % (name, node, ",\n+ ".join(rows))


def netlist(symbols, outp="txp", outn="txn", cm=V_CM, ac=False, no_breaks=False):
    """SPICE lines of the driver: sources, 50 ohm a side, 150 fF pads on outp/outn.
    Each source swings half the open-circuit differential level about `cm`. With ac=True
    the sources also carry an ac excitation of 1 V open-circuit differential (+-0.5 V).
    With no_breaks=True (transients only) each source is a B source of the same wave
    (pwl_bsource), Btxp and Btxn in place of Vtxp and Vtxn."""
    if ac and no_breaks:
        raise ValueError("the driver's B sources carry no ac excitation")
    pts = pwl_points(symbols, 1.0)   # open circuit is twice the load level: half a side
    return "\n".join([
        "* bench driver: PRBS7 PAM4, %d symbols, 500 mVppd at a matched load, "
        "15 ps (20-80 %%) edges, 50 ohm a side, 150 fF pad a side" % len(symbols),
        _pwl("txp", "txp_s", pts, cm, 0.5 if ac else None, no_breaks),
        _pwl("txn", "txn_s", [(t, -v) for t, v in pts], cm, -0.5 if ac else None, no_breaks),
        "Rtxp txp_s %s %g" % (outp, R_SOURCE),
        "Rtxn txn_s %s %g" % (outn, R_SOURCE),
        "Ctxp %s 0 %g" % (outp, C_PAD),
        "Ctxn %s 0 %g" % (outn, C_PAD),
    ])


def symbols(n, seed=0x7F):
    return pam4_symbols(n, seed)
