"""Bench `slicer`: the slicer and threshold DAC mismatch run, trim and residual offset.

Run by the sign-off command as a command bench (`python3 -m notar.slicer_mc`, cells slicer,
thr_dac, os_short, ctle, rx_pad, rx_term, rx_bias, clk_buf), once a corner. It reads
SIGNOFF_HEADER (models, temperature, corner parameters) and SIGNOFF_NETLIST (the leaf cells),
works in SIGNOFF_DIR and prints `name = number` figures. It exits non-zero when a simulation
fails or a measurement cannot be made. Run it alone with `make sim BENCH=slicer CORNER=ss`.
What passes: the specification's rows slicer_offset_trimmed (offset_trimmed_max_mv at most 10 mV)
and slicer_samples (samples at least 30), at every corner.

Mismatch: ASAP7 has no statistical models, so every transistor of slicer and thr_dac gets the
instance parameter delvtrand (volts) = 15 mV / sqrt(nfin) x a gaussian drawn from a fixed seed
(the specification's mismatch: a threshold offset of 15 mV sigma for one fin, scaling as one over
the square root of the fin count). Each sample is one named seed of SEEDS below; the bench writes a
copy of slicer and thr_dac for each sample (slicer_<name>, thr_dac_<name>) with the draws in that
seed's order of the cells' device lines. The other cells keep no mismatch.

Each ngspice run holds the real front end (two rx_pad, rx_term, rx_bias with the bench's 20 uA
reference, the CTLE at boost code 0, os_short) and three slicers with their DACs on the CTLE
outputs, as in the lane; the three are three samples. ck10 is a bench square wave (0..vdd, 15 ps
edges behind 50 ohm) into one clk_buf that clocks the three slicers; each q / qb carries 2 fF (the
demux's flop D pins and wire). The pads are fed by a differential bench source of 50 ohm a side at
the driver's 0.45 V common mode; code bits and os_en come through 1 kohm.

1. Offset cancel, as the logic does it (the specification's threshold training, first part; the
   interfaces fixed for the logic): os_en = 1, pads at zero difference, so each slicer sees the
   CTLE's outputs shorted at their common mode. For the three slicers at once a successive-
   approximation search from the MSB: code = 0; for b = 6 downto 0: try code | 2^b, count the ones
   of N_OS decisions after SETTLE decisions ignored, keep the bit if ones > N_OS / 2. Then the counts
   at the result k and at k + 1 (k < 127) are taken again and the code whose count is nearer N_OS / 2
   is kept (ties: k). This bench uses N_OS = 8 and SETTLE = 2 (the logic's register fields; its
   defaults are 64 and 8). Each count is one transient that starts from the operating point at the
   trial codes: the DAC's own settling after a code step is the slicer_dc bench's figure
   (dac_settle_err_mv). A count whose three codes equal an earlier trial's is taken from that run
   (the same deck from the same operating point gives the same decisions). The slicers are
   noiseless, so away from balance a count is 0 or N_OS, and the final compare then keeps k (a
   tie): the residual lies within about one step below zero, as the logic's rule gives it.
2. Residual offset: at the trimmed codes, os_en = 0, the pads' difference ramps slowly up and back
   down (RAMP_MV at the slicer inputs, RAMP_STEP_MV a decision). For each slicer the input-referred
   threshold is the CTLE output difference (the slicer's inp - inn) at the clock edges between which
   its decisions first flip, taken on the way up and on the way down; the residual offset is their
   mean, the hysteresis their difference. A slicer that does not flip inside the ramp gets a ramp
   WIDE = 4 times wider at the same step (and fails the bench if it still does not).
   Raw offset: the residual less thp - thn at the trimmed code (read in the same run), i.e. the
   input-referred offset with the DAC at zero difference, taking the slicer's threshold gain
   (threshold over thp - thn) as 1; slicer_dc measures it within about 1 % of 1 at each corner.

Design runs (not the sign-off bench): `--groups N` runs the first N runs of three samples only;
`--drift` then measures each sample's residual again at 0 C and at 100 C with its codes held (the
corner's process, supply and passives; bench slicer_drift, make slicer-drift), and prints
residual_drift_max_mv, the largest |residual at 100 C - residual at 0 C|.

CPU time: 422 / 496 / 508 CPU s at tt / ss / ff (91 to 100 ngspice runs of about 190 transistors,
one thread each, in sequence), measured on a machine shared with other jobs (load 8 to 11 on 8
cores), where a run takes more CPU time than on an idle one.

Figures: offset_trimmed_max_mv (largest |residual|), samples, raw_offset_sigma_mv,
raw_offset_worst_mv (largest |raw|), trim_code_min / _max / _mean / _sigma, hysteresis_max_mv,
and cpu_s (the CPU seconds of the ngspice runs).
"""
import math
import os
import re
import resource
import sys
import time

