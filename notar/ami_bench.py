"""The IBIS-AMI bench (sign-off bench `ami`, `python3 -m notar.bench --mode ami`).

Reads the IBIS file build/ami/notar_rx.ibs (`make ami` puts it, ami/notar_rx.ami and the
library libnotar_ami.so built from ami/, model/ and rtl/ in build/ami/) with pyibis-ami, loads
the library and the parameter file that its [Algorithmic Model] names in pyibis-ami, and
runs it as a simulator runs an Rx model:
 1. the channel's impulse response: the S21 that the C++ model uses (model/channel_s21.txt,
    the ac of channel/channel.sp between matched terminations, written by the model's
    extraction at tt), interpolated as the model does (log-magnitude and unwrapped phase;
    below the first point |S21| holds and the phase falls linearly to 0 at DC; above the last
    point 0), to an impulse response at SAMPLES_PER_UI samples a symbol;
 2. AMI_Init with it (pyibis-ami's AMIModelInitializer from the .ami file's defaults);
 3. the stimulus: PRBS7 PAM4 (notar/prbs.py: from state 0x7F, Gray-mapped) at the driver's
    level across a matched load (outer level tx_swing_vppd / 2 of the parameter file, linear
    edges of tx_ramp_s centred on the symbol boundaries, as the model's pulse), convolved with
    the impulse response: the wave at the receiver's input;
 4. one AMI_GetWave call over the whole wave (pyibis-ami keeps clock times safely from one
    call only), in which the linked logic trains the boost and the thresholds;
 5. the comparison: the equalised wave sampled at each returned clock time + ui / 2 (linear
    interpolation), sliced at the thresholds that the library reports for the trained codes
    (vth_*_mv), against the symbols sent, from the first symbol decided with training DONE
    (done_ui) to the last whole symbol of the wave.
First, the circuit's CTLE at the bench's corner (benches/ctle_ac.sp's ac of each boost code
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, as the model's extraction runs it) against the
CTLE fits that the library carries (model/params_tt.txt): ctle_mismatch_db, the largest
difference of |H| over 10 MHz to 20 GHz and the 8 codes; above CTLE_MISMATCH_MAX_DB the
parameter file is stale and the bench fails.
Prints symbol_errors, symbols_compared, the trained codes (boost, thr_hi, thr_mid, thr_lo), the
best code of Init (best_boost), done_ui, the logic's own PRBS7 checker counts since done_ui
(checker_symbols, checker_errors: the library's slicers, with the model's noise and jitter)
and, from notar.bench, bench_cpu_s. The library is the model at the typical corner
(model/params_tt.txt compiled in), as the logic bench; the corner that signoff gives the bench
is not used. The figures are a model estimate.
"""
import os
import re
import subprocess

import numpy as np

from . import prbs

UI_S = 100e-12
SAMPLES_PER_UI = 32
IMPULSE_UI = 128            # length of the impulse response passed to Init, symbols
SYMBOLS = 120000            # symbols of the stimulus: training (50,000 to 75,000) and the comparison
# the library's CTLE fits against the circuit's ac at the bench's corner: the extraction's fits
# err by up to 0.4 dB (model/params_tt.txt's header); more than this says the file is stale
CTLE_MISMATCH_MAX_DB = 1.0
IBS_FILE = "build/ami/notar_rx.ibs"     # with the library and the .ami file it names (make ami)
MODEL_NAME = "notar_rx"
LIB = "build/ami/libnotar_ami.so"
AMI_FILE = "ami/notar_rx.ami"
S21_FILE = "model/channel_s21.txt"
PARAMS_FILE = "model/params_tt.txt"


class AmiBenchError(Exception):
    """A missing or garbled input or output of the AMI run."""


def add_arguments(ap):
    ap.add_argument("--symbols", type=int, default=SYMBOLS, help="symbols of the stimulus")
    ap.add_argument("--seed", type=int, default=1, help="seed of the library's noise and jitter")
    ap.add_argument("--no-build", action="store_true", help="do not run `make ami` first")


