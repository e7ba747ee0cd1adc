"""The C++ lane model's parameters (model/notar_model.h), extracted from block benches run by
this script at one corner, through the sign-off command's $SIGNOFF_HEADER (models, .temp, vdd,
res_scale, cap_scale, cwire) and $SIGNOFF_NETLIST (the leaf cells), and written as lines
`name = value` to params.txt in the run folder ($SIGNOFF_DIR). Nothing is cached: every run
simulates what it writes.

Benches (each writes its own deck in the run folder):
 1. channel: ac of channel/channel.sp between matched 50 ohm terminations, 10 MHz to 40 GHz in
    10 MHz steps: the model's channel file channel_s21.txt (frequency_hz, re, im of S21 =
    2 V(outp, outn) / V(source)). The channel is a board model and the same at every corner.
 2. front end: the same channel driven by the bench driver (50 ohm and a 150 fF pad a side,
    notar/driver.py) into the real receiver (rx_pad a side, rx_term, rx_bias, the CTLE at code 0
    loaded by os_short and three slicers); its pad voltage over the matched channel's output
    is fitted with fe_gain / ((1 + s/w1)(1 + s/w2)): fe_gain, fe_pole1_hz, fe_pole2_hz.
 3. CTLE: benches/ctle_ac.sp (the sign-off bench ctle) with its own measures replaced by a
    write of (outp - outn)/(padp - padn) for each code; each code fitted with
    A (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)): ctle_code<k>_gain, _zero_hz, _pole1_hz, _pole2_hz.
    A .noise run of the same deck at code 7 (the most boost) gives the CTLE's output noise
    integrated from 10 MHz to 20 GHz: ctle_noise_sigma_mv.
 4. slicer: the sign-off bench slicer_dc's deck (benches/slicer_dc.tpl): dac_step_mv (the threshold
    line's slope, threshold_step_mv), slicer_offset_mv (offset_mv, the line at mid-scale),
    slicer_clk_to_q_s (clk_to_q_ps), with each code's ramp centred at the DAC's dc output at
    that code (+-10 mV, notar/slicer_dc_deck.py). And thr_dac alone at dc (codes 0, 32, 63, 64,
    96, 127): dac_dc_step_mv, dac_dc_mid_mv, and the ramps' centres.
 5. detector: the detector's block bench benches/det_blocks.sp prints the names the model
    reads: bf_hp_corner_hz, bf_hp_gain, bf_lp_corner_hz,
    bf_lp_gain, rect_k_v_per_v2, rect_out0_v, int_gain_per_s, int_tau_s, int_offset_v,
    cmp_offset_v. A missing one is an error.
Supply and temperature: benches 2, 3 and 4 run again at vdd - 17.5 mV, vdd + 17.5 mV (at the
corner's temperature) and at 0 C and 100 C (at the corner's supply), all at the corner's
process; each ramped parameter p gets p_per_v = (p(+) - p(-)) / 35 mV and
p_per_c = (p(100 C) - p(0 C)) / 100 C, which the model interpolates linearly. The slicer's
transient bench (about 1 CPU minute) runs at the corner only: at the ends dac_step_mv and
slicer_offset_mv move by what the DAC's dc moves (dac_dc_step_mv, dac_dc_mid_mv).
Noise and jitter: noise_sigma_mv = sqrt(ctle_noise_sigma_mv^2 + slicer_noise_sigma_mv^2),
where slicer_noise_sigma_mv is an assumed figure (ngspice's .noise does not apply to a clocked
latch, and its transient is noiseless); jitter_sigma_ps is an assumed figure of the bench's
clock (no clock source is part of the IP). Both are stated in the file's header.

Usage: python3 -m notar.model_params [--detector-figures FILE] [--no-ends]
       (inside a command bench; writes $SIGNOFF_DIR/params.txt and channel_s21.txt)
"""
import argparse
import os
import re
import sys
import time

import numpy as np

from . import driver, slicer_dc_deck, spice
from .spice import SpiceError

