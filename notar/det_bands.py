"""The boost detector's band calculation: where the band-energy balance falls among the
boost codes, from each code's transfer from the driver to the CTLE output.

Inputs: the ac of driver, channel and lane at each boost code (the CTLE output difference
per volt of open-circuit driver difference, on a uniform grid f = df, 2 df, ...), and the
band filters as first-order sections (corner and pass gain of each band, as the detector's
block bench prints them: bf_hp_corner_hz, bf_hp_gain, bf_lp_corner_hz, bf_lp_gain).

What it gives, per code:
  * the mean square of each band at the CTLE output for PRBS7 PAM4 (the 127-symbol line
    spectrum of the bench driver's pattern, edges included) and for random PAM4 (the
    continuous spectrum of independent levels): hp_ms, lp_ms;
  * the ratio R = hp_ms / lp_ms (with unit gains: the bands' shape only), and its rise from
    one code to the next;
  * the weighted balance g_lp^2 lp_ms - g_hp^2 hp_ms, whose sign the detector reads:
    positive means "more boost" (det_q = 1).
The weight is chosen so that the balance lands at the code of the largest calculated eye:
g_hp / g_lp = 1 / sqrt(R_target), R_target the geometric mean over the corners given of R at
each corner's best code (balance_weight).

predict_decision() runs the detector's own first-order model (band filters, square law,
rectifier output filter, leaky integrator) on the time waveform of the CTLE output for the
bench's symbols, so that a bench's integration window can be checked before it is run.

Run `python3 -m notar.det_bands DIR [DIR ...]` on folders holding boost_ac_<code>.txt (the
lane bench's and the detector bench's ac files) to print the table again; with
`--best CODE ...` (one a folder) it also prints, for the bench's cases at best - 2 and best + 2,
how far the calculated balance keeps each sign (case_margins: the ratio margin, positive when
right) and the least of them (least_margin_pct).
"""
import argparse
import math
import os
import sys

import numpy as np

from . import driver, prbs, spice

UI = driver.UI
CODES = 8


def read_ac(folder, pattern="boost_ac_%d.txt"):
    """(f, H[code]) from the ac files of one run: columns f, real, imag of the CTLE output
    difference per volt of open-circuit driver difference."""
    f0, hs = None, []
    for code in range(CODES):
        path = os.path.join(folder, pattern % code)
        names, a = spice.read_wrdata(path, ncols=3)
        f = a[:, 0]
        if f0 is None:
            f0 = f
        elif f.size != f0.size or np.any(np.abs(f - f0) > 1e-6 * f0):
            raise ValueError("%s has another frequency grid" % path)
        hs.append(a[:, 1] + 1j * a[:, 2])
    return f0, np.array(hs)


def _check_grid(f, h):
    f = np.asarray(f, float)
    h = np.asarray(h, complex)
    if f.size < 16 or h.shape[-1] != f.size:
        raise ValueError("band calculation needs 16 or more frequency points with values")
    df = f[1] - f[0]
    if df <= 0 or np.any(np.abs(np.diff(f) - df) > 1e-6 * df) or abs(f[0] - df) > 1e-6 * df:
        raise ValueError("band calculation needs a uniform grid starting at one step")
    return f, h


def _interp(f, h, fq):
    """h at frequencies fq (linear in real and imaginary parts); the lowest point stands for
    DC, and h is zero above the grid."""
    fg = np.concatenate(([0.0], f))
    hg = np.concatenate(([h[0].real], h))
    out = np.interp(fq, fg, hg.real) + 1j * np.interp(fq, fg, hg.imag)
    out[fq > f[-1]] = 0.0
    return out


def band_gains(fq, bands):
    """|H|^2 of the first-order high and low bands at frequencies fq."""
    x = fq / bands["bf_hp_corner_hz"]
    hp = bands["bf_hp_gain"] ** 2 * x ** 2 / (1 + x ** 2)
    lp = bands["bf_lp_gain"] ** 2 / (1 + (fq / bands["bf_lp_corner_hz"]) ** 2)
    return hp, lp


