#!/usr/bin/env python3
"""Channel pulse check: the channel's transient pulse response against the FFT of its S21.

What it tests: that ngspice's transient of the channel netlist agrees with its own ac
analysis, i.e. that the RLGC ladder is simulated in the time domain as its frequency
response says (time step, ladder cutoff, DC term, delay). Both runs use the same netlist
(subcircuit `channel inp inn outp outn vss`) between matched terminations, 50 ohm a side
at both ends:
  * ac, linear grid 0 to 80 GHz in 10 MHz steps (8001 points, DC included), written with
    wrdata: differential S21 = 2 V(outp,outn) / V(source, open-circuit differential);
  * transient: one pulse of 1 V open-circuit differential (+-0.5 V a side), 100 ps wide at
    half height, 15 ps linear edges, starting at 50 ps, through 50 ohm a side; 4 ns long,
    maximum step 0.25 ps; V(outp,outn) written with wrdata.
The expected output is the inverse FFT of S21/2 times the pulse's analytic spectrum
(trapezoid: A W sinc(f W) sinc(f tr) exp(-j 2 pi f t_mid)), zero-padded to a 0.25 ps grid;
its period is 1/df = 100 ns, far beyond the channel's tail. Both waveforms are put on that
uniform grid from 0 to the end of the transient and compared:
  pulse_rms_error_pct  rms of (transient - FFT) over the pulse span (where the FFT response
                       exceeds 2 % of its peak, widened by 50 ps a side), % of the FFT peak
  pulse_max_error_pct  largest |transient - FFT| over the whole record, % of the FFT peak
  pulse_peak_time_diff_ps  difference of the two peak times (parabolic refinement)
Passes (pulse_check_pass = 1) when rms <= 2 %, max <= 5 % and the peak times differ by at
most 3 ps, and the FFT response has died down to 1 % of its peak in the last 10 % of the
record (otherwise the record is too short to judge). Exit 0 on pass, 1 on disagreement,
2 when an ngspice run fails, or its output is missing or garbled.

How it is run (ngspice on one thread: SPICE_USERINIT_DIR points at WORKDIR/spiceinit, whose
.spiceinit says `set num_threads=1`):
    python3 benches/channel_pulse.py [--netlist channel/channel.sp] [--workdir DIR]
WORKDIR defaults to $SIGNOFF_DIR when set, else a new folder under /tmp.
The measurement functions (read_wrdata, read_ac, read_tran, pulse_spectrum,
expected_response, compare) are importable.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the source pulse (open-circuit differential volts)
PULSE = dict(amplitude=1.0, width=100e-12, edge=15e-12, delay=50e-12)
AC_STEP = 10e6          # Hz: FFT period 100 ns
AC_STOP = 80e9          # Hz
TRAN_STOP = 4e-9        # s: the channel's tail is under 1 % of the peak well before
TRAN_MAXSTEP = 0.25e-12  # s
FINE_DT = 0.25e-12      # s: grid of the comparison
LIMITS = dict(rms_pct=2.0, max_pct=5.0, peak_time_ps=3.0, tail_pct=1.0)


class ChannelCheckError(Exception):
    """A run or a file that cannot be judged (missing, garbled, failed)."""


# ---------------------------------------------------------------- reading ngspice output
def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    names: the expected header, scale first (e.g. ["time", "vd"]). Returns a dict of arrays.
    Raises ChannelCheckError when the file is missing, empty, has another header, a short or
    long row, a word that is no number, a non-finite value, or a scale that does not rise.
    """
    if not os.path.isfile(path):
        raise ChannelCheckError(f"{path}: missing")
    with open(path, errors="replace") as fh:
        lines = [line for line in fh.read().split("\n") if line.strip()]
    if not lines:
        raise ChannelCheckError(f"{path}: empty")
    head = lines[0].split()
    if [h.lower() for h in head] != [n.lower() for n in names]:
        raise ChannelCheckError(f"{path}: header {head}, expected {names}")
    rows = []
    for i, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise ChannelCheckError(f"{path}:{i}: {len(words)} columns, expected {len(names)}")
        try:
            rows.append([float(w) for w in words])
        except ValueError:
            raise ChannelCheckError(f"{path}:{i}: not a number: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise ChannelCheckError(f"{path}: fewer than 2 rows")
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise ChannelCheckError(f"{path}: non-finite values")
    if not (np.diff(data[:, 0]) > 0).all():
        raise ChannelCheckError(f"{path}: scale {names[0]} does not rise")
    return {n: data[:, i] for i, n in enumerate(names)}


def read_ac(path, fstop=None):
    """(f, S21) from the ac file: a linear grid from 0 Hz with a constant step."""
    d = read_wrdata(path, ["frequency", "s21re", "s21im"])
    f = d["frequency"]
    df = f[1] - f[0]
    if f[0] != 0.0:
        raise ChannelCheckError(f"{path}: first frequency {f[0]:g} Hz, expected 0 (the DC term)")
    if np.max(np.abs(np.diff(f) - df)) > 1e-6 * df:
        raise ChannelCheckError(f"{path}: frequency grid is not linear")
    if fstop is not None and abs(f[-1] - fstop) > 1e-6 * fstop:
        raise ChannelCheckError(f"{path}: last frequency {f[-1]:g} Hz, expected {fstop:g}")
    s21 = d["s21re"] + 1j * d["s21im"]
    if abs(s21[0].imag) > 1e-9 * max(1e-30, abs(s21[0])):
        raise ChannelCheckError(f"{path}: S21 at DC is not real")
    return f, s21


def read_tran(path, tstop=None):
    """(t, V(outp,outn)) from the transient file; it must start at 0 and reach tstop."""
    d = read_wrdata(path, ["time", "vd"])
    t = d["time"]
    if t[0] != 0.0:
        raise ChannelCheckError(f"{path}: starts at {t[0]:g} s, expected 0")
    if tstop is not None and t[-1] < tstop * (1 - 1e-6):
        raise ChannelCheckError(f"{path}: ends at {t[-1]:g} s, expected {tstop:g}")
    return t, d["vd"]


# ---------------------------------------------------------------- the expected response
def pulse_times(amplitude, width, edge, delay):
    """Corners of the trapezoid: start of rise, end of rise, start of fall, end of fall."""
    flat = width - edge
    return delay, delay + edge, delay + edge + flat, delay + 2 * edge + flat


def pulse_waveform(t, amplitude, width, edge, delay):
    """The source pulse in time (for the tests): linear edges, `width` at half height."""
    t0, t1, t2, t3 = pulse_times(amplitude, width, edge, delay)
    return amplitude * np.interp(t, [t0, t1, t2, t3], [0.0, 1.0, 1.0, 0.0], left=0.0, right=0.0)


def pulse_spectrum(f, amplitude, width, edge, delay):
    """Fourier transform of the trapezoid: rect of `width` convolved with a unit-area rect of `edge`."""
    f = np.asarray(f, float)
    t_mid = delay + edge + (width - edge) / 2.0
    return amplitude * width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * t_mid)