import numpy as np

from . import spice
from .env import Env
from .spice import SpiceError

T_CK = 100e-12          # 10 GHz decisions
N_OS = 8                # decisions counted a trial
SETTLE = 2              # decisions ignored at the start of a trial
N_BITS = 7
RAMP_MV = 3.5           # residual ramp: -RAMP_MV .. +RAMP_MV .. -RAMP_MV at the slicer inputs
RAMP_STEP_MV = 0.5      # ramp step a decision at the slicer inputs
WIDE = 4                # a slicer that does not flip gets a ramp this many times wider, same step
FRONT_GAIN = 0.36       # bench source to slicer input: 50 ohm into the 50 ohm termination (1/2),
                        # then the CTLE's DC gain (0.72); used only to place the ramp (the slicer
                        # input is read, not assumed)
TMAX = float(os.environ.get("SLICER_MC_TMAX", "2e-12"))   # largest time step
READ_AFTER = 90e-12     # a decision is read this long after its clock edge (q settles in < 50 ps)
SIGMA_1FIN_V = 0.015    # the specification's threshold mismatch of one fin
POSITIONS = ["a", "b", "c"]   # three slicers a run on one CTLE
MISMATCH_CELLS = ["slicer", "thr_dac"]

# The named seeds: one sample each; three a run in this order.
SEEDS = [
    ("m01", 7001), ("m02", 7002), ("m03", 7003), ("m04", 7004), ("m05", 7005),
    ("m06", 7006), ("m07", 7007), ("m08", 7008), ("m09", 7009), ("m10", 7010),
    ("m11", 7011), ("m12", 7012), ("m13", 7013), ("m14", 7014), ("m15", 7015),
    ("m16", 7016), ("m17", 7017), ("m18", 7018), ("m19", 7019), ("m20", 7020),
    ("m21", 7021), ("m22", 7022), ("m23", 7023), ("m24", 7024), ("m25", 7025),
    ("m26", 7026), ("m27", 7027), ("m28", 7028), ("m29", 7029), ("m30", 7030),
]


class BenchError(RuntimeError):
    """A measurement of this bench could not be made."""


# ------------------------------------------------------------------ seeded cells

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
_ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
_NFIN = re.compile(r"\bnfin\s*=\s*([0-9]+)\b", re.IGNORECASE)


def subckt_lines(text, name):
    """The lines of `.subckt name ... .ends` in a netlist; BenchError if absent or unclosed."""
    out, inside = [], False
    for ln in text.splitlines():
        m = _SUBCKT.match(ln)
        if not inside and m and m.group(1).lower() == name.lower():
            inside = True
        if inside:
            out.append(ln)
            if _ENDS.match(ln):
                return out
    if inside:
        raise BenchError("subcircuit %s has no .ends" % name)
    raise BenchError("subcircuit %s not in the netlist" % name)


