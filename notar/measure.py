"""The lane's measurements: PAM4 eyes, thermometer decoding, alignment with the sent
symbols, the worst of three eyes, digital sampling and energy per bit.

Conventions: times in seconds, voltages in volts, symbol level indices 0..3 (0 lowest).
Each function raises ValueError on input it cannot measure, rather than returning a guess.
"""
import numpy as np


# ------------------------------------------------------------------ resampling

def resample(t, v, dt):
    """Waveform (t, v) on a uniform grid of step dt (linear interpolation)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 2 or t.size != v.size:
        raise ValueError("waveform needs matching time and value arrays of 2 or more points")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    tu = np.arange(t[0], t[-1], dt)
    return tu, np.interp(tu, t, v)


# ------------------------------------------------------------------ eyes

def symbol_timing(t, v, symbols, ui, k0, k1, search, step=0.5e-12):
    """Time of symbol 0's cursor: the delay d in [search[0], search[1]) at which the samples
    v(d + k ui), k0 <= k < k1, correlate best with the sent levels (the main cursor).
    """
    lv = np.array([2 * s - 3 for s in symbols[k0:k1]], float)
    if lv.size < 8 or np.std(lv) == 0:
        raise ValueError("too few symbols, or no level change, to time the waveform")
    ks = np.arange(k0, k1)
    ds = np.arange(search[0], search[1], step)
    cs = np.full(ds.size, -np.inf)
    for n, d in enumerate(ds):
        ts = d + ks * ui
        if ts[0] < t[0] or ts[-1] > t[-1]:
            continue
        x = np.interp(ts, t, v)
        cs[n] = np.dot(x - x.mean(), lv - lv.mean())
    i = int(np.argmax(cs))
    if not np.isfinite(cs[i]) or cs[i] <= 0:
        raise ValueError("no delay in the search range correlates with the sent symbols")
    # a flat-topped pulse gives a plateau: take the middle of the run within 0.1 % of the top
    tol = 1e-3 * cs[i]
    a = i
    while a > 0 and cs[a - 1] >= cs[i] - tol:
        a -= 1
    b = i
    while b < ds.size - 1 and cs[b + 1] >= cs[i] - tol:
        b += 1
    return float((ds[a] + ds[b]) / 2)


def eye_profiles(t, v, symbols, ui, d, k0, k1, nphase=100):
    """Height of each of the three PAM4 eyes against phase across one unit interval.

    Symbol k occupies [d + k ui - ui/2, d + k ui + ui/2). For eye j (between levels j and
    j+1) at phase p, the height is the lowest sample of symbols at level j+1 less the
    highest sample of symbols at level j. Returns (phases in s, heights shaped (3, nphase)).
    """
    phases = (np.arange(nphase) + 0.5) / nphase * ui - ui / 2
    s = np.asarray(symbols[k0:k1])
    ks = np.arange(k0, k1)
    if ks.size == 0:
        raise ValueError("no symbols in the window")
    need = d + np.array([ks[0], ks[-1]]) * ui + np.array([-ui / 2, ui / 2])
    if need[0] < t[0] or need[1] > t[-1]:
        raise ValueError("the window of symbols runs past the waveform")
    h = np.empty((3, nphase))
    for i, p in enumerate(phases):
        x = np.interp(d + ks * ui + p, t, v)
        for j in range(3):
            up, lo = x[s == j + 1], x[s == j]
            if up.size == 0 or lo.size == 0:
                raise ValueError("eye %d has no symbols on one of its levels" % j)
            h[j, i] = up.min() - lo.max()
    return phases, h


def eye_metrics(phases, heights, ui):
    """Height (V, at the best phase) and width (UI, the open run of phases around the best
    phase) of each eye; also the best phase of each. Returns a list of three dicts."""
    out = []
    n = len(phases)
    dp = (phases[-1] - phases[0]) / (n - 1) if n > 1 else ui
    for j in range(3):
        h = heights[j]
        i = int(np.argmax(h))
        if h[i] <= 0:
            out.append({"height": float(h[i]), "width": 0.0, "phase": float(phases[i])})
            continue
        a = i
        while a > 0 and h[a - 1] > 0:
            a -= 1
        b = i
        while b < n - 1 and h[b + 1] > 0:
            b += 1
        # open run from a to b, extended by linear interpolation of the crossings
        left = phases[a] - (dp * h[a] / (h[a] - h[a - 1]) if a > 0 else dp / 2)
        right = phases[b] + (dp * h[b] / (h[b] - h[b + 1]) if b < n - 1 else dp / 2)
        out.append({"height": float(h[i]), "width": float((right - left) / ui),
                    "phase": float(phases[i])})
    return out


def worst_eye(eyes):
    """Smallest height and smallest width over the three eyes, and which eye gave each."""
    if len(eyes) != 3:
        raise ValueError("PAM4 has three eyes, got %d" % len(eyes))
    jh = min(range(3), key=lambda j: eyes[j]["height"])
    jw = min(range(3), key=lambda j: eyes[j]["width"])
    return {"height": eyes[jh]["height"], "height_eye": jh,
            "width": eyes[jw]["width"], "width_eye": jw}


def level_medians(t, v, symbols, ui, d, k0, k1):
    """Median value at the cursor (d + k ui) of each of the four levels."""
    s = np.asarray(symbols[k0:k1])
    x = np.interp(d + np.arange(k0, k1) * ui, t, v)
    out = []
    for j in range(4):
        if not np.any(s == j):
            raise ValueError("level %d absent from the window" % j)
        out.append(float(np.median(x[s == j])))
    return out


# ------------------------------------------------------------------ decoding

def thermometer(hi, mid, lo):
    """Level index of three slicer decisions (count of ones) and whether the code is a
    thermometer code (lo >= mid >= hi). Inputs are 0 or 1."""
    for b in (hi, mid, lo):
        if b not in (0, 1):
            raise ValueError("slicer decisions are 0 or 1, got %r" % (b,))
    return hi + mid + lo, (lo >= mid >= hi)


def sample_digital(t, v, times, vdd):
    """Logic value of a full-swing node at each time: 1 above vdd/2. Also the count of
    samples within 10 % of vdd from vdd/2 (undecided levels)."""
    x = np.interp(times, t, v)
    if np.any(np.asarray(times) < t[0]) or np.any(np.asarray(times) > t[-1]):
        raise ValueError("a sampling time lies outside the waveform")
    bits = (x > vdd / 2).astype(int)
    marginal = int(np.sum(np.abs(x - vdd / 2) < 0.1 * vdd))
    return bits, marginal


def transitions(t, v, level):
    """Times at which v crosses `level` (linear interpolation)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    i = np.nonzero((v[:-1] < 0) != (v[1:] < 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def quiet_phase(times, period, nbin=64):
    """Phase in [0, period) farthest from every time given (modulo the period)."""
    ph = np.mod(np.asarray(times, float), period)
    if ph.size == 0:
        raise ValueError("no transitions to place the sampling phase against")
    cand = (np.arange(nbin) + 0.5) / nbin * period
    dist = [np.min(np.minimum(np.abs(ph - c), period - np.abs(ph - c))) for c in cand]
    return float(cand[int(np.argmax(dist))])


def align(rx, tx, offsets, first_tx=0, min_compared=1):
    """Offset `off` (rx[k] is tx[k + off]) with the fewest symbol errors, comparing only
    sent symbols from index `first_tx` on (after settling), and only offsets that compare
    at least `min_compared` symbols. Offsets are tried in the order given; a tie keeps the
    first. Returns (offset, errors, compared)."""
    rx = list(rx)
    best = None
    for off in offsets:
        ks = [k for k in range(len(rx)) if first_tx <= k + off < len(tx)]
        if len(ks) < max(min_compared, 1):
            continue
        err = sum(1 for k in ks if rx[k] != tx[k + off])
        if best is None or err < best[1]:
            best = (off, err, len(ks))
    if best is None:
        raise ValueError("nothing to compare: %d symbols received, fewer than %d overlap those sent"
                         % (len(rx), min_compared))
    return best


def best_phase(phases, heights):
    """Phase at which the smallest of the three eyes is highest, and that height."""
    worst = np.min(np.asarray(heights), axis=0)
    i = int(np.argmax(worst))
    return float(phases[i]), float(worst[i])


# ------------------------------------------------------------------ energy

def energy_per_bit(t, i_source, vdd, t0, t1, bits):
    """Energy per bit (J) drawn from a supply source between t0 and t1, for `bits` bits.

    `i_source` is the source's current as ngspice reports it (positive into its + node, so
    negative while it delivers). A source that absorbs energy on average is an error."""
    if bits <= 0 or t1 <= t0:
        raise ValueError("energy needs a positive count of bits and t1 > t0")
    t = np.asarray(t, float)
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError("energy window lies outside the waveform")
    sel = (t >= t0) & (t <= t1)
    ts = np.concatenate(([t0], t[sel], [t1]))
    ii = np.interp(ts, t, np.asarray(i_source, float))
    q = -np.trapezoid(ii, ts)
    e = vdd * q / bits
    if e < 0:
        raise ValueError("the supply absorbs energy (%.3g J/bit): check its polarity" % e)
    return float(e)


# ------------------------------------------------------------------ linear eye from ac

def pulse_response(f, h, ui, amp, ramp, zero_pad=16):
    """Response to one trapezoidal symbol of `amp` volts (from 0 to ui, linear edges of
    `ramp` centred on 0 and ui) of a system whose response is h(f), given on a uniform grid
    f = df, 2 df, ... (the value at the lowest point stands for DC). Returns (t, y)."""
    f = np.asarray(f, float)
    h = np.asarray(h, complex)
    if f.size < 16 or f.size != h.size:
        raise ValueError("pulse_response needs 16 or more frequency points with values")
    df = f[1] - f[0]
    if df <= 0 or abs(f[0] - df) > 1e-6 * df or np.any(np.abs(np.diff(f) - df) > 1e-6 * df):
        raise ValueError("pulse_response needs a uniform grid starting at one step")
    fg = np.concatenate(([0.0], f))
    hg = np.concatenate(([h[0].real], h))
    spec = amp * ui * np.sinc(fg * ui) * np.sinc(fg * ramp) * np.exp(-1j * np.pi * fg * ui)
    # the smallest record at least zero_pad times the grid's own whose step divides the UI
    n0 = 2 * (fg.size - 1) * zero_pad
    nfft = next((n for n in range(n0, n0 + 100000)
                 if abs(n * ui * df - round(n * ui * df)) < 1e-9), None)
    if nfft is None:
        raise ValueError("no record length puts a whole number of steps in the UI")
    y = np.fft.irfft(hg * spec, nfft) * nfft * df
    t = np.arange(nfft) / (nfft * df)
    return t, y


def peak_distortion_profile(t, y, ui):
    """Worst-case PAM4 eye of a pulse response y(t) to one outer-level symbol, at each
    sampling phase within one UI around the pulse's peak.

    Levels are +-1 and +-1/3 of the outer one, so at a phase with cursor p0 and other
    cursors p_n each of the three eyes is (2/3) p0 - 2 sum |p_n| high. Returns arrays
    (sampling times, eye heights, cursor values), in time order."""
    dt = t[1] - t[0]
    per = int(round(ui / dt))
    if abs(per * dt - ui) > 1e-3 * ui or per < 4:
        raise ValueError("the pulse response's time step does not divide the UI")
    # one UI centred on the middle of the run above half the peak (a flat top or a
    # ringing peak then still sits in the middle of the window)
    ipk = int(np.argmax(y))
    a, b = ipk, ipk
    while a > 0 and y[a - 1] > y[ipk] / 2:
        a -= 1
    while b < y.size - 1 and y[b + 1] > y[ipk] / 2:
        b += 1
    ipk = (a + b) // 2
    ts, eyes, curs = [], [], []
    for off in range(-(per // 2), per - per // 2):
        i0 = (ipk + off) % y.size
        idx = np.arange(i0 % per, y.size, per)
        cur = y[i0]
        isi = np.sum(np.abs(y[idx])) - abs(cur)
        ts.append(t[i0])
        eyes.append((2.0 / 3.0) * cur - 2.0 * isi)
        curs.append(cur)
    return np.array(ts), np.array(eyes), np.array(curs)


def open_run(h, i):
    """First and last index of the run of positive values of h that holds index i."""
    if h[i] <= 0:
        raise ValueError("the eye is closed at the phase given")
    a = i
    while a > 0 and h[a - 1] > 0:
        a -= 1
    b = i
    while b < len(h) - 1 and h[b + 1] > 0:
        b += 1
    return a, b


def eye_centre(phases, heights):
    """Centre in time of the smallest of the three eyes: the midpoint of the open run of
    phases (smallest eye's height above zero) that holds its highest phase. Returns
    (centre, first open phase, last open phase)."""
    worst = np.min(np.atleast_2d(np.asarray(heights)), axis=0)
    a, b = open_run(worst, int(np.argmax(worst)))
    return float((phases[a] + phases[b]) / 2), float(phases[a]), float(phases[b])


def peak_distortion_eye(t, y, ui):
    """Highest worst-case PAM4 eye over the phases of peak_distortion_profile: returns
    (eye height, cursor value, cursor time) at that phase."""
    ts, eyes, curs = peak_distortion_profile(t, y, ui)
    i = int(np.argmax(eyes))
    return float(eyes[i]), float(curs[i]), float(ts[i])