def source_spectrum(syms, fmax=32e9):
    """Line spectrum of the bench driver's open-circuit difference repeating the symbols
    (levels of driver.load_levels doubled: the open-circuit source; linear edges of
    driver.RAMP), up to fmax: returns (frequencies m / (N UI), one-sided power of each
    line, V^2). The symbol sequence's DFT repeats every 1/UI; the pulse shape sets the rest."""
    a = 2.0 * np.asarray(driver.load_levels())[np.asarray(syms)]
    n = a.size
    A = np.fft.fft(a) / n
    m = np.arange(int(fmax * n * UI) + 1)
    fm = m / (n * UI)
    shape = np.sinc(fm * UI) * np.sinc(fm * driver.RAMP)
    p = 2.0 * np.abs(A[m % n] * shape) ** 2     # one-sided: the negative frequencies' half
    p[0] = np.abs(A[0]) ** 2                    # the pattern's mean (its DC line)
    return fm, p


def energies_prbs(f, h, bands, syms=None):
    """(hp_ms, lp_ms) in V^2 of the CTLE output's bands for the periodic pattern `syms`
    (default: one PRBS7 period of PAM4 from state 0x7F, the bench driver's)."""
    f, h = _check_grid(f, h)
    if syms is None:
        syms = prbs.pam4_symbols(prbs.PRBS7_PERIOD)
    fm, p = source_spectrum(syms)
    y = p * np.abs(_interp(f, h, fm)) ** 2
    ghp, glp = band_gains(fm, bands)
    return float(np.sum(y * ghp)), float(np.sum(y * glp))


def energies_random(f, h, bands, fmax=None):
    """(hp_ms, lp_ms) in V^2 for random independent PAM4 levels (the continuous spectrum:
    variance of the open-circuit level times UI sinc^2 of the symbol and of the edge)."""
    f, h = _check_grid(f, h)
    lv = 2.0 * np.asarray(driver.load_levels())
    var = float(np.mean(lv ** 2))
    df = (f[1] - f[0]) / 4
    fq = np.arange(df, (fmax or f[-1]) + df / 2, df)
    psd = 2 * var * UI * (np.sinc(fq * UI) * np.sinc(fq * driver.RAMP)) ** 2   # one-sided
    y = psd * np.abs(_interp(f, h, fq)) ** 2
    ghp, glp = band_gains(fq, bands)
    return float(np.sum(y * ghp) * df), float(np.sum(y * glp) * df)


def unit_bands(bands):
    """The same bands with unit pass gains (their shape only)."""
    b = dict(bands)
    b["bf_hp_gain"] = 1.0
    b["bf_lp_gain"] = 1.0
    return b


def ratio_table(f, hs, bands, syms=None):
    """Per code: hp_ms, lp_ms (unit gains, PRBS7), R = hp/lp, R for random PAM4, and the
    weighted balance g_lp^2 lp - g_hp^2 hp with the gains of `bands` (V^2)."""
    ub = unit_bands(bands)
    rows = []
    for code, h in enumerate(hs):
        hp, lp = energies_prbs(f, h, ub, syms)
        hpr, lpr = energies_random(f, h, ub)
        bal = bands["bf_lp_gain"] ** 2 * lp - bands["bf_hp_gain"] ** 2 * hp
        rows.append({"code": code, "hp_ms": hp, "lp_ms": lp, "ratio": hp / lp,
                     "ratio_random": hpr / lpr, "balance_v2": bal})
    return rows


def balance_weight(ratios_at_best):
    """g_hp / g_lp that balances the bands at the given ratios: 1 / sqrt of their geometric
    mean (one ratio a corner, each at that corner's best code)."""
    r = np.asarray(ratios_at_best, float)
    if r.size == 0 or np.any(r <= 0):
        raise ValueError("balance_weight needs positive ratios")
    return float(1.0 / math.sqrt(math.exp(np.mean(np.log(r)))))


def balance_code(rows, bands):
    """Fractional code where the weighted balance crosses zero (interpolated in the log of
    the ratio); None if it does not cross within the codes."""
    w = (bands["bf_lp_gain"] / bands["bf_hp_gain"]) ** 2
    lr = [math.log(r["ratio"] / w) for r in rows]
    for c in range(len(lr) - 1):
        if lr[c] <= 0 < lr[c + 1] or lr[c] < 0 <= lr[c + 1]:
            return c + (-lr[c]) / (lr[c + 1] - lr[c])
    return None