def seeded_subckt(lines, new_name, rng):
    """A copy of a subcircuit renamed `new_name` whose every transistor (a line starting with N)
    gets delvtrand = SIGMA_1FIN_V / sqrt(nfin) x a gaussian of `rng`, drawn in line order.
    Returns (text, draws) with draws a list of (device, nfin, delvtrand in volts)."""
    out, draws = [], []
    m = _SUBCKT.match(lines[0]) if lines else None
    if not m:
        raise BenchError("not a subcircuit")
    for i, ln in enumerate(lines):
        if i == 0:
            out.append(re.sub(r"(?i)^(\s*\.subckt\s+)\S+", r"\g<1>" + new_name, ln))
            continue
        s = ln.strip()
        if s[:1] in ("N", "n") and not s.startswith("*"):
            if "delvtrand" in s.lower():
                raise BenchError("%s already carries delvtrand" % s.split()[0])
            f = _NFIN.search(s)
            if not f or int(f.group(1)) < 1:
                raise BenchError("transistor without a fin count: %s" % s)
            nfin = int(f.group(1))
            dv = SIGMA_1FIN_V / math.sqrt(nfin) * float(rng.standard_normal())
            draws.append((s.split()[0], nfin, dv))
            out.append("%s delvtrand=%.6e" % (ln.rstrip(), dv))
        else:
            out.append(ln)
    if not draws:
        raise BenchError("subcircuit %s has no transistor" % lines[0].split()[1])
    return "\n".join(out), draws


def seeded_cells(netlist_text, name, seed):
    """The seeded copies of slicer and thr_dac for sample `name` (numpy default_rng(seed)):
    returns (text, draws by cell)."""
    rng = np.random.default_rng(seed)
    texts, draws = [], {}
    for cell in MISMATCH_CELLS:
        t, d = seeded_subckt(subckt_lines(netlist_text, cell), "%s_%s" % (cell, name), rng)
        texts.append(t)
        draws[cell] = d
    return "\n".join(texts), draws


# ------------------------------------------------------------------ the logic's search

def sar_trim(count, n_os=N_OS, n_slicers=3):
    """The offset-cancel search of the logic for `n_slicers` at once.

    count(codes) -> ones counted of n_os decisions by each slicer at those codes.
    Returns (codes, trace) with trace a list of (codes tried, counts)."""
    code = [0] * n_slicers
    trace = []
    for b in range(N_BITS - 1, -1, -1):
        trial = [c | (1 << b) for c in code]
        ones = _checked_counts(count(trial), n_slicers, n_os)
        trace.append((trial, ones))
        code = [t if o > n_os / 2 else c for c, t, o in zip(code, trial, ones)]
    ones_k = _checked_counts(count(list(code)), n_slicers, n_os)
    trace.append((list(code), ones_k))
    up = [min(c + 1, 2 ** N_BITS - 1) for c in code]
    ones_k1 = _checked_counts(count(up), n_slicers, n_os)
    trace.append((up, ones_k1))
    final = []
    for c, o0, o1 in zip(code, ones_k, ones_k1):
        if c < 2 ** N_BITS - 1 and abs(o1 - n_os / 2) < abs(o0 - n_os / 2):
            final.append(c + 1)
        else:
            final.append(c)
    return final, trace


def _checked_counts(ones, n, n_os):
    ones = list(ones)
    if len(ones) != n or any((not isinstance(o, (int, np.integer))) or o < 0 or o > n_os
                             for o in ones):
        raise BenchError("counts %r are not %d counts of 0..%d" % (ones, n, n_os))
    return [int(o) for o in ones]


# ------------------------------------------------------------------ reading the runs

def clock_edges(t, ck, vh):
    """Times at which `ck` rises through vh (linear interpolation)."""
    t = np.asarray(t, float)
    ck = np.asarray(ck, float)
    if t.size < 2 or t.size != ck.size or not np.all(np.isfinite(ck)):
        raise BenchError("clock waveform missing or garbled")
    i = np.nonzero((ck[:-1] < vh) & (ck[1:] >= vh))[0]
    return t[i] + (vh - ck[i]) * (t[i + 1] - t[i]) / (ck[i + 1] - ck[i])


def decisions(t, edges, q, vh, read_after=READ_AFTER):
    """The decision of each clock edge: q read `read_after` after it (1 above vh)."""
    t = np.asarray(t, float)
    tr = np.asarray(edges, float) + read_after
    if tr.size == 0 or tr[-1] > t[-1]:
        raise BenchError("a decision lies beyond the end of the run")
    qv = np.interp(tr, t, np.asarray(q, float))
    return (qv > vh).astype(int)