DETECTOR_NAMES = ["bf_hp_corner_hz", "bf_hp_gain", "bf_lp_corner_hz", "bf_lp_gain",
                  "rect_k_v_per_v2", "rect_out0_v", "int_gain_per_s", "int_tau_s",
                  "int_offset_v", "cmp_offset_v"]
SLICER_NAMES = ["threshold_step_mv", "offset_mv", "clk_to_q_ps"]
# assumed figures (not measured): see the module's docstring
SLICER_NOISE_SIGMA_MV = 1.0
JITTER_SIGMA_PS = 1.0
DVDD_END_V = 0.0175
TEMP_ENDS_C = (0.0, 100.0)
CODES = range(8)


class ExtractError(RuntimeError):
    """A figure the model needs could not be extracted."""


# ------------------------------------------------------------------ reading figures

_NAME_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S.*?)\s*$")


def parse_figures(text, names, source):
    """The values of `names` from the `name = number` lines of `text`. A name that is missing,
    given twice with different values, or whose value is not a finite number is an error."""
    found = {}
    for ln in text.splitlines():
        m = _NAME_LINE.match(ln)
        if not m or m.group(1) not in names:
            continue
        name, val = m.group(1), m.group(2)
        try:
            x = float(val)
        except ValueError:
            raise ExtractError("%s: %s is not a number: %r" % (source, name, val))
        if not np.isfinite(x):
            raise ExtractError("%s: %s is not finite" % (source, name))
        if name in found and found[name] != x:
            raise ExtractError("%s: %s printed twice with different values" % (source, name))
        found[name] = x
    missing = [n for n in names if n not in found]
    if missing:
        raise ExtractError("%s: missing %s" % (source, ", ".join(missing)))
    return found


def read_params(path):
    """A parameter file as a dict (the C++ model's reader, in Python): lines `name = value`,
    '#' comments; a bad line or a name given twice is an error."""
    out = {}
    with open(path) as f:
        for i, ln in enumerate(f, 1):
            ln = ln.split("#", 1)[0].strip()
            if not ln:
                continue
            m = re.match(r"^([A-Za-z0-9_]+)\s*=\s*(\S+)$", ln)
            if not m:
                raise ExtractError("%s:%d: not `name = value`" % (path, i))
            try:
                x = float(m.group(2))
            except ValueError:
                raise ExtractError("%s:%d: not a number" % (path, i))
            if m.group(1) in out:
                raise ExtractError("%s:%d: %s given twice" % (path, i, m.group(1)))
            out[m.group(1)] = x
    return out


# ------------------------------------------------------------------ fits

def _eval_ctle(p, f):
    a, fz, fp1, fp2 = np.exp(p)
    s = 1j * f
    return a * (1 + s / fz) / ((1 + s / fp1) * (1 + s / fp2))


def _eval_fe(p, f):
    g, fp1, fp2 = np.exp(p)
    s = 1j * f
    return g / ((1 + s / fp1) * (1 + s / fp2))


def _lm(model, p0, f, h, iters=200):
    """Levenberg-Marquardt on the complex log error log(model/h) (dB and phase alike)."""
    def res(p):
        with np.errstate(all="ignore"):
            r = np.log(model(p, f) / h)
        if not np.all(np.isfinite(r)):
            return np.full(2 * f.size, 1e6)
        return np.concatenate([r.real, r.imag])
    p = np.array(p0, float)
    r = res(p)
    cost = r @ r
    lam = 1e-3
    for _ in range(iters):
        J = np.empty((r.size, p.size))
        for i in range(p.size):
            dp = np.zeros_like(p)
            dp[i] = 1e-6
            J[:, i] = (res(p + dp) - r) / 1e-6
        A = J.T @ J
        g = J.T @ r
        while True:
            step = -np.linalg.solve(A + lam * np.diag(np.diag(A) + 1e-12), g)
            pn = p + step
            rn = res(pn)
            cn = rn @ rn
            if cn < cost:
                p, r, cost = pn, rn, cn
                lam = max(lam / 3, 1e-9)
                break
            lam *= 4
            if lam > 1e9:
                return p, cost
        if np.max(np.abs(step)) < 1e-9:
            break
    return p, cost