def expected_response(f, s21, pulse, dt=FINE_DT):
    """V(outp,outn) for the pulse, from S21 on a linear grid from DC: (t, v) on a uniform grid.

    Output = S21/2 times the source's spectrum (S21 = 2 Vout / Vsource). The spectrum is known
    from 0 to f[-1] and taken as zero above (zero padding up to 1/(2 dt)), so the time grid is
    dt and the period 1/df. irfft takes the DC bin as real; the sum of the two-sided spectrum
    times df is the continuous inverse transform.
    """
    f = np.asarray(f, float)
    df = f[1] - f[0]
    nbin = max(len(f), int(np.ceil(1.0 / (2.0 * df * dt))) + 1)
    n = 2 * (nbin - 1)
    Y = np.zeros(nbin, complex)
    Y[:len(f)] = 0.5 * np.asarray(s21) * pulse_spectrum(f, **pulse)
    Y[0] = Y[0].real
    v = np.fft.irfft(Y, n) * n * df
    t = np.arange(n) / (n * df)
    return t, v


def peak(t, v):
    """Largest value and its time, refined by a parabola through the top three points."""
    i = int(np.argmax(v))
    if 0 < i < len(v) - 1:
        a, b, c = v[i - 1], v[i], v[i + 1]
        den = a - 2 * b + c
        x = 0.5 * (a - c) / den if den != 0 else 0.0
        return b - 0.25 * (a - c) * x, t[i] + x * (t[i + 1] - t[i])
    return v[i], t[i]