def case_margins(rows, bands, best):
    """The bench's cases at one corner (best - 2 expecting "more boost", best + 2 expecting
    "less", each only within the codes) and how far the calculated balance keeps each sign:
    a list of (tag, code, margin, balance_v2), where margin is ln(w / R) at best - 2 and
    ln(R / w) at best + 2 (w = (g_lp / g_hp)^2, the ratio that balances), positive when the
    sign is right, and balance_v2 the weighted balance g_lp^2 lp - g_hp^2 hp (V^2)."""
    if not rows or any(r.get("ratio", 0) <= 0 for r in rows):
        raise ValueError("case_margins needs each code's positive band ratio")
    if not 0 <= best < len(rows):
        raise ValueError("best code %r is not one of the %d codes" % (best, len(rows)))
    w = (bands["bf_lp_gain"] / bands["bf_hp_gain"]) ** 2
    out = []
    if best - 2 >= 0:
        r = rows[best - 2]
        out.append(("lo", best - 2, math.log(w / r["ratio"]), r["balance_v2"]))
    if best + 2 < len(rows):
        r = rows[best + 2]
        out.append(("hi", best + 2, math.log(r["ratio"] / w), r["balance_v2"]))
    return out


def least_margin(margins):
    """The smallest margin of the cases of several corners (lists from case_margins) and
    where it falls: (margin, index of the corner, tag). Raises on no case at all."""
    worst = None
    for i, ms in enumerate(margins):
        for tag, _code, m, _bal in ms:
            if worst is None or m < worst[0]:
                worst = (m, i, tag)
    if worst is None:
        raise ValueError("least_margin: no case at any corner")
    return worst


# ------------------------------------------------------------------ time-domain model

def ctle_waveform(f, h, syms, dt=1e-12, t_end=None):
    """CTLE output difference (V) for the bench driver's PWL of `syms` from t = 0, by the
    linear transfer h (per volt of open-circuit driver difference). Returns (t, v)."""
    f, h = _check_grid(f, h)
    n_sym = len(syms)
    t_end = t_end or n_sym * UI
    pts = driver.pwl_points(syms, 2.0)      # open-circuit difference: twice the load level
    # the record: the run and as long again of the last level, padded so the FFT does not wrap
    nrec = int(2 ** math.ceil(math.log2(2.5 * max(t_end, n_sym * UI) / dt)))
    t = np.arange(nrec) * dt
    tp = [p[0] for p in pts]
    vp = [p[1] for p in pts]
    x = np.interp(t, tp, vp)
    x[t > tp[-1]] = vp[-1]
    # taper the tail to the first level so the record is periodic without a step
    tail = t > 1.5 * tp[-1]
    x[tail] = vp[0] + (vp[-1] - vp[0]) * np.maximum(0.0, 1 - (t[tail] - 1.5 * tp[-1]) / (0.3 * tp[-1]))
    X = np.fft.rfft(x)
    fq = np.fft.rfftfreq(nrec, dt)
    v = np.fft.irfft(X * _interp(f, h, fq), nrec)
    sel = t <= t_end
    return t[sel], v[sel]


def _first_order(t, u, tau, kind):
    """Exact discretisation of a first-order low-pass (kind 'lp') or high-pass ('hp')."""
    dt = t[1] - t[0]
    a = math.exp(-dt / tau)
    y = np.empty_like(u)
    s = u[0] if kind == "lp" else 0.0     # starts at rest on the first value
    for i in range(u.size):
        s = a * s + (1 - a) * u[i]
        y[i] = s
    if kind == "lp":
        return y
    return u - y


def predict_decision(t, v, p, t_rst, t_dec, tau_rect=1e-9):
    """Integrator difference (V) at t_dec for the CTLE output v(t), with the detector's
    first-order model of parameters p (the block bench's figures): bands, then
    k x (band)^2 through the rectifier's output filter (tau_rect), then
    d(out)/dt = gain (lp_rect - hp_rect) - out / tau from 0 at t_rst."""
    hp = p["bf_hp_gain"] * _first_order(t, v, 1 / (2 * math.pi * p["bf_hp_corner_hz"]), "hp")
    lp = p["bf_lp_gain"] * _first_order(t, v, 1 / (2 * math.pi * p["bf_lp_corner_hz"]), "lp")
    rh = _first_order(t, p["rect_k_v_per_v2"] * hp ** 2, tau_rect, "lp")
    rl = _first_order(t, p["rect_k_v_per_v2"] * lp ** 2, tau_rect, "lp")
    dt = t[1] - t[0]
    out = 0.0
    a = math.exp(-dt / p["int_tau_s"])
    for i in range(t.size):
        if t[i] < t_rst:
            out = 0.0
            continue
        if t[i] > t_dec:
            break
        out = a * out + (1 - a) * p["int_gain_per_s"] * p["int_tau_s"] * \
            (rl[i] - rh[i] + p.get("int_offset_v", 0.0))
    return out