def fit_ctle(f, h):
    """A (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) fitted to h(f) (complex). Returns the dict of
    gain, zero_hz, pole1_hz, pole2_hz and the largest magnitude error (dB) over the points."""
    f = np.asarray(f, float)
    h = np.asarray(h, complex)
    a0 = abs(h[0])
    best = None
    for fz in (0.3e9, 1e9, 3e9):
        for fp1 in (2e9, 5e9, 10e9):
            for fp2 in (10e9, 20e9, 40e9):
                p, c = _lm(_eval_ctle, np.log([a0, fz, fp1, fp2]), f, h)
                if best is None or c < best[1]:
                    best = (p, c)
    p = best[0]
    a, fz, fp1, fp2 = np.exp(p)
    if fp1 > fp2:
        fp1, fp2 = fp2, fp1
    err = np.max(np.abs(20 * np.log10(np.abs(_eval_ctle(p, f) / h))))
    return {"gain": a, "zero_hz": fz, "pole1_hz": fp1, "pole2_hz": fp2}, float(err)


def fit_fe(f, h):
    """g / ((1 + s/w1)(1 + s/w2)) fitted to h(f). Returns (dict, largest magnitude error dB)."""
    f = np.asarray(f, float)
    h = np.asarray(h, complex)
    best = None
    for fp1 in (5e9, 15e9, 40e9):
        for fp2 in (20e9, 60e9, 200e9):
            p, c = _lm(_eval_fe, np.log([abs(h[0]), fp1, fp2]), f, h)
            if best is None or c < best[1]:
                best = (p, c)
    p = best[0]
    g, fp1, fp2 = np.exp(p)
    if fp1 > fp2:
        fp1, fp2 = fp2, fp1
    err = np.max(np.abs(20 * np.log10(np.abs(_eval_fe(p, f) / h))))
    return {"gain": g, "pole1_hz": fp1, "pole2_hz": fp2}, float(err)


# ------------------------------------------------------------------ the benches

CHANNEL = "channel/channel.sp"     # the project's channel (a lane bench may run another)


class Env:
    """The corner's files: from the sign-off command's variables, or from a notar.env.Env."""

    def __init__(self, bench_env=None):
        if bench_env is not None:
            self.header, self.netlist = bench_env.header, bench_env.netlist
            self.dir, self.corner, self.root = bench_env.dir, bench_env.corner, bench_env.root
            self.channel = getattr(bench_env, "channel", CHANNEL)
        else:
            need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
            missing = [k for k in need if not os.environ.get(k)]
            if missing:
                raise SystemExit("model_params: %s not set (run it through signoff)" % ", ".join(missing))
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.dir = os.environ["SIGNOFF_DIR"]
            self.corner = os.environ.get("SIGNOFF_CORNER", "?")
            self.root = os.getcwd()
            self.channel = CHANNEL
        for p in (self.header, self.netlist):
            if not os.path.exists(p):
                raise SystemExit("model_params: %s is missing" % p)
        with open(self.header) as f:
            self.header_text = f.read()
        self.vdd = header_value(self.header_text, "vdd")
        self.temp = header_temp(self.header_text)

    def path(self, rel):
        p = os.path.join(self.root, rel)
        if not os.path.exists(p):
            raise SystemExit("model_params: %s is missing" % p)
        return p


def header_value(text, name):
    m = re.search(r"^\.param\s+%s\s*=\s*([-+0-9.eE]+)\s*$" % name, text, re.M)
    if not m:
        raise ExtractError("the corner header has no .param %s" % name)
    return float(m.group(1))


def header_temp(text):
    m = re.search(r"^\.temp\s+([-+0-9.eE]+)\s*$", text, re.M)
    if not m:
        raise ExtractError("the corner header has no .temp")
    return float(m.group(1))