def compare(f, s21, t_sim, v_sim, pulse=PULSE, limits=LIMITS, dt=FINE_DT):
    """Figures of the comparison of a transient pulse response with the FFT of S21.

    f, s21: linear grid from DC. t_sim, v_sim: the simulated V(outp,outn) from t = 0.
    Returns a dict: peak (V), peak_time (s), fft_peak, fft_peak_time, rms_pct, max_pct,
    peak_time_diff_ps, tail_pct, and pass (True or False).
    """
    t_sim = np.asarray(t_sim, float)
    v_sim = np.asarray(v_sim, float)
    if len(t_sim) < 2 or len(t_sim) != len(v_sim) or not (np.diff(t_sim) > 0).all():
        raise ChannelCheckError("transient: time must rise, with one value a point")
    t_ref, v_ref = expected_response(f, s21, pulse, dt)
    if t_sim[-1] > t_ref[-1]:
        raise ChannelCheckError("transient longer than the FFT period 1/df")
    keep = t_ref <= t_sim[-1] + 1e-18
    t, ref = t_ref[keep], v_ref[keep]
    sim = np.interp(t, t_sim, v_sim)
    p_ref, tp_ref = peak(t, ref)
    p_sim, tp_sim = peak(t, sim)
    if not p_ref > 0:
        raise ChannelCheckError("the FFT response has no positive peak")
    err = sim - ref
    big = np.nonzero(np.abs(ref) >= 0.02 * p_ref)[0]
    span = (t >= t[big[0]] - 50e-12) & (t <= t[big[-1]] + 50e-12)
    tail = t >= 0.9 * t[-1]
    out = dict(peak=p_sim, peak_time=tp_sim, fft_peak=p_ref, fft_peak_time=tp_ref,
               rms_pct=100 * np.sqrt(np.mean(err[span] ** 2)) / p_ref,
               max_pct=100 * np.max(np.abs(err)) / p_ref,
               peak_time_diff_ps=(tp_sim - tp_ref) * 1e12,
               tail_pct=100 * np.max(np.abs(ref[tail])) / p_ref,
               span_ps=(t[span][0] * 1e12, t[span][-1] * 1e12))
    out["pass"] = bool(out["rms_pct"] <= limits["rms_pct"] and out["max_pct"] <= limits["max_pct"]
                       and abs(out["peak_time_diff_ps"]) <= limits["peak_time_ps"]
                       and out["tail_pct"] <= limits["tail_pct"])
    return out


def report_lines(r):
    return [f"pulse_peak_mv = {1e3 * r['peak']:.4f}",
            f"pulse_peak_time_ps = {1e12 * r['peak_time']:.3f}",
            f"pulse_fft_peak_mv = {1e3 * r['fft_peak']:.4f}",
            f"pulse_fft_peak_time_ps = {1e12 * r['fft_peak_time']:.3f}",
            f"pulse_peak_time_diff_ps = {r['peak_time_diff_ps']:.3f}",
            f"pulse_rms_error_pct = {r['rms_pct']:.4f}",
            f"pulse_max_error_pct = {r['max_pct']:.4f}",
            f"pulse_tail_pct = {r['tail_pct']:.4f}",
            f"pulse_check_pass = {int(r['pass'])}"]


# ---------------------------------------------------------------- running ngspice
BENCH_EDGE = """Vsp srcp 0 {vp}
Vsn srcn 0 {vn}
Rsp srcp inp 50
Rsn srcn inn 50
Xch inp inn outp outn 0 channel
Rlp outp 0 50
Rln outn 0 50
"""

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                        r"unable to open|no such vector|is not a valid|too (few|many) parameters|failed!",
                        re.I | re.M)