def count_ones(dec, settle=SETTLE, n_os=N_OS):
    """Ones among decisions settle .. settle + n_os - 1."""
    dec = np.asarray(dec)
    if dec.size < settle + n_os:
        raise BenchError("%d decisions, %d needed" % (dec.size, settle + n_os))
    return int(dec[settle:settle + n_os].sum())


def ramp_threshold(vin, dec, i_top):
    """Input-referred threshold from a ramp up (edges 0..i_top) and back down (i_top..end).

    vin: the slicer's input difference at each clock edge; dec: the decision of that edge.
    The threshold on the way up is the mean of the inputs of the last 0 and the first 1 of the
    first 0 -> 1 flip; on the way down, of the last 1 and the first 0 of the first 1 -> 0 flip.
    Returns (mean of the two, up - down). BenchError when a way has no flip, or does not start
    on the side that it must leave."""
    vin = np.asarray(vin, float)
    dec = np.asarray(dec).astype(int)
    if vin.size != dec.size or not (1 <= i_top < vin.size - 1):
        raise BenchError("ramp data garbled")
    up_v, up_d = vin[:i_top + 1], dec[:i_top + 1]
    dn_v, dn_d = vin[i_top:], dec[i_top:]
    if up_d[0] != 0 or dn_d[0] != 1:
        raise BenchError("the ramp does not span the threshold")
    iu = np.nonzero(up_d[1:] != up_d[:-1])[0]
    idn = np.nonzero(dn_d[1:] != dn_d[:-1])[0]
    if iu.size == 0 or idn.size == 0:
        raise BenchError("no decision flip inside the ramp")
    u = (up_v[iu[0]] + up_v[iu[0] + 1]) / 2
    d = (dn_v[idn[0]] + dn_v[idn[0] + 1]) / 2
    return (u + d) / 2, u - d


def worst_abs(values):
    """The value of largest magnitude (its sign kept); BenchError on an empty list."""
    v = [float(x) for x in values]
    if not v or not all(np.isfinite(v)):
        raise BenchError("no values, or a value that is not finite")
    return max(v, key=abs)


def summary(samples):
    """Figures of the run from a list of dicts with code, residual_mv, raw_mv, hysteresis_mv."""
    if not samples:
        raise BenchError("no samples")
    res = [s["residual_mv"] for s in samples]
    raw = [s["raw_mv"] for s in samples]
    codes = np.array([s["code"] for s in samples], float)
    hy = [s["hysteresis_mv"] for s in samples]
    return {
        "offset_trimmed_max_mv": abs(worst_abs(res)),
        "offset_trimmed_worst_signed_mv": worst_abs(res),
        "samples": len(samples),
        "raw_offset_sigma_mv": float(np.std(raw, ddof=1)) if len(raw) > 1 else 0.0,
        "raw_offset_mean_mv": float(np.mean(raw)),
        "raw_offset_worst_mv": abs(worst_abs(raw)),
        "trim_code_min": float(codes.min()),
        "trim_code_max": float(codes.max()),
        "trim_code_mean": float(codes.mean()),
        "trim_code_sigma": float(codes.std(ddof=1)) if codes.size > 1 else 0.0,
        "hysteresis_max_mv": abs(worst_abs(hy)),
    }


# ------------------------------------------------------------------ decks