def header_variant(text, vdd=None, temp=None):
    """The corner header with its supply or temperature changed (process and passives kept)."""
    if vdd is not None:
        text, n = re.subn(r"^\.param\s+vdd\s*=.*$", ".param vdd=%.6g" % vdd, text, flags=re.M)
        if n != 1:
            raise ExtractError("the corner header does not set vdd once")
    if temp is not None:
        text, n = re.subn(r"^\.temp\s+.*$", ".temp %.6g" % temp, text, flags=re.M)
        if n != 1:
            raise ExtractError("the corner header does not set .temp once")
    return text


def write_header(env, tag, vdd=None, temp=None):
    p = os.path.join(env.dir, "header_%s.sp" % tag)
    with open(p, "w") as f:
        f.write(header_variant(env.header_text, vdd, temp))
    return p


def run_deck(env, name, lines):
    path = os.path.join(env.dir, name + ".sp")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n.end\n")
    return spice.run(path, env.dir)


def channel_s21(env):
    """Bench 1: the channel file of the model (S21 between matched terminations)."""
    out = os.path.join(env.dir, "channel_ac_raw.txt")
    lines = ["* channel S21 between matched 50 ohm terminations, for the model",
             ".include %s" % env.path(env.channel),
             "Vsp sp 0 dc 0 ac 0.5", "Vsn sn 0 dc 0 ac -0.5",
             "Rsp sp inp 50", "Rsn sn inn 50",
             "Xch inp inn outp outn 0 channel",
             "Rlp outp 0 50", "Rln outn 0 50",
             ".control", "set wr_singlescale", "set wr_vecnames",
             "ac lin 4000 10meg 40g",
             "let s21 = 2*(v(outp)-v(outn))",
             "wrdata %s real(s21) imag(s21)" % out, ".endc"]
    run_deck(env, "model_channel_ac", lines)
    _, a = spice.read_wrdata(out, ncols=3)
    path = os.path.join(env.dir, "channel_s21.txt")
    with open(path, "w") as f:
        f.write(("# S21 of %s between matched 50 ohm terminations (ngspice ac,\n"
                 "# written by notar/model_params.py); frequency_hz re im\n") % env.channel)
        for row in a:
            f.write("%.6e %.9e %.9e\n" % (row[0], row[1], row[2]))
    return path, a


RECEIVER = [
    "* the receiver as the lane loads the channel: pads, termination, bias, CTLE at code 0,",
    "* os_short off and three slicers with ck held low",
    "Xpadp padp vdd 0 rx_pad", "Xpadn padn vdd 0 rx_pad",
    "Xterm padp padn vtt vdd 0 rx_term",
    "Iref vdd iref dc 20u", "Riref vdd iref 1meg",
    "Xbias iref vbn vtt vdd 0 rx_bias",
    "Rb0 b0 0 1k", "Rb1 b1 0 1k", "Rb2 b2 0 1k",
    "Xctle padp padn outp outn b0 b1 b2 vbn vdd 0 ctle",
    "Ren en 0 1k", "Xos outp outn en vdd 0 os_short",
    "Rcmp outp cmx 100k", "Rcmn outn cmx 100k", "Rck ck 0 50",
    "Rthp cmx thp 1k", "Rthn cmx thn 1k",
    "Xshi outp outn thp thn ck qhi qbhi vdd 0 slicer",
    "Xsmid outp outn thp thn ck qmid qbmid vdd 0 slicer",
    "Xslo outp outn thp thn ck qlo qblo vdd 0 slicer",
    "Vdd vdd 0 {vdd}",
]


