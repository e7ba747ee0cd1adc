#!/usr/bin/env python3
"""Generator of channel/channel.sp, the project's differential RLGC board channel.

What it builds: two identical single-ended 50 ohm ladders (the odd mode of an
uncoupled 100 ohm differential pair), each of N_SECTIONS identical sections:

    in --L--Rdc--[R1||L1]--...--[RK||LK]--+-- out
                                          |
                           C  ||  (Rd1 + Cd1) || ... || (RdM + CdM)
                                          |
                                         vss

* Skin effect: series R rising as sqrt(f), realised as K parallel R-L cells in
  series. Cell k has its corner f_k = R_k / (2 pi L_k); the corners are
  log-spaced and fixed, and the R_k come from a linear least-squares fit with
  non-negative results (Lawson-Hanson) of Rdc + sum Re(Z_k) to
  sqrt(Rdc^2 + Rs^2 f) (flat at DC, Rs sqrt(f) above the skin onset, about
  20 MHz here), weighted for relative error.
* Dielectric loss: shunt G rising as f (constant loss tangent), realised as M
  series R-C branches in parallel with the shunt C. Branch m has its corner
  1 / (2 pi Rd_m Cd_m) fixed and log-spaced; its high-frequency conductance
  1/Rd_m comes from the same kind of fit.
* L and C are set so that the line has 50 ohm and TOTAL_DELAY at 5 GHz once the
  internal inductance of the skin cells and the capacitance of the dielectric
  branches are counted.
* The loss scale (skin and dielectric together, in the fixed split
  DIELECTRIC_SHARE) is solved by bisection so that the loss at 5 GHz between
  matched terminations is TARGET_LOSS_DB, computed here with ABCD matrices of
  the very element values written to the netlist (rounded as printed).

The channel is a board model, not a circuit on the chip: it does not use
res_scale or cap_scale and carries no wire loads.

Usage:
    python3 channel/fit_channel.py                 write channel/channel.sp, print the fit
    python3 channel/fit_channel.py --check         exit 1 if channel/channel.sp differs from what
                                                   this generator writes
    python3 channel/fit_channel.py [--out FILE] --plot docs/plots/channel_loss_vs_frequency.png [--workdir DIR]
                                                   write the netlist (or --check it), then run
                                                   benches/channel_ac.sp on it in ngspice (one thread,
                                                   its .include pointed at the netlist) and plot
                                                   the loss that the run wrote
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "channel", "channel.sp")

# ---------------------------------------------------------------- design choices
Z0 = 50.0                 # ohm, single-ended (odd mode of a 100 ohm differential pair)
TOTAL_DELAY = 250e-12     # s at 5 GHz: a short board trace
N_SECTIONS = 80           # 3.125 ps a section: Bragg cutoff 1/(pi*sqrt(Ls*Cs)) about 100 GHz
RDC_TOTAL = 3.0           # ohm a side: 0.26 dB at DC between 50 ohm terminations
TARGET_LOSS_DB = 7.15     # at 5 GHz between matched terminations (window 7.0 to 7.3 dB)
F_TARGET = 5e9
DIELECTRIC_SHARE = 0.40   # share of the frequency-dependent loss at 5 GHz taken by the dielectric
# Corners: 4 cells and 4 branches, log-spaced; their ends were chosen on grids of 16 x 12 (cells)
# and 16 x 14 (branches) end pairs for the smallest worst fit error (series R within 5 % from
# 10 MHz, G within 6 % from 100 MHz, both to 20 GHz). A fifth cell would bring the R error to
# 2 % at 160 more elements.
SKIN_CORNERS = np.geomspace(19.7e6, 23.1e9, 4)  # Hz
DIEL_CORNERS = np.geomspace(43.7e6, 31.7e9, 4)  # Hz
SKIN_FIT_BAND = (3e6, 60e9)
DIEL_FIT_BAND = (30e6, 60e9)
REPORT_FREQS = (0.0, 1e9, 2.5e9, 5e9, 10e9)
DIGITS = 6                # significant digits written for each element


def nnls(A, b, itmax=500):
    """Least squares min |A x - b| subject to x >= 0 (Lawson and Hanson, active set)."""
    m, n = A.shape
    x = np.zeros(n)
    passive = np.zeros(n, bool)
    w = A.T @ (b - A @ x)
    tol = 1e-12 * max(1.0, np.abs(w).max())
    for _ in range(itmax):
        if passive.all() or np.max(np.where(passive, -np.inf, w)) <= tol:
            break
        passive[np.argmax(np.where(passive, -np.inf, w))] = True
        while True:
            z = np.zeros(n)
            z[passive] = np.linalg.lstsq(A[:, passive], b, rcond=None)[0]
            if (z[passive] > 0).all():
                x = z
                break
            neg = passive & (z <= 0)
            alpha = np.min(x[neg] / (x[neg] - z[neg]))
            x = x + alpha * (z - x)
            passive &= x > 1e-15 * max(1e-300, np.abs(x).max())
            x[~passive] = 0.0
        w = A.T @ (b - A @ x)
    else:
        raise RuntimeError("nnls did not converge")
    return x


def step_matrix(f, corners):
    """Re of a unit cell against frequency: u/(1+u), u = (f/fc)^2 (R||L cell or R+C branch)."""
    u = (f[:, None] / corners[None, :]) ** 2
    return u / (1.0 + u)


def skin_target(f, Rs):
    """Series R of the whole line: Rdc at DC, Rs sqrt(f) well above the skin onset."""
    return np.sqrt(RDC_TOTAL ** 2 + Rs ** 2 * f)


def fit_skin(Rs):
    """Cell resistances (whole line) for a skin coefficient Rs (ohm/sqrt(Hz))."""
    f = np.geomspace(*SKIN_FIT_BAND, 500)
    target = skin_target(f, Rs)
    wgt = 1.0 / target
    return nnls(step_matrix(f, SKIN_CORNERS) * wgt[:, None], (target - RDC_TOTAL) * wgt)


def fit_unit_diel():
    """Branch conductances (whole line) for G = f (siemens per hertz)."""
    f = np.geomspace(*DIEL_FIT_BAND, 500)
    wgt = 1.0 / f
    return nnls(step_matrix(f, DIEL_CORNERS) * wgt[:, None], f * wgt)


def rnd(x):
    return float(f"{x:.{DIGITS - 1}e}")


def section_values(scale):
    """Element values of one section for a loss scale (nepers at 5 GHz, low-loss estimate)."""
    # skin: R(5 GHz)/(2 Z0) = (1 - share) * scale nepers; dielectric: G(5 GHz) Z0 / 2 = share * scale
    Rs = (1 - DIELECTRIC_SHARE) * scale * 2 * Z0 / np.sqrt(F_TARGET)
    G5 = DIELECTRIC_SHARE * scale * 2 / Z0
    Rk = fit_skin(Rs) / N_SECTIONS
    gm = G5 / F_TARGET * fit_unit_diel() / N_SECTIONS   # high-frequency conductance of each branch
    keep_k, keep_m = Rk > 0, gm > 0                     # a cell fitted to zero is left out
    Rk = Rk[keep_k]
    Lk = Rk / (2 * np.pi * SKIN_CORNERS[keep_k])
    Rd = 1.0 / gm[keep_m]
    Cd = 1.0 / (Rd * 2 * np.pi * DIEL_CORNERS[keep_m])
    w5 = 2 * np.pi * F_TARGET
    Lint5 = np.sum((Lk * Rk ** 2) / (Rk ** 2 + (w5 * Lk) ** 2))       # Im(Z_cells)/w at 5 GHz
    Cd5 = np.sum(Cd / (1 + (w5 * Rd * Cd) ** 2))                       # Im(Y_branches)/w at 5 GHz
    Lsec = Z0 * TOTAL_DELAY / N_SECTIONS - Lint5
    Csec = TOTAL_DELAY / Z0 / N_SECTIONS - Cd5
    if Lsec <= 0 or Csec <= 0:
        raise RuntimeError("loss too high for the delay: no positive L or C left")
    v = dict(L=Lsec, Rdc=RDC_TOTAL / N_SECTIONS, Rk=Rk, Lk=Lk, C=Csec, Rd=Rd, Cd=Cd, Rs=Rs, G5=G5)
    return {k: (np.array([rnd(e) for e in x]) if np.ndim(x) else rnd(x)) for k, x in v.items()}


def section_abcd(v, f, skin=True, diel=True, dc=True):
    """ABCD matrices (shape (len(f), 2, 2)) of one section: series Z then shunt Y."""
    w = 2 * np.pi * np.asarray(f, float)
    s = 1j * w
    Z = s * v["L"] + (v["Rdc"] if dc else 0.0)
    if skin:
        for R, L in zip(v["Rk"], v["Lk"]):
            Z = Z + R * s * L / (R + s * L)
    Y = s * v["C"]
    if diel:
        for R, C in zip(v["Rd"], v["Cd"]):
            Y = Y + s * C / (1 + s * R * C)
    one = np.ones_like(Z)
    return np.stack([np.stack([one + Z * Y, Z], -1), np.stack([Y, one], -1)], -2)


def s21(v, f, **parts):
    """Differential S21 between matched terminations (50 ohm a side both ends): 2 Vout / Vsource."""
    M = np.linalg.matrix_power(section_abcd(v, f, **parts), N_SECTIONS)
    A, B, C, D = M[:, 0, 0], M[:, 0, 1], M[:, 1, 0], M[:, 1, 1]
    return 2.0 / (A + B / Z0 + C * Z0 + D)


def loss_db(v, f, **parts):
    return -20 * np.log10(np.abs(s21(v, np.atleast_1d(f), **parts)))


def design():
    lo, hi = 0.05, 2.0
    for _ in range(50):                      # bisection on the loss scale, 50 steps
        mid = 0.5 * (lo + hi)
        if loss_db(section_values(mid), F_TARGET)[0] < TARGET_LOSS_DB:
            lo = mid
        else:
            hi = mid
    return section_values(0.5 * (lo + hi))


def series_shunt(v, f):
    """Series Z and shunt Y of one section, split into parts."""
    s = 2j * np.pi * np.asarray(f, float)
    Zskin = sum(R * s * L / (R + s * L) for R, L in zip(v["Rk"], v["Lk"]))
    Ydiel = sum(s * C / (1 + s * R * C) for R, C in zip(v["Rd"], v["Cd"]))
    return s * v["L"], v["Rdc"], Zskin, s * v["C"], Ydiel


def figures(v):
    f = np.array(REPORT_FREQS)
    out = {"loss": loss_db(v, f), "freqs": f}
    # split by attenuation constant (low-loss form, Z0 = |sqrt(Z/Y)| of a section at each f):
    # conductor alpha = Re(Z)/(2 Z0), dielectric alpha = Re(Y) Z0 / 2, both over N sections, in dB
    fs = np.where(f == 0, 1.0, f)
    ZL, Rdc, Zs, YC, Yd = series_shunt(v, fs)
    Zc = np.abs(np.sqrt((ZL + Rdc + Zs) / (YC + Yd)))
    out["dc_db"] = 8.686 * N_SECTIONS * Rdc / (2 * Zc) * np.ones_like(f)
    out["skin_db"] = 8.686 * N_SECTIONS * np.real(Zs) / (2 * Zc)
    out["diel_db"] = 8.686 * N_SECTIONS * np.real(Yd) * Zc / 2
    out["skin_db"][f == 0] = out["diel_db"][f == 0] = 0.0
    out["dc_db"][f == 0] = out["loss"][f == 0]
    fg = np.array([0.999e9, 1.001e9])
    out["phase_delay_ps"] = -np.angle(s21(v, np.array([1e9])))[0] / (2 * np.pi * 1e9) * 1e12
    ph = np.unwrap(np.angle(s21(v, fg)))
    out["group_delay_ps"] = -(ph[1] - ph[0]) / (2 * np.pi * (fg[1] - fg[0])) * 1e12
    out["cutoff_5g_ghz"] = N_SECTIONS / (np.pi * TOTAL_DELAY) / 1e9
    out["cutoff_hf_ghz"] = 1 / (np.pi * np.sqrt(v["L"] * v["C"])) / 1e9
    fr = np.geomspace(10e6, 20e9, 400)
    Rline = N_SECTIONS * (v["Rdc"] + np.real(series_shunt(v, fr)[2]))
    out["skin_fit_err"] = float(np.max(np.abs(Rline / skin_target(fr, v["Rs"]) - 1)))
    fr = np.geomspace(100e6, 20e9, 400)
    Gline = N_SECTIONS * np.real(series_shunt(v, fr)[4])
    out["diel_fit_err"] = float(np.max(np.abs(Gline / (v["G5"] * fr / F_TARGET) - 1)))
    out["elements"] = 2 * N_SECTIONS * (3 + 2 * len(v["Rk"]) + 2 * len(v["Rd"]))
    return out


def fig_rs(v):
    return v["Rs"] * np.sqrt(1e9)


def netlist_text(v, fig):
    e = lambda x: f"{x:.{DIGITS - 1}e}"
    rel = os.path.relpath(os.path.abspath(__file__), ROOT)
    L = []
    L.append(f"* channel/channel.sp -- GENERATED by {rel}; do not edit by hand:")
    L.append(f"* change the generator and run  python3 {rel}")
    L.append("*")
    L.append("* NOTAR channel: the project's own differential RLGC board channel, a short lossy trace")
    L.append("* that reaches the specification's 7 dB at 5 GHz. Two uncoupled single-ended 50 ohm")
    L.append("* ladders (the odd mode of a 100 ohm differential pair), one for each side.")
    L.append("* A board model, not a circuit on the chip: it does NOT use res_scale or cap_scale, has")
    L.append("* no wire loads, and is the same at every corner. No standard's channel is claimed.")
    L.append("*")
    L.append("* pin   direction  what")
    L.append("* inp   in         positive side, driver end (driver's 50 ohm a side in the benches)")
    L.append("* inn   in         negative side, driver end")
    L.append("* outp  out        positive side, receiver end (pads and termination)")
    L.append("* outn  out        negative side, receiver end")
    L.append("* vss   ground     return of both ladders (shunt C and dielectric branches)")
    L.append("* No DC level of its own: it passes the driver's common mode through 3 ohm a side.")
    L.append("*")
    L.append(f"* Each ladder: {N_SECTIONS} identical sections (channel_section): series L, a DC resistance,")
    L.append(f"* a skin-effect chain of {len(v['Rk'])} parallel R-L cells in series (R rising as sqrt(f)),")
    L.append(f"* shunt C, and {len(v['Rd'])} series R-C branches in parallel with it (G rising as f).")
    L.append("* Corners are log-spaced; cell and branch values come from linear least-squares fits")
    L.append("* with non-negative results. L and C give 50 ohm and 250 ps at 5 GHz with the skin")
    L.append("* cells' internal inductance and the dielectric branches' capacitance counted.")
    L.append(f"* Section delay {TOTAL_DELAY / N_SECTIONS * 1e12:.3f} ps at 5 GHz; Bragg cutoff 1/(pi*sqrt(L*C)) of a")
    L.append(f"* section {fig['cutoff_5g_ghz']:.0f} GHz with its L and C at 5 GHz, {fig['cutoff_hf_ghz']:.0f} GHz with L1 and C1 alone"
             " (above every corner).")
    L.append(f"* Fit quality: line series R within {100 * fig['skin_fit_err']:.1f} % of sqrt(Rdc^2 + Rs^2 f), "
             f"Rdc = {RDC_TOTAL:g} ohm,")
    L.append(f"* Rs = {fig_rs(v):.4g} ohm/sqrt(GHz), 10 MHz to 20 GHz; line G within {100 * fig['diel_fit_err']:.1f} % of "
             f"{v['G5'] * 1e3:.4g} mS * f/5 GHz,")
    tand = v["G5"] / (2 * np.pi * F_TARGET * TOTAL_DELAY / Z0)
    L.append(f"* 100 MHz to 20 GHz (a loss tangent of {tand:.3f}: the short delay asks for a lossy board).")
    L.append(f"* Elements: {fig['elements']} (R, L, C only).")
    L.append("*")
    L.append("* Computed by the generator from the values below (ABCD matrices, 50 ohm a side at both")
    L.append("* ends, differential S21 = 2 V(outp,outn) / V(source, open circuit)); the ac bench")
    L.append("* measures the same in ngspice:")
    L.append("*   f (GHz)   loss (dB)   of it: DC R   skin   dielectric   rest (mismatch)")
    for i, fr in enumerate(fig["freqs"]):
        name = "DC" if fr == 0 else f"{fr / 1e9:g}"
        rest = fig['loss'][i] - fig['dc_db'][i] - fig['skin_db'][i] - fig['diel_db'][i]
        L.append(f"*   {name:>7}   {fig['loss'][i]:9.3f}   {fig['dc_db'][i]:11.3f}   {fig['skin_db'][i]:5.3f}"
                 f"   {fig['diel_db'][i]:10.3f}   {rest:6.3f}")
    L.append("* (split by attenuation constant: Re(Z)/(2 Z0) and Re(Y) Z0/2 of each section, Z0 = |sqrt(Z/Y)|)")
    L.append(f"* Phase delay at 1 GHz {fig['phase_delay_ps']:.1f} ps, group delay at 1 GHz {fig['group_delay_ps']:.1f} ps.")
    L.append("")
    L.append(f".subckt channel inp inn outp outn vss")
    L.append("Xp inp outp vss channel_ladder")
    L.append("Xn inn outn vss channel_ladder")
    L.append(".ends channel")
    L.append("")
    L.append("* one single-ended 50 ohm ladder")
    L.append(".subckt channel_ladder in out vss")
    for i in range(N_SECTIONS):
        a = "in" if i == 0 else f"s{i}"
        b = "out" if i == N_SECTIONS - 1 else f"s{i + 1}"
        L.append(f"X{i + 1} {a} {b} vss channel_section")
    L.append(".ends channel_ladder")
    L.append("")
    L.append("* one section: series impedance from a to b, shunt admittance at b")
    L.append(".subckt channel_section a b vss")
    L.append(f"L1 a n1 {e(v['L'])}")
    L.append(f"Rdc n1 k0 {e(v['Rdc'])}")
    K = len(v["Rk"])
    for k in range(K):
        n0 = f"k{k}"
        n1 = "b" if k == K - 1 else f"k{k + 1}"
        fc = v["Rk"][k] / (2 * np.pi * v["Lk"][k])
        L.append(f"Rs{k + 1} {n0} {n1} {e(v['Rk'][k])}")
        L.append(f"Ls{k + 1} {n0} {n1} {e(v['Lk'][k])}   $ skin cell corner {fc / 1e9:.4g} GHz")
    L.append(f"C1 b vss {e(v['C'])}")
    for m in range(len(v["Rd"])):
        fc = 1 / (2 * np.pi * v["Rd"][m] * v["Cd"][m])
        L.append(f"Rd{m + 1} b d{m + 1} {e(v['Rd'][m])}")
        L.append(f"Cd{m + 1} d{m + 1} vss {e(v['Cd'][m])}   $ dielectric branch corner {fc / 1e9:.4g} GHz")
    L.append(".ends channel_section")
    return "\n".join(L) + "\n"


def summary(fig):
    lines = []
    for i, fr in enumerate(fig["freqs"]):
        name = "dc" if fr == 0 else f"{fr / 1e9:g}ghz"
        lines.append(f"model_loss_{name.replace('.', 'g')}_db = {fig['loss'][i]:.4f}")
    i5 = list(fig["freqs"]).index(5e9)
    lines.append(f"model_dc_r_loss_5ghz_db = {fig['dc_db'][i5]:.4f}")
    lines.append(f"model_skin_loss_5ghz_db = {fig['skin_db'][i5]:.4f}")
    lines.append(f"model_dielectric_loss_5ghz_db = {fig['diel_db'][i5]:.4f}")
    lines.append(f"model_phase_delay_1ghz_ps = {fig['phase_delay_ps']:.2f}")
    lines.append(f"model_group_delay_1ghz_ps = {fig['group_delay_ps']:.2f}")
    lines.append(f"model_section_cutoff_5g_ghz = {fig['cutoff_5g_ghz']:.1f}")
    lines.append(f"model_section_cutoff_hf_ghz = {fig['cutoff_hf_ghz']:.1f}")
    lines.append(f"model_skin_fit_err_pct = {100 * fig['skin_fit_err']:.2f}")
    lines.append(f"model_diel_fit_err_pct = {100 * fig['diel_fit_err']:.2f}")
    lines.append(f"model_elements = {fig['elements']}")
    return "\n".join(lines)


def read_wrdata(path, ncols):
    """Rows of a wrdata file written with wr_singlescale and wr_vecnames; raises on anything else."""
    with open(path) as fh:
        head = fh.readline().split()
        rows = [line.split() for line in fh if line.strip()]
    if len(head) != ncols or not rows or any(len(r) != ncols for r in rows):
        raise ValueError(f"{path}: not {ncols} columns")
    data = np.array(rows, float)
    if not np.isfinite(data).all():
        raise ValueError(f"{path}: non-finite values")
    return data


def plot(png, workdir, netlist):
    """Run ngspice (one thread) on benches/channel_ac.sp with its .include pointed at netlist,
    and plot the loss that it wrote."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    workdir = workdir or tempfile.mkdtemp(prefix="channel_ac_")
    os.makedirs(workdir, exist_ok=True)
    init = os.path.join(workdir, "spiceinit")
    os.makedirs(init, exist_ok=True)
    with open(os.path.join(init, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\n")
    bench = os.path.join(ROOT, "benches", "channel_ac.sp")
    include = ".include $ROOT/channel/channel.sp"
    text = open(bench).read()
    if include not in text:
        raise SystemExit(f"{bench}: no line '{include}' to point at {netlist}")
    deck = os.path.join(workdir, "channel_ac.sp")
    with open(deck, "w") as fh:
        fh.write(text.replace(include, f'.include "{os.path.abspath(netlist)}"'))
    env = dict(os.environ, SPICE_USERINIT_DIR=init, ROOT=ROOT)
    with open(os.path.join(workdir, "channel_ac.log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=workdir, env=env, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    text = open(os.path.join(workdir, "channel_ac.log")).read()
    if rc != 0 or re.search(r"(?mi)^\s*(error|fatal)\b|failed!", text):
        raise SystemExit(f"ngspice failed on {deck}: see {workdir}/channel_ac.log")
    name = os.path.relpath(os.path.abspath(netlist), ROOT)
    name = name if not name.startswith("..") else os.path.abspath(netlist)
    figs = dict(re.findall(r"(?m)^(channel_\w+)\s*=\s*(\S+)", text))
    data = read_wrdata(os.path.join(workdir, "channel_ac_loss.txt"), 2)
    f, loss = data[:, 0], data[:, 1]
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    ax.semilogx(f / 1e9, loss, lw=1.6, label="ngspice ac, matched 50 ohm a side")
    ax.axvline(5.0, color="0.5", ls="--", lw=0.9, label="5 GHz (Nyquist of 10 GBd)")
    ax.axhline(7.0, color="r", ls=":", lw=0.9, label="7 dB (specification's loss at 5 GHz)")
    l5 = float(figs["channel_loss_db"])
    ax.plot([5.0], [l5], "ko", ms=4)
    ax.annotate(f"{l5:.2f} dB at 5 GHz", (5.0, l5), xytext=(0.6, l5 + 3.0), fontsize=8,
                arrowprops=dict(arrowstyle="-", lw=0.6))
    ax.set_xlim(0.01, 20)
    ax.set_xticks([0.01, 0.1, 1, 5, 10, 20])
    ax.set_xticklabels(["0.01", "0.1", "1", "5", "10", "20"])
    ax.set_ylim(0, max(12.0, float(loss.max()) + 1))
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("loss, -20 log10 |S21dd| (dB)")
    ax.set_title(f"{name}: differential loss between matched terminations\n"
                 "from an ngspice-45 ac run of benches/channel_ac.sp (10 MHz to 20 GHz, 100 pts/decade)",
                 fontsize=8.5)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8, loc="upper left")
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    print(f"plot: {png} from the run in {workdir}")
    for k, x in figs.items():
        print(f"{k} = {x}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default=OUT)
    ap.add_argument("--check", action="store_true", help="compare with the file instead of writing it")
    ap.add_argument("--plot", metavar="PNG", help="then run benches/channel_ac.sp on the netlist in ngspice "
                    "and plot its loss")
    ap.add_argument("--workdir", help="folder for the --plot run")
    args = ap.parse_args()
    v = design()
    fig = figures(v)
    text = netlist_text(v, fig)
    print(summary(fig))
    if args.check:
        same = os.path.exists(args.out) and open(args.out).read() == text
        print(f"channel_netlist_current = {int(same)}")
        if not same:
            return 1
    else:
        with open(args.out, "w") as fh:
            fh.write(text)
        print(f"wrote {args.out}")
    if args.plot:
        plot(args.plot, args.workdir, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