# ---------------------------------------------------------------- inputs
def read_s21(path):
    """(f_hz, s21) of a channel file: lines `frequency_hz re im`, '#' comments."""
    f, s = [], []
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            parts = line.split()
            if len(parts) != 3:
                raise AmiBenchError("%s:%d: not `frequency_hz re im`" % (path, n))
            try:
                fr, re_, im = (float(x) for x in parts)
            except ValueError:
                raise AmiBenchError("%s:%d: not numbers" % (path, n)) from None
            f.append(fr)
            s.append(complex(re_, im))
    f = np.array(f)
    s = np.array(s)
    if len(f) < 16:
        raise AmiBenchError("%s: fewer than 16 points" % path)
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise AmiBenchError("%s: frequencies must be positive and rise" % path)
    if np.any(np.abs(s) <= 0) or not np.all(np.isfinite(s)):
        raise AmiBenchError("%s: S21 is zero or not finite at a point" % path)
    return f, s


def read_param(path, name):
    """One `name = value` of a model parameter file."""
    with open(path) as fh:
        for line in fh:
            m = re.match(r"^\s*([A-Za-z0-9_]+)\s*=\s*(\S+)\s*$", line.split("#", 1)[0])
            if m and m.group(1) == name:
                return float(m.group(2))
    raise AmiBenchError("%s: no %s" % (path, name))


def s21_at(f_file, s_file, f):
    """S21 at frequencies f, interpolated as the C++ model does (model/notar_model.h)."""
    lnmag = np.log(np.abs(s_file))
    ph = np.unwrap(np.angle(s_file))
    f = np.asarray(f, dtype=float)
    lm = np.interp(f, f_file, lnmag)
    p = np.interp(f, f_file, ph)
    below = f < f_file[0]
    lm[below] = lnmag[0]
    p[below] = ph[0] * f[below] / f_file[0]
    out = np.exp(lm + 1j * p)
    out[f > f_file[-1]] = 0.0
    return out