def front_end(env, header, tag):
    """Bench 2: pad voltage of the real receiver over the matched channel's output."""
    out = os.path.join(env.dir, "fe_ac_%s.txt" % tag)
    lines = ["* front end: driver, channel and the real receiver against matched terminations",
             ".include %s" % header, ".include %s" % env.netlist,
             ".include %s" % env.path(env.channel),
             "* real: the bench driver (50 ohm and 150 fF a side) into the receiver",
             "Vtp tps 0 dc %g ac 0.5" % driver.V_CM, "Vtn tns 0 dc %g ac -0.5" % driver.V_CM,
             "Rtp tps txp %g" % driver.R_SOURCE, "Rtn tns txn %g" % driver.R_SOURCE,
             "Ctp txp 0 %g" % driver.C_PAD, "Ctn txn 0 %g" % driver.C_PAD,
             "Xch txp txn padp padn 0 channel"] + RECEIVER + [
             "* matched: 50 ohm a side at both ends",
             "Vmp mps 0 dc 0 ac 0.5", "Vmn mns 0 dc 0 ac -0.5",
             "Rmp mps mip 50", "Rmn mns min 50",
             "Xchm mip min mop mon 0 channel",
             "Rlp mop 0 50", "Rln mon 0 50",
             ".control", "set wr_singlescale", "set wr_vecnames",
             "ac dec 40 100meg 20g",
             "let r = (v(padp)-v(padn))/(v(mop)-v(mon))",
             "wrdata %s real(r) imag(r)" % out, ".endc"]
    run_deck(env, "model_fe_%s" % tag, lines)
    _, a = spice.read_wrdata(out, ncols=3)
    return a[:, 0], a[:, 1] + 1j * a[:, 2]


def ctle_body(env):
    """benches/ctle_ac.sp without its title, .control block and .end."""
    with open(env.path("benches/ctle_ac.sp")) as f:
        text = f.read()
    body = text.split("\n", 1)[1]
    i = body.find("\n.control")
    if i < 0:
        raise ExtractError("benches/ctle_ac.sp has no .control block")
    return body[:i].splitlines()


def ctle_ac(env, header, tag, noise=False):
    """Bench 3: (outp - outn)/(padp - padn) of each code; with noise, the output noise of
    code 7 integrated from 10 MHz to 20 GHz (V rms)."""
    out = os.path.join(env.dir, "ctle_ac_%s.txt" % tag)
    vecs = " ".join("real(h%d) imag(h%d)" % (k, k) for k in CODES)
    ctrl = [".control", "set wr_singlescale", "set wr_vecnames", "ac dec 50 1e7 2e10"]
    ctrl += ["let h%d = (v(op_%d) - v(on_%d))/(v(padp_%d) - v(padn_%d))" % (k, k, k, k, k)
             for k in CODES]
    ctrl += ["wrdata %s %s" % (out, vecs)]
    if noise:
        ctrl += ["noise v(op_7,on_7) v.x7.vsp dec 50 1e7 2e10 1",
                 "setplot noise2",
                 "let ctle_onoise_v = onoise_total",
                 "echo \"ctle_onoise_v = $&ctle_onoise_v\""]
    ctrl += [".endc"]
    lines = ["* CTLE ac per code for the model (benches/ctle_ac.sp, own output)",
             ".include %s" % header, ".include %s" % env.netlist] + ctle_body(env) + ctrl
    log = run_deck(env, "model_ctle_%s" % tag, lines)
    _, a = spice.read_wrdata(out, ncols=1 + 2 * len(CODES))
    f = a[:, 0]
    hs = {k: a[:, 1 + 2 * k] + 1j * a[:, 2 + 2 * k] for k in CODES}
    nz = None
    if noise:
        nz = parse_figures(log, ["ctle_onoise_v"], "ctle noise run")["ctle_onoise_v"]
    return f, hs, nz