def write_decks(netlist, workdir, pulse=PULSE):
    inc = f'.include "{os.path.abspath(netlist)}"\n'
    nstep = int(round(AC_STOP / AC_STEP)) + 1
    ac = ("channel pulse check: ac of the channel on a linear grid from DC\n" + inc +
          BENCH_EDGE.format(vp="dc 0 ac 0.5", vn="dc 0 ac 0.5 180") +
          ".control\n"
          f"ac lin {nstep} 0 {AC_STOP:g}\n"
          "let s21 = 2*(v(outp)-v(outn))\n"
          "let s21re = real(s21)\nlet s21im = imag(s21)\n"
          "set wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
          "wrdata pulse_ac.txt s21re s21im\n"
          ".endc\n.end\n")
    t0, t1, t2, t3 = pulse_times(**pulse)
    a = pulse["amplitude"] / 2
    src = "PULSE(0 {a:g} {td:g} {tr:g} {tr:g} {pw:g} 1)"
    tran = ("channel pulse check: transient pulse response of the channel\n" + inc +
            BENCH_EDGE.format(vp=src.format(a=a, td=t0, tr=t1 - t0, pw=t2 - t1),
                              vn=src.format(a=-a, td=t0, tr=t1 - t0, pw=t2 - t1)) +
            ".control\n"
            f"tran {TRAN_MAXSTEP:g} {TRAN_STOP:g} 0 {TRAN_MAXSTEP:g}\n"
            "let vd = v(outp)-v(outn)\n"
            "set wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
            "wrdata pulse_tran.txt vd\n"
            ".endc\n.end\n")
    paths = {}
    for name, text in (("pulse_ac.sp", ac), ("pulse_tran.sp", tran)):
        paths[name] = os.path.join(workdir, name)
        with open(paths[name], "w") as fh:
            fh.write(text)
    return paths


def run_ngspice(deck, workdir):
    """Run one deck in workdir on one thread; raise ChannelCheckError on any failure."""
    init = os.path.join(workdir, "spiceinit")
    os.makedirs(init, exist_ok=True)
    with open(os.path.join(init, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\n")
    log = os.path.splitext(deck)[0] + ".log"
    env = dict(os.environ, SPICE_USERINIT_DIR=init)
    try:
        with open(log, "w") as fh:
            rc = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=workdir, env=env,
                                stdout=fh, stderr=subprocess.STDOUT, timeout=600).returncode
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise ChannelCheckError(f"ngspice on {deck}: {exc}") from None
    text = open(log, errors="replace").read()
    bad = [m.group(0) for m in ERROR_LINE.finditer(text)]
    if rc != 0 or bad or "No. of Data Rows" not in text:
        raise ChannelCheckError(f"ngspice on {deck}: exit {rc}, {bad[:3] or 'no data'}; log {log}")
    return log


def run_check(netlist, workdir):
    if not os.path.isfile(netlist):
        raise ChannelCheckError(f"{netlist}: missing")
    os.makedirs(workdir, exist_ok=True)
    for old in ("pulse_ac.txt", "pulse_tran.txt"):
        if os.path.exists(os.path.join(workdir, old)):
            os.remove(os.path.join(workdir, old))
    decks = write_decks(netlist, workdir)
    run_ngspice(decks["pulse_ac.sp"], workdir)
    run_ngspice(decks["pulse_tran.sp"], workdir)
    f, s21 = read_ac(os.path.join(workdir, "pulse_ac.txt"), AC_STOP)
    t, v = read_tran(os.path.join(workdir, "pulse_tran.txt"), TRAN_STOP)
    return compare(f, s21, t, v)


def main(argv=None):
    ap = argparse.ArgumentParser(description="channel pulse response against the FFT of its S21")
    ap.add_argument("--netlist", default=os.path.join(ROOT, "channel", "channel.sp"))
    ap.add_argument("--workdir", default=None)
    args = ap.parse_args(argv)
    workdir = args.workdir or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="channel_pulse_")
    try:
        r = run_check(args.netlist, workdir)
    except ChannelCheckError as exc:
        print(f"channel_pulse: {exc}", file=sys.stderr)
        print("pulse_check_pass = 0")
        return 2
    print("\n".join(report_lines(r)))
    print(f"channel_pulse: netlist {args.netlist}, runs in {workdir}; rms over "
          f"{r['span_ps'][0]:.0f} to {r['span_ps'][1]:.0f} ps", file=sys.stderr)
    return 0 if r["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