def front_end(vdd, names, codes, os_en, pad_pwl):
    """Bench sources, front end and three slicers; names: the samples at the positions."""
    L = ["Vdd vdd 0 {vdd}",
         "* reference current: 20 uA pushed into iref, 1 Mohm across the source",
         "Iref 0 iref 20u", "Riref iref 0 1meg",
         "* pads: differential bench source, 50 ohm a side, driver common mode 0.45 V",
         "Vpcm pcm 0 0.45",
         "Vpd pdp pcm pwl(%s)" % pad_pwl,
         ]
    L += ["Rpp pdp padp 50",
          "Vpdn pdn pcm pwl(%s)" % _negate_pwl(pad_pwl),
          "Rpn pdn padn 50",
          "Xpadp padp vdd 0 rx_pad", "Xpadn padn vdd 0 rx_pad",
          "Xterm padp padn vtt vdd 0 rx_term",
          "Xbias iref vbn vtt vdd 0 rx_bias",
          "Vb0 b0 0 0", "Vb1 b1 0 0", "Vb2 b2 0 0",
          "Xctle padp padn outp outn b0 b1 b2 vbn vdd 0 ctle",
          "Vosen osen_s 0 %g" % (vdd if os_en else 0.0), "Rosen osen_s os_en 1k",
          "Xos outp outn os_en vdd 0 os_short",
          "* ck10: 0..vdd, 15 ps (20-80 %) edges, behind 50 ohm, into one clk_buf",
          "Vck ck_s 0 PULSE(0 %g 37.5p 25p 25p 25p 100p)" % vdd,
          "Rck ck_s ck 50",
          "Xck ck cki vdd 0 clk_buf"]
    for pos, name, code in zip(POSITIONS, names, codes):
        bits = ["%s_d%d" % (pos, j) for j in range(N_BITS)]
        for j in range(N_BITS):
            L.append("V%s_d%d %s_d%d_s 0 %g" % (pos, j, pos, j, vdd if (code >> j) & 1 else 0.0))
            L.append("R%s_d%d %s_d%d_s %s_d%d 1k" % (pos, j, pos, j, pos, j))
        L.append("Xdac_%s %s thp_%s thn_%s vbn vdd 0 thr_dac_%s" % (pos, " ".join(bits), pos, pos, name))
        L.append("Xslc_%s outp outn thp_%s thn_%s cki q_%s qb_%s vdd 0 slicer_%s"
                 % (pos, pos, pos, pos, pos, name))
        L.append("Cq_%s q_%s 0 2f" % (pos, pos))
        L.append("Cqb_%s qb_%s 0 2f" % (pos, pos))
    return L


def _negate_pwl(pwl):
    f = pwl.split()
    return " ".join(x if i % 2 == 0 else "%.6g" % (-float(x)) for i, x in enumerate(f))


def pad_ramp(span_mv, step_mv, settle):
    """Pad-side PWL (positive side, volts) of a ramp of the slicer input -span..+span..-span with
    step_mv a decision, after `settle` decisions at -span; returns (pwl, n_up, tstop).
    The source's difference is the slicer's divided by FRONT_GAIN (an estimate: the slicer input
    is read, not assumed)."""
    n_up = int(math.ceil(2 * span_mv / step_mv))
    t0 = settle * T_CK + 37.5e-12 + 12.5e-12
    t1 = t0 + n_up * T_CK
    t2 = t1 + n_up * T_CK
    v = span_mv / FRONT_GAIN / 2e3   # a side, volts
    pts = [(0.0, -v), (t0, -v), (t1, v), (t2, -v)]
    pwl = " ".join("%.6gp %.6g" % (t * 1e12, x) for t, x in pts)
    return pwl, n_up, t2 + 2 * T_CK