# The extraction's slicer deck (notar/slicer_dc_deck.py): each code's ramp centred at the DAC's
# own dc output at that code (bench 4b at the same header), +-SLICER_WINDOW_MV over
# SLICER_SEG_NS - 1 ns: the sign-off deck's ramp rate (0.4 mV a 10 GHz cycle) in 6 ns a code
# in place of its 17. The threshold lies within a few mV of the DAC's output (the slicer's
# systematic offset and the threshold pair's gain against the input pair's: within 1.2 mV of
# thp - thn at every code in the sign-off slicer_dc bench at tt, ss and ff, schematic, run of
# 2026-12-19; within 1.9 mV of the ramp's centre, the dc level, at every code at tt, ss and ff
# (code 32 at ff: 1.83 mV), docs/sweeps/model_slicer_window.txt); a flip outside the window
# stops the deck with an error.
# +-4.8 mV over 2.4 ns (the same 0.4 mV grid, about 63 % of the CPU time,
# docs/sweeps/model_slicer_window.txt) was tried and taken back: at the PVT point ss, 0 C,
# 0.735 V (make pvt) code 0's flip lay outside it and the extraction stopped
# (docs/failures/model-slicer-window-pvt.md). The window is +-10 mV over 5 ns again.
SLICER_WINDOW_MV = 10.0
SLICER_SEG_NS = 6.0


def slicer_dc(env, header, tag, dac_levels_mv, window_mv=None, seg_ns=None, log_figures=False):
    """Bench 4: the slicer and DAC deck (benches/slicer_dc.tpl through notar/slicer_dc_deck.py,
    ramps centred at dac_levels_mv {code: mV}, +-window_mv over seg_ns - 1 ns; default the
    extraction's SLICER_WINDOW_MV and SLICER_SEG_NS) at a header; its printed figures (with
    log_figures, every `name = number` line of its log)."""
    window_mv = SLICER_WINDOW_MV if window_mv is None else window_mv
    seg_ns = SLICER_SEG_NS if seg_ns is None else seg_ns
    with open(slicer_dc_deck.template_path(env.root)) as f:
        tpl = f.read()
    gen = ("* Written by notar/model_params.py through notar/slicer_dc_deck.py from benches/slicer_dc.tpl:\n"
           "* ramps centred at the DAC's dc output at each code, +-%.1f mV over %.1f ns (the header\n"
           "* above describes the sign-off deck, +-32 mV over 16 ns at the nominal law)."
           % (window_mv, seg_ns - 1.0))
    text = slicer_dc_deck.generate(tpl, centres=dac_levels_mv, window_mv=window_mv,
                                   seg_ns=seg_ns, generated=gen)
    title, body = text.split("\n", 1)
    path = os.path.join(env.dir, "model_slicer_%s.sp" % tag)
    with open(path, "w") as f:
        f.write(title + "\n.include %s\n.include %s\n" % (header, env.netlist) + body)
    log = spice.run(path, env.dir)
    if log_figures:
        return spice.figures(log)
    return parse_figures(log, SLICER_NAMES, "slicer_dc (%s)" % tag)


DAC_DC_CODES = slicer_dc_deck.CODES


def dac_dc(env, header, tag):
    """Bench 4b: thr_dac alone at dc (its bias as benches/slicer_dc.sp gives it: 20 uA into a
    4-fin nmos_lvt diode), codes 0, 32, 63, 64, 96, 127: the DAC's step (mV a code, the line
    through codes 0 and 127), its output at mid-scale (mV, the mean of codes 63 and 64), and its
    output at each code (levels_mv, the centres of the slicer deck's ramps)."""
    lines = ["* thr_dac dc for the model's supply and temperature ends",
             ".include %s" % header, ".include %s" % env.netlist,
             "Vdd vdd 0 {vdd}",
             "Iref vdd vbn 20u", "Rref vdd vbn 1meg",
             "Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=4"]
    for k in DAC_DC_CODES:
        for b in range(7):
            lines.append("Vd%d_%d d%d_%d 0 %s" % (k, b, k, b, "{vdd}" if (k >> b) & 1 else "0"))
        lines.append("Xdac%d %s thp%d thn%d vbn vdd 0 thr_dac" % (
            k, " ".join("d%d_%d" % (k, b) for b in range(7)), k, k))
    lines += [".control", "op"]
    for k in DAC_DC_CODES:
        lines += ["let dac%d_mv = (v(thp%d) - v(thn%d))*1e3" % (k, k, k),
                  "echo \"dac%d_mv = $&dac%d_mv\"" % (k, k)]
    lines += [".endc"]
    log = run_deck(env, "model_dac_%s" % tag, lines)
    v = parse_figures(log, ["dac%d_mv" % k for k in DAC_DC_CODES], "thr_dac dc (%s)" % tag)
    return {"step_mv": (v["dac127_mv"] - v["dac0_mv"]) / 127.0,
            "mid_mv": (v["dac63_mv"] + v["dac64_mv"]) / 2.0,
            "levels_mv": {k: v["dac%d_mv" % k] for k in DAC_DC_CODES}}