def impulse_response(f_file, s_file, dt, n, nfft=1 << 16):
    """The channel's impulse response, V/s, n samples at dt (the first at t = 0)."""
    if nfft < 2 * n:
        raise AmiBenchError("FFT too short for the impulse response")
    f = np.arange(nfft // 2 + 1) / (nfft * dt)
    h = np.fft.irfft(s21_at(f_file, s_file, f), nfft) / dt
    return h[:n]


def stimulus(levels, nspui, amp, ramp_s, ui=UI_S):
    """Driver wave at a matched load: level values (2 l - 3) / 3 * amp, linear edges of ramp_s
    (0 to 100 %) centred on the symbol boundaries; symbol k spans [k ui, (k + 1) ui)."""
    a = (2.0 * np.asarray(levels, dtype=float) - 3.0) / 3.0 * amp
    n = len(a) * nspui
    dt = ui / nspui
    t = np.arange(n) * dt
    k_near = np.rint(t / ui).astype(np.int64)          # nearest boundary
    d = t - k_near * ui
    x = a[np.minimum((t // ui).astype(np.int64), len(a) - 1)]
    edge = np.abs(d) < ramp_s / 2
    prev = np.where(k_near - 1 >= 0, a[np.clip(k_near - 1, 0, len(a) - 1)], 0.0)
    cur = a[np.clip(k_near, 0, len(a) - 1)]
    w = (d + ramp_s / 2) / ramp_s
    x[edge] = (prev + (cur - prev) * w)[edge]
    return x


def channel_wave(x, h, dt):
    """x through the impulse response h (V/s): (x * h)(t) dt, as long as x."""
    n = len(x) + len(h) - 1
    nfft = 1 << int(np.ceil(np.log2(n)))
    y = np.fft.irfft(np.fft.rfft(x, nfft) * np.fft.rfft(h, nfft), nfft)[:len(x)]
    return y * dt


# ---------------------------------------------------------------- AMI output
def parse_params_out(text):
    """`(root (name value) ...)` of the library's out parameters -> {name: value}
    (numbers as float, "strings" as str). Garbled text raises AmiBenchError."""
    if not isinstance(text, str):
        raise AmiBenchError("out parameters are not text: %r" % (text,))
    toks = re.findall(r'\(|\)|"[^"]*"|[^\s()"]+', text)
    if "".join(toks).replace('"', "") != re.sub(r"\s+", "", text).replace('"', ""):
        raise AmiBenchError("out parameters: unreadable text %r" % text)
    if len(toks) < 3 or toks[0] != "(" or toks[-1] != ")":
        raise AmiBenchError("out parameters: not `(root ...)`: %r" % text)
    depth = 0
    for i, t in enumerate(toks):
        depth += {"(": 1, ")": -1}.get(t, 0)
        if depth < 0 or (depth == 0 and i != len(toks) - 1):
            raise AmiBenchError("out parameters: unbalanced parentheses in %r" % text)
    if depth != 0:
        raise AmiBenchError("out parameters: unbalanced parentheses in %r" % text)
    out = {}
    i = 2
    while i < len(toks) - 1:
        if toks[i] != "(" or i + 3 >= len(toks) or toks[i + 3] != ")":
            raise AmiBenchError("out parameters: not `(name value)` at token %d of %r" % (i, text))
        name, val = toks[i + 1], toks[i + 2]
        if val.startswith('"'):
            out[name] = val.strip('"')
        else:
            try:
                out[name] = float(val)
            except ValueError:
                raise AmiBenchError("out parameters: %s = %r is not a number" % (name, val)) from None
        i += 4
    if "error" in out:
        raise AmiBenchError("the library refused: %s" % out["error"])
    return out


def compare(wave, clock_times, dt, ui, vth_v, sent, start):
    """Symbols decided from the wave against those sent.

    wave: the equalised wave (sample i at i dt); clock_times: the library's clock ticks, one a
    symbol from symbol 0, each half a symbol before its sampling instant; vth_v: the three
    switching points (hi, mid, lo), volts; sent: level indices 0..3; start: the first symbol
    compared. Symbol k is decided at clock_times[k] + ui / 2 (linear interpolation) as
    (v > lo) + (v > mid) + (v > hi). Returns (errors, compared). Raises AmiBenchError on
    clock times that are not one a symbol (spacing ui), on thresholds out of order, or on too
    few symbols.
    """
    wave = np.asarray(wave, dtype=float)
    ct = np.asarray(clock_times, dtype=float)
    hi, mid, lo = vth_v
    if not (hi > mid > lo):
        raise AmiBenchError("thresholds out of order: hi %g, mid %g, lo %g" % (hi, mid, lo))
    if len(wave) < 2 or len(ct) < 2 or not np.all(np.isfinite(wave)) or not np.all(np.isfinite(ct)):
        raise AmiBenchError("empty or not finite wave or clock times")
    # the ticks end at the first that does not follow its predecessor (IBIS's -1 end mark, or
    # what the caller's buffer held beyond it) or that lies beyond the wave
    stop = np.nonzero(np.diff(ct) <= 0)[0]
    if len(stop):
        ct = ct[:stop[0] + 1]
    ts = ct + ui / 2
    last = int(np.searchsorted(ts, (len(wave) - 1) * dt, side="right"))
    ts = ts[:last]
    if len(ts) < 2 or np.max(np.abs(np.diff(ts) - ui)) > 1e-3 * ui:
        raise AmiBenchError("clock times are not one a symbol, %g s apart" % ui)
    n = min(len(ts), len(sent))
    if start < 0 or start >= n:
        raise AmiBenchError("no symbol to compare (start %d, %d decided)" % (start, n))
    v = np.interp(ts[start:n], np.arange(len(wave)) * dt, wave)
    got = (v > lo).astype(int) + (v > mid).astype(int) + (v > hi).astype(int)
    exp = np.asarray(sent[start:n], dtype=int)
    return int(np.sum(got != exp)), int(n - start)


# ---------------------------------------------------------------- the run
def executable_of(ibs_file, model=MODEL_NAME):
    """(library, .ami file) that an IBIS file's [Algorithmic Model] of `model` names for
    64-bit Linux, as paths beside the IBIS file (pyibis-ami's IBIS reader)."""
    from pyibisami.ibis.parser import parse_ibis_file

    with open(ibs_file) as fh:
        err, d = parse_ibis_file(fh.read())
    if err != "Success!" or model not in d.get("models", {}):
        raise AmiBenchError("%s: %s" % (ibs_file, err if err != "Success!" else "no [Model] %s" % model))
    if d.get("warnings"):
        raise AmiBenchError("%s: %s" % (ibs_file, "; ".join(d["warnings"])))
    ex = [e for e in d["models"][model].ami_executables if e.os == "linux" and e.bits == "64"]
    if len(ex) != 1:
        raise AmiBenchError("%s: [Model] %s names %d Linux 64-bit executables" % (ibs_file, model, len(ex)))
    base = os.path.dirname(os.path.abspath(ibs_file))
    return os.path.join(base, ex[0].dll), os.path.join(base, ex[0].ami)


def run_ami(lib, ami_file, s21_file, params_file, nsym, seed=1, nspui=SAMPLES_PER_UI):
    """The whole run; returns a dict of figures (see the module's docstring)."""
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import AMIModel

    with open(ami_file) as fh:
        cfg = AMIParamConfigurator(fh.read())
    info = cfg.info_ami_params
    for key in ("Init_Returns_Impulse", "GetWave_Exists"):
        if key not in info or not info[key].pvalue:
            raise AmiBenchError("%s: %s is not True" % (ami_file, key))
    dt = UI_S / nspui
    f, s = read_s21(s21_file)
    h = impulse_response(f, s, dt, IMPULSE_UI * nspui)
    params = dict(cfg.input_ami_params)
    params["seed"] = int(seed)
    init = cfg.get_init(UI_S, dt, h, ami_params=params)
    model = AMIModel(os.path.abspath(lib))
    model.initialize(init)
    msg = (model.msg or b"").decode(errors="replace")
    print("ami: AMI_Init: %s" % msg)
    if "refused" in msg or not msg:
        raise AmiBenchError("AMI_Init failed: %r" % msg)
    init_out = parse_params_out(model.ami_params_out)
    print("ami: AMI_Init out: %s" % model.ami_params_out)

    sent = prbs.pam4_symbols(nsym)
    amp = read_param(params_file, "tx_swing_vppd") / 2
    ramp = read_param(params_file, "tx_ramp_s")
    x = stimulus(sent, nspui, amp, ramp)
    wave_in = channel_wave(x, h, dt)
    wave_out, clocks, pout = model.getWave(wave_in, bits_per_call=nsym)
    if len(pout) != 1:
        raise AmiBenchError("expected one GetWave call, got %d" % len(pout))
    out = parse_params_out(pout[-1])
    print("ami: AMI_GetWave out: %s" % pout[-1])
    fig = {"best_boost": init_out["best_boost"], "init_eye_mv": init_out["eye_mv"],
           "boost": out["boost"], "thr_hi": out["thr_hi"], "thr_mid": out["thr_mid"],
           "thr_lo": out["thr_lo"], "training_phase": out["phase"], "done_ui": out["done_ui"],
           "checker_symbols": out["prbs_symbols_done"], "checker_errors": out["prbs_errors_done"],
           "symbols_sent": nsym, "symbols_decided": out["symbols"]}
    if out.get("training") != "DONE" or out["done_ui"] < 0:
        fig["symbol_errors"] = None
        fig["symbols_compared"] = 0
        return fig
    vth = tuple(out[k] * 1e-3 for k in ("vth_hi_mv", "vth_mid_mv", "vth_lo_mv"))
    err, cmp_n = compare(wave_out, clocks, dt, UI_S, vth, sent, int(out["done_ui"]))
    fig["symbol_errors"] = err
    fig["symbols_compared"] = cmp_n
    return fig


def ctle_mismatch_db(f, hs, P):
    """Largest |20 log10(|H_lib| / |H_circuit|)| over the frequencies f and the codes, between
    the CTLE of a parameter file P (ctle_code<k>_gain, _zero_hz, _pole1_hz, _pole2_hz: what
    the library computes with) and the circuit's ac hs[k] (complex, per code). A code missing
    from either raises AmiBenchError."""
    worst = 0.0
    for k in range(8):
        try:
            g, fz, fp1, fp2 = (P["ctle_code%d_%s" % (k, n)] for n in ("gain", "zero_hz", "pole1_hz", "pole2_hz"))
            h = np.asarray(hs[k], dtype=complex)
        except KeyError as e:
            raise AmiBenchError("CTLE code %d: no %s" % (k, e)) from None
        s = 1j * np.asarray(f, dtype=float)
        lib = g * (1 + s / fz) / ((1 + s / fp1) * (1 + s / fp2))
        if len(h) != len(lib) or len(h) == 0 or np.any(np.abs(h) <= 0) or not np.all(np.isfinite(h)):
            raise AmiBenchError("CTLE code %d: the circuit's ac is empty, zero or not finite" % k)
        worst = max(worst, float(np.max(np.abs(20 * np.log10(np.abs(lib) / np.abs(h))))))
    return worst


def main(env, args):
    root = env.root
    if not args.no_build:
        p = subprocess.run(["make", "--no-print-directory", "ami"], cwd=root, capture_output=True, text=True)
        with open(env.out("ami_build.log"), "w") as fh:
            fh.write(p.stdout + p.stderr)
        if p.returncode != 0:
            print((p.stdout + p.stderr)[-3000:])
            print("ami: make ami failed (exit %d)" % p.returncode)
            return 1
    ibs, s21, params = (env.path(p) for p in (IBS_FILE, S21_FILE, PARAMS_FILE))
    try:
        lib, ami_file = executable_of(ibs)
    except AmiBenchError as e:
        print("ami: %s" % e)
        return 1
    print("ami: %s names %s and %s" % (IBS_FILE, os.path.relpath(lib, root), os.path.relpath(ami_file, root)))
    # the library's CTLE against the circuit's at this corner (a stale parameter file fails)
    from . import model_params as mp
    try:
        menv = mp.Env(env)
        f, hs, _ = mp.ctle_ac(menv, env.header, "ami")
        P = mp.read_params(params)
    except (mp.ExtractError, mp.SpiceError) as e:
        print("ami: the CTLE's ac failed: %s" % e)
        return 1
    try:
        mis = ctle_mismatch_db(f, hs, P)
    except AmiBenchError as e:
        print("ami: %s" % e)
        return 1
    env.say("ctle_mismatch_db", mis)
    if mis > CTLE_MISMATCH_MAX_DB:
        print("ami: the library's CTLE (model/params_tt.txt) is %.2f dB from the circuit's ac at %s, "
              "over %.1f dB: the parameter file is stale (make model-params-tt)" % (mis, env.corner, CTLE_MISMATCH_MAX_DB))
        return 1
    env.note("IBIS-AMI library %s loaded in pyibis-ami; the model at the typical corner "
             "(model/params_tt.txt compiled in), channel %s; model estimate" % (LIB, S21_FILE))
    try:
        fig = run_ami(lib, ami_file, s21, params, args.symbols, seed=args.seed)
    except AmiBenchError as e:
        print("ami: %s" % e)
        return 1
    for k in ("best_boost", "init_eye_mv", "boost", "thr_hi", "thr_mid", "thr_lo", "training_phase",
              "done_ui", "symbols_sent", "checker_symbols", "checker_errors"):
        env.say(k, fig[k])
    env.say("symbols_compared", fig["symbols_compared"])
    if fig["symbol_errors"] is None:
        print("ami: training did not end DONE (phase %d): nothing compared" % fig["training_phase"])
        return 1
    env.say("symbol_errors", fig["symbol_errors"])
    return 0