class Group:
    """One ngspice circuit: three samples on one front end."""

    def __init__(self, env, netlist_text, samples, tag):
        self.env = env
        self.samples = samples            # [(name, seed)] * 3
        self.tag = tag
        self.cells = []
        for name, seed in samples:
            t, _ = seeded_cells(netlist_text, name, seed)
            self.cells.append(t)
        self.cells_path = os.path.join(env.dir, "cells_%s.sp" % tag)
        with open(self.cells_path, "w") as f:
            f.write("* seeded copies of slicer and thr_dac, samples %s\n"
                    % ", ".join(n for n, _ in samples))
            f.write("\n".join(self.cells) + "\n")
        self.runs = 0
        self.cpu = 0.0
        self.counted = {}

    def run(self, name, codes, os_en, pad_pwl, tstop):
        env = self.env
        out = os.path.join(env.dir, "%s_%s.txt" % (self.tag, name))
        vecs = ["v(cki)"] + ["v(q_%s)" % p for p in POSITIONS] + ["v(outp)-v(outn)"] + \
            ["v(thp_%s)-v(thn_%s)" % (p, p) for p in POSITIONS]
        lines = ["* slicer mismatch bench %s, run %s (corner %s)" % (self.tag, name, env.corner),
                 ".include %s" % env.header, ".include %s" % env.netlist,
                 ".include %s" % self.cells_path]
        lines += front_end(env.vdd, [n for n, _ in self.samples], codes, os_en, pad_pwl)
        lines += [".option method=gear maxord=2",
                  ".tran 1p %gp 0 %gp" % (tstop * 1e12, TMAX * 1e12),
                  ".control", "set wr_singlescale", "set wr_vecnames", "run",
                  "wrdata %s %s" % (out, " ".join(vecs)), ".endc"]
        path = os.path.join(env.dir, "%s_%s.sp" % (self.tag, name))
        with open(path, "w") as f:
            f.write("\n".join(lines) + "\n.end\n")
        c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        spice.run(path, env.dir)
        c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (c1.ru_utime - c0.ru_utime) + (c1.ru_stime - c0.ru_stime)
        self.runs += 1
        print("  run %s: %.1f CPU s" % (name, (c1.ru_utime - c0.ru_utime) + (c1.ru_stime - c0.ru_stime)))
        sys.stdout.flush()
        names, a = spice.read_wrdata(out, ncols=1 + len(vecs))
        t = a[:, 0]
        vh = env.vdd / 2
        edges = clock_edges(t, a[:, 1], vh)
        edges = edges[edges + READ_AFTER <= t[-1]]
        decs = [decisions(t, edges, a[:, 2 + i], vh) for i in range(len(POSITIONS))]
        vin = np.interp(edges, t, a[:, 5])
        vth = [np.interp(edges, t, a[:, 6 + i]) for i in range(len(POSITIONS))]
        return edges, decs, vin, vth

    def count(self, codes):
        key = tuple(codes)
        if key in self.counted:
            # the same deck again: a run from the operating point is deterministic
            return list(self.counted[key])
        tstop = (SETTLE + N_OS) * T_CK + 37.5e-12 + READ_AFTER + 20e-12
        zero = "0 0 %gp 0" % (tstop * 1e12)
        name = "trim%02d" % self.runs
        edges, decs, _, _ = self.run(name, codes, 1, zero, tstop)
        ones = [count_ones(d) for d in decs]
        self.counted[key] = list(ones)
        return ones

    def residual(self, codes, span_mv=RAMP_MV):
        pwl, n_up, tstop = pad_ramp(span_mv, RAMP_STEP_MV, SETTLE)
        edges, decs, vin, vth = self.run("ramp%g" % span_mv, codes, 0, pwl, tstop)
        # edges 0..SETTLE-1 sit at the start; the ramp's top is SETTLE + n_up edges in
        i0 = SETTLE
        i_top = SETTLE + n_up
        print("  ramp at the slicer inputs: %+.2f .. %+.2f mV" % (1e3 * vin[i0:].min(), 1e3 * vin[i0:].max()))
        out = []
        for i in range(len(POSITIONS)):
            v = vin[i0:] * 1e3
            d = decs[i][i0:]
            try:
                off, hy = ramp_threshold(v, d, i_top - i0)
            except BenchError as e:
                out.append(e)
                continue
            out.append((off, hy, float(np.mean(vth[i][i0:])) * 1e3))
        return out


_TEMP = re.compile(r"^\s*\.temp\s+\S+\s*$", re.IGNORECASE | re.MULTILINE)


def header_at_temp(text, temp_c):
    """The corner header with its .temp line set to temp_c; BenchError if it has not one."""
    if len(_TEMP.findall(text)) != 1:
        raise BenchError("the corner header has no single .temp line")
    return _TEMP.sub(".temp %g" % temp_c, text)


def drift_group(env, netlist_text, samples, tag, codes, temps=(0, 100)):
    """Residual offsets of a run's samples at other temperatures with the codes held (the
    process, supply and passives of the corner). Returns {temp: [residual mV]}, CPU s, runs."""
    with open(env.header) as f:
        head = f.read()
    out, cpu, runs = {}, 0.0, 0
    for t in temps:
        h = os.path.join(env.dir, "header_%gC.spice" % t)
        with open(h, "w") as f:
            f.write(header_at_temp(head, t))
        e = type("E", (), {})()
        e.__dict__.update(env.__dict__)
        e.header = h
        e.corner = "%s at %g C" % (env.corner, t)
        g = Group(e, netlist_text, samples, "%s_%gC" % (tag, t))
        res = g.residual(codes)
        if any(isinstance(r, BenchError) for r in res):
            wide = g.residual(codes, span_mv=WIDE * RAMP_MV)
            res = [w if isinstance(r, BenchError) else r for r, w in zip(res, wide)]
        for (name, _), r in zip(samples, res):
            if isinstance(r, BenchError):
                raise BenchError("sample %s at %g C: %s" % (name, t, r))
        out[t] = [r[0] for r in res]
        cpu += g.cpu
        runs += g.runs
    return out, cpu, runs