DETECTOR_DECK = "benches/det_blocks.sp"


def detector_figures(env, path=None):
    """Bench 5: the detector's block bench (benches/det_blocks.sp: band_filter ac, rectifier,
    integrator and det_cmp transients) at the corner, or a file of its figures (a test input)."""
    if path:
        with open(path) as f:
            return parse_figures(f.read(), DETECTOR_NAMES, path), "file %s (a test input)" % path
    deck = os.path.join(env.root, DETECTOR_DECK)
    if not os.path.exists(deck):
        raise ExtractError("the detector block bench %s is not in this tree" % DETECTOR_DECK)
    with open(deck) as f:
        title, body = f.read().split("\n", 1)
    p = os.path.join(env.dir, "model_det_blocks.sp")
    with open(p, "w") as f:
        f.write(title + "\n.include %s\n.include %s\n" % (env.header, env.netlist) + body)
    log = spice.run(p, env.dir)
    return parse_figures(log, DETECTOR_NAMES, DETECTOR_DECK), DETECTOR_DECK


# ------------------------------------------------------------------ the parameters of one condition

def linear_params(env, header, tag, noise=False, slicer=True):
    """Front end, CTLE and slicer figures at one header; returns (params, notes). With
    slicer=False the slicer's transient bench is not run, and the DAC's dc is (see extract)."""
    out, notes = {}, []
    f, r = front_end(env, header, tag)
    fe, err = fit_fe(f, r)
    for k, v in fe.items():
        out["fe_" + k] = v
    notes.append("front end fit (%s): largest error %.2f dB, 100 MHz to 20 GHz" % (tag, err))
    f, hs, nz = ctle_ac(env, header, tag, noise)
    worst = 0.0
    for k in CODES:
        fit, err = fit_ctle(f, hs[k])
        worst = max(worst, err)
        for n, v in fit.items():
            out["ctle_code%d_%s" % (k, n)] = v
    notes.append("CTLE fits (%s): largest error %.2f dB over the codes, 10 MHz to 20 GHz" % (tag, worst))
    if nz is not None:
        out["ctle_noise_sigma_mv"] = nz * 1e3
    d = dac_dc(env, header, tag)
    out["dac_dc_step_mv"] = d["step_mv"]
    out["dac_dc_mid_mv"] = d["mid_mv"]
    if slicer:
        s = slicer_dc(env, header, tag, d["levels_mv"])
        out["dac_step_mv"] = s["threshold_step_mv"]
        out["slicer_offset_mv"] = s["offset_mv"]
        out["slicer_clk_to_q_s"] = s["clk_to_q_ps"] * 1e-12
    return out, notes


RAMPED_PREFIXES = ("fe_", "ctle_code", "dac_step_mv", "slicer_offset_mv")