# ------------------------------------------------------------------ command line

# The band filter's figures at tt (det_blocks), for a folder that holds no detector_figures.json
DEFAULT_BANDS = {"bf_hp_corner_hz": 4.39e9, "bf_hp_gain": 0.579,
                 "bf_lp_corner_hz": 0.30e9, "bf_lp_gain": 1.0}


def folder_bands(folder, fallback):
    """The bands that the detector bench measured in that run (detector_figures.json), else
    `fallback`; returns (bands, where they came from)."""
    import json
    p = os.path.join(folder, "detector_figures.json")
    if os.path.exists(p):
        with open(p) as f:
            fig = json.load(f)
        missing = [k for k in DEFAULT_BANDS if k not in fig]
        if missing:
            raise ValueError("%s has no %s" % (p, ", ".join(missing)))
        return {k: float(fig[k]) for k in DEFAULT_BANDS}, p
    return dict(fallback), "the command line"


def main(argv=None):
    ap = argparse.ArgumentParser(description="band-energy ratio of each boost code")
    ap.add_argument("folders", nargs="+", help="run folders holding boost_ac_<code>.txt")
    ap.add_argument("--best", type=int, nargs="*", default=None,
                    help="best boost code of each folder, in order (for the weight)")
    ap.add_argument("--given-bands", action="store_true",
                    help="use the bands of the command line even where a run has its own")
    for k, v in DEFAULT_BANDS.items():
        ap.add_argument("--" + k.replace("_", "-"), type=float, default=v)
    a = ap.parse_args(argv)
    given = {k: getattr(a, k) for k in DEFAULT_BANDS}
    at_best, margins = [], []
    for i, d in enumerate(a.folders):
        bands, src = (given, "the command line") if a.given_bands else folder_bands(d, given)
        print("# bands from %s" % src)
        f, hs = read_ac(d)
        rows = ratio_table(f, hs, bands)
        print("# %s: high band %.3g Hz, gain %.3g; low band %.3g Hz, gain %.3g"
              % (d, bands["bf_hp_corner_hz"], bands["bf_hp_gain"], bands["bf_lp_corner_hz"],
                 bands["bf_lp_gain"]))
        print("# code  hp_rms_mV  lp_rms_mV  R(prbs7)  step_%  R(random)  balance_mV2")
        for r in rows:
            step = "" if r["code"] == 0 else "%6.1f" % (
                100 * (r["ratio"] / rows[r["code"] - 1]["ratio"] - 1))
            print("  %d  %8.2f  %8.2f  %8.3f  %6s  %8.3f  %10.1f" % (
                r["code"], 1e3 * math.sqrt(r["hp_ms"]), 1e3 * math.sqrt(r["lp_ms"]),
                r["ratio"], step, r["ratio_random"], 1e6 * r["balance_v2"]))
        bc = balance_code(rows, bands)
        print("balance_code = %s" % ("none" if bc is None else "%.2f" % bc))
        if a.best is not None and i < len(a.best):
            at_best.append(rows[a.best[i]]["ratio"])
            ms = case_margins(rows, bands, a.best[i])
            margins.append(ms)
            for tag, code, m, bal in ms:
                print("case %s (code %d): ratio margin %+.1f %%, weighted balance %+.1f mV^2"
                      % (tag, code, 100 * (math.exp(m) - 1), 1e6 * bal))
    if at_best:
        print("weight_hp_over_lp = %.4f" % balance_weight(at_best))
    if any(margins):
        m, i, tag = least_margin(margins)
        print("least_margin_pct = %.1f (%s, case %s)" % (100 * (math.exp(m) - 1), a.folders[i], tag))
    return 0


if __name__ == "__main__":
    sys.exit(main())