def run_group(env, netlist_text, samples, tag, log):
    g = Group(env, netlist_text, samples, tag)
    codes, trace = sar_trim(g.count)
    for trial, ones in trace:
        log("  %s trial codes %s ones %s" % (tag, trial, ones))
    res = g.residual(codes)
    if any(isinstance(r, BenchError) for r in res):
        wide = g.residual(codes, span_mv=WIDE * RAMP_MV)
        res = [w if isinstance(r, BenchError) else r for r, w in zip(res, wide)]
    out = []
    for (name, seed), code, r in zip(samples, codes, res):
        if isinstance(r, BenchError):
            raise BenchError("sample %s: %s" % (name, r))
        off, hy, vth = r
        out.append({"name": name, "seed": seed, "code": code, "residual_mv": off,
                    "raw_mv": off - vth, "hysteresis_mv": hy, "dac_mv": vth})
    return out, g.cpu, g.runs


def main(argv=None):
    env = Env("slicer")
    with open(env.netlist) as f:
        netlist_text = f.read()
    t0 = time.time()
    results, cpu, runs = [], 0.0, 0
    groups = [SEEDS[i:i + len(POSITIONS)] for i in range(0, len(SEEDS), len(POSITIONS))]
    argv = list(sys.argv[1:] if argv is None else argv)
    drift = "--drift" in argv
    if drift:
        argv.remove("--drift")
    if argv[:1] == ["--groups"]:
        # design runs only: the first N runs of three samples (the bench runs them all)
        groups = groups[:int(argv[1])]
    elif argv:
        raise SystemExit("usage: python3 -m notar.slicer_mc [--groups N] [--drift]")
    drifts = []
    try:
        for gi, samples in enumerate(groups):
            if len(samples) != len(POSITIONS):
                raise BenchError("the seed table must fill whole runs of %d" % len(POSITIONS))
            r, c, n = run_group(env, netlist_text, samples, "g%02d" % gi, print)
            results += r
            cpu += c
            runs += n
            for s in r:
                print("sample %s (seed %d): trimmed code %d, residual %+.3f mV, raw %+.3f mV, "
                      "DAC at the code %+.3f mV, hysteresis %.3f mV"
                      % (s["name"], s["seed"], s["code"], s["residual_mv"], s["raw_mv"],
                         s["dac_mv"], s["hysteresis_mv"]))
            if drift:
                d, c, n = drift_group(env, netlist_text, samples, "g%02d" % gi,
                                      [x["code"] for x in r])
                cpu += c
                runs += n
                for i, s in enumerate(r):
                    ds = {t: d[t][i] for t in d}
                    drifts.append(ds[100] - ds[0])
                    print("sample %s: residual %+.3f mV at 0 C, %+.3f mV at the corner, %+.3f mV at "
                          "100 C (codes held)" % (s["name"], ds[0], s["residual_mv"], ds[100]))
            sys.stdout.flush()
        figs = summary(results)
        if drift:
            figs["residual_drift_max_mv"] = abs(worst_abs(drifts))
            figs["residual_drift_worst_signed_mv"] = worst_abs(drifts)
    except (BenchError, SpiceError) as e:
        print("ERROR: %s" % e)
        return 2
    figs["ngspice_runs"] = runs
    figs["cpu_s"] = cpu
    figs["n_os"] = N_OS
    figs["settle_decisions"] = SETTLE
    for k, v in figs.items():
        print("%s = %.6g" % (k, v))
    print("wall time %.0f s" % (time.time() - t0))
    return 0


if __name__ == "__main__":
    sys.exit(main())