def extract(env, detector_file=None, ends=True, log=print):
    t0 = time.time()
    notes = []
    _, s21 = channel_s21(env)
    i5 = int(np.argmin(np.abs(s21[:, 0] - 5e9)))
    notes.append("channel loss at 5 GHz %.3f dB (file channel_s21.txt)" %
                 (-20 * np.log10(abs(s21[i5, 1] + 1j * s21[i5, 2]))))
    P, n = linear_params(env, env.header, "corner", noise=True)
    notes += n
    ramped = [k for k in P if k.startswith(RAMPED_PREFIXES)]
    if ends:
        ends_p = {}
        for tag, vdd, temp in (("vdd_lo", env.vdd - DVDD_END_V, None),
                               ("vdd_hi", env.vdd + DVDD_END_V, None),
                               ("t0c", None, TEMP_ENDS_C[0]), ("t100c", None, TEMP_ENDS_C[1])):
            h = write_header(env, tag, vdd, temp)
            ends_p[tag], n = linear_params(env, h, tag, slicer=False)
            # the slicer's transient bench runs at the corner only; at the ends its threshold
            # line moves as the DAC's dc does (the slicer's own systematic offset is the corner's)
            e = ends_p[tag]
            e["dac_step_mv"] = P["dac_step_mv"] + e["dac_dc_step_mv"] - P["dac_dc_step_mv"]
            e["slicer_offset_mv"] = P["slicer_offset_mv"] + e["dac_dc_mid_mv"] - P["dac_dc_mid_mv"]
            notes += n
            log("model_params: %s done (%.0f s)" % (tag, time.time() - t0))
        for k in ramped:
            P[k + "_per_v"] = (ends_p["vdd_hi"][k] - ends_p["vdd_lo"][k]) / (2 * DVDD_END_V)
            P[k + "_per_c"] = (ends_p["t100c"][k] - ends_p["t0c"][k]) / (TEMP_ENDS_C[1] - TEMP_ENDS_C[0])
    else:
        notes.append("supply and temperature benches not run (--no-ends): sensitivities 0")
        for k in ramped:
            P[k + "_per_v"] = 0.0
            P[k + "_per_c"] = 0.0
    det, src = detector_figures(env, detector_file)
    P.update(det)
    notes.append("detector figures from %s" % src)
    P["slicer_noise_sigma_mv"] = SLICER_NOISE_SIGMA_MV
    P["noise_sigma_mv"] = float(np.hypot(P["ctle_noise_sigma_mv"], SLICER_NOISE_SIGMA_MV))
    P["jitter_sigma_ps"] = JITTER_SIGMA_PS
    P["ui_s"] = driver.UI
    P["tx_swing_vppd"] = driver.SWING_PPD
    P["tx_ramp_s"] = driver.RAMP
    P["corner_vdd_v"] = env.vdd
    P["corner_temp_c"] = env.temp
    return P, notes


def write_params(path, P, notes, command, run):
    with open(path, "w") as f:
        f.write("# NOTAR lane model parameters -- GENERATED by notar/model_params.py; do not edit.\n")
        f.write("# command: %s\n# run: %s\n" % (command, run))
        f.write("# Names and equations: model/notar_model.h. Assumed, not measured:\n"
                "#   slicer_noise_sigma_mv (ngspice .noise does not apply to a clocked latch),\n"
                "#   jitter_sigma_ps (the bench clock's random jitter; no clock source is in the IP).\n")
        for n in notes:
            f.write("# %s\n" % n)
        for k in sorted(P):
            f.write("%s = %.9g\n" % (k, P[k]))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--detector-figures", help="a file of the detector's figures (test input) "
                    "in place of the detector bench")
    ap.add_argument("--no-ends", action="store_true",
                    help="skip the supply and temperature benches (sensitivities 0)")
    ap.add_argument("--out", help="parameter file (default $SIGNOFF_DIR/params.txt)")
    args = ap.parse_args(argv)
    env = Env()
    try:
        P, notes = extract(env, args.detector_figures, not args.no_ends)
    except (SpiceError, ExtractError) as e:
        print("model_params: %s" % e, file=sys.stderr)
        return 1
    out = args.out or os.path.join(env.dir, "params.txt")
    cmd = "python3 -m notar.model_params" + ("" if argv is None else " " + " ".join(argv))
    run = "corner %s (%s), %s" % (env.corner, os.path.basename(env.header), time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()))
    write_params(out, P, notes, cmd, run)
    for n in notes:
        print("# " + n)
    print("params_written = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
