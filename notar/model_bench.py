"""Model bench (`python3 -m notar.bench --mode model`): the C++ lane model at one corner, from
the corner's block benches, trained by the logic through DPI.

 1. builds the model (make model: build/model/) from model/;
 2. extracts its parameters from the block benches at the corner (notar/model_params.py):
    params.txt and channel_s21.txt in the run folder ($SIGNOFF_DIR);
 3. the model's eyes at each boost code (build/model/notar_model eyes): best_boost_code, the
    code whose smallest eye (PRBS7, no noise or jitter, at the slicer inputs) is highest;
 4. training: the logic's Verilator bench (benches/logic/run.py: rtl/ in Verilator, its loops
    closed around the model through DPI) runs on this corner's params.txt and channel; the
    codes that its nominal case holds after training (the project's channel, from reset, the
    register defaults) are the trained codes. With --reference-training the bench instead
    runs the algorithms of "NOTAR work plan" sections 2 and 3 in this script over the
    model's C API (ctypes): a check of the model, not of the logic;
 5. threshold_error_steps: the largest distance, in DAC steps, of a trained threshold code
    from its eye's centre in the model (the middle of the eye at the sampling instant, as a
    DAC code by the corner's DAC law; notar_model centres);
 6. with the trained codes held, 10^6 symbols under a 35 mV supply ramp and a 0 to 100 C ramp
    (notar_model ramp): ramp_errors, ramp_symbols, with model_noise_mv and model_jitter_ps
    (the noise and jitter the estimate assumes).
It exits non-zero when a build, a simulation or a step fails.
"""
import ctypes
import os
import re
import subprocess
import sys
import time

from . import model_params
from .spice import SpiceError

RAMP_SYMBOLS = 1000000
N_OS, SETTLE, N_THR = 64, 8, 2048
N_DET, DET_STEPS = 2048, 24


def add_arguments(ap):
    ap.add_argument("--detector-figures", help="detector figures from a file (a test input) in "
                    "place of the detector block bench")
    ap.add_argument("--no-ends", action="store_true",
                    help="skip the supply and temperature block benches (ramp sensitivities 0)")
    ap.add_argument("--reference-training", action="store_true",
                    help="train with this script's reference algorithms, not the logic")
    ap.add_argument("--symbols", type=int, default=RAMP_SYMBOLS, help="symbols of the ramp run")
    ap.add_argument("--seed", type=int, default=1)
    ap.set_defaults(argv=[a for a in sys.argv[1:] if a not in ("--mode", "model")])


def run(cmd, root, what):
    p = subprocess.run(cmd, cwd=root, capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError("%s failed (exit %d): %s" % (what, p.returncode, (p.stderr or p.stdout)[-2000:]))
    return p.stdout


def figures(text):
    out = {}
    for ln in text.splitlines():
        m = re.match(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)$", ln)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


# ------------------------------------------------------------------ reference training (ctypes)

class ModelLib:
    """The model's C API (model/notar_model_dpi.h) from build/model/libnotar_model.so."""

    def __init__(self, root):
        lib = ctypes.CDLL(os.path.join(root, "build/model/libnotar_model.so"))
        lib.notar_model_open.restype = ctypes.c_void_p
        lib.notar_model_open.argtypes = [ctypes.c_char_p, ctypes.c_char_p, ctypes.c_double, ctypes.c_int]
        lib.notar_model_last_error.restype = ctypes.c_char_p
        lib.notar_model_close.argtypes = [ctypes.c_void_p]
        lib.notar_model_set.argtypes = [ctypes.c_void_p, ctypes.c_char_p, ctypes.c_double]
        lib.notar_model_word.argtypes = [ctypes.c_void_p] + [ctypes.c_int] * 6
        lib.notar_model_det_ck.argtypes = [ctypes.c_void_p]
        lib.notar_model_symbol.argtypes = [ctypes.c_void_p, ctypes.c_int]
        self.lib = lib

    def open(self, params, channel, length=1.0, seed=1):
        h = self.lib.notar_model_open(params.encode(), channel.encode(), length, seed)
        if not h:
            raise RuntimeError("notar_model_open: %s" % self.lib.notar_model_last_error().decode())
        return h


def _ones(word, byte):
    return bin((word >> (8 * byte)) & 0xFF).count("1")


def reference_training(lib, h, log):
    """Offset cancel, boost by the detector's sign, threshold training: the algorithms of the
    work plan's sections 1 to 3, over the C API. Returns the codes held."""
    L = lib.lib
    # bytes of din: 2 = hi, 1 = mid, 0 = lo
    def count(codes, n, os_en, boost=0):
        ones = [0, 0, 0]
        for _ in range(SETTLE // 8):
            L.notar_model_word(h, boost, codes[2], codes[1], codes[0], os_en, 1)
        for _ in range(n // 8):
            w = L.notar_model_word(h, boost, codes[2], codes[1], codes[0], os_en, 1)
            if w < 0:
                raise RuntimeError("notar_model_word: %s" % L.notar_model_last_error().decode())
            for b in range(3):
                ones[b] += _ones(w, b)
        return ones

    def sar(keep, n, os_en, boost, base):
        code = [0, 0, 0]
        for bit in range(6, -1, -1):
            trial = [c | (1 << bit) for c in code]
            ones = count([trial[i] if base[i] is None else base[i] for i in range(3)], n, os_en, boost)
            code = [trial[i] if base[i] is None and ones[i] > keep[i] else code[i] for i in range(3)]
        return code

    # 1. offset cancel, the three slicers at once
    off = sar([N_OS / 2] * 3, N_OS, 1, 0, [None] * 3)
    k1 = [min(c + 1, 127) for c in off]
    c0 = count(off, N_OS, 1)
    c1 = count(k1, N_OS, 1)
    off = [k1[i] if off[i] < 127 and abs(c1[i] - N_OS / 2) < abs(c0[i] - N_OS / 2) else off[i]
           for i in range(3)]
    log("reference training: offset codes (lo, mid, hi) %s" % off)
    # 2. boost: det_rst for a word, integrate N_DET symbols, det_ck; one step up on det_q = 1
    boost, path = 0, []
    for _ in range(DET_STEPS):
        L.notar_model_word(h, boost, off[2], off[1], off[0], 0, 1)
        for _ in range(N_DET // 8):
            L.notar_model_word(h, boost, off[2], off[1], off[0], 0, 0)
        q = L.notar_model_det_ck(h)
        boost = min(boost + 1, 7) if q == 1 else max(boost - 1, 0)
        path.append(boost)
    log("reference training: boost path %s" % path)
    # 3. thresholds: medians of the outer levels (upper 1/8 ones, lower 7/8), then 2/3 of the way
    m = sar([N_THR * 7 / 8, None, N_THR / 8], N_THR, 0, boost, [None, off[1], None])
    def rnd(x):
        return int(x + 0.5) if x >= 0 else -int(-x + 0.5)
    thr_hi = min(max(off[2] + rnd(2 / 3 * (m[2] - off[2])), 0), 127)
    thr_lo = min(max(off[0] + rnd(2 / 3 * (m[0] - off[0])), 0), 127)
    log("reference training: outer medians (lo, hi) %d %d" % (m[0], m[2]))
    return {"boost": boost, "hi": thr_hi, "mid": off[1], "lo": thr_lo}


# ------------------------------------------------------------------ logic training (Verilator)

def logic_training(env, params, channel, best, log):
    """The logic's Verilator bench around the model (benches/logic/run.py, rtl/ through DPI),
    on this corner's parameters and channel; the codes that its nominal case (a_nominal: the
    project's channel, training from reset with the register defaults) holds after training."""
    d = env.out("logic")
    os.makedirs(d, exist_ok=True)
    e = dict(os.environ, SIGNOFF_DIR=d, NOTAR_PARAMS=params, NOTAR_CHANNEL=channel,
             NOTAR_BEST_BOOST=str(best))
    p = subprocess.run([sys.executable, os.path.join(env.root, "benches/logic/run.py")],
                       cwd=env.root, env=e, capture_output=True, text=True)
    with open(os.path.join(d, "logic_bench.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0:
        raise RuntimeError("the logic's Verilator bench failed (exit %d; %s/logic_bench.log)"
                           % (p.returncode, d))
    m = re.search(r"info\s+a_nominal: boost (\d+)\s+thr hi/mid/lo (\d+)/(\d+)/(\d+)", p.stdout)
    if not m:
        raise RuntimeError("the logic's bench printed no trained codes for a_nominal")
    st = re.search(r"info\s+a_nominal: training (ended|did NOT end) .*? done (\d+) fail (\d+) "
                   r"fail_phase (\d+) fail_cause (\d+)", p.stdout)
    if not st:
        raise RuntimeError("the logic's bench printed no training status for a_nominal")
    f = figures(p.stdout)
    if "failures" not in f or "cases" not in f:
        raise RuntimeError("the logic's bench printed no failures or cases")
    log("logic bench on this corner's model: failures = %d, cases = %d"
        % (f["failures"], f["cases"]))
    return {"boost": int(m.group(1)), "hi": int(m.group(2)), "mid": int(m.group(3)),
            "lo": int(m.group(4)), "done": int(st.group(2)) if st.group(1) == "ended" else 0,
            "fail_phase": int(st.group(4)), "fail_cause": int(st.group(5)),
            "logic_failures": int(f["failures"])}


COMMITTED = "model/params_tt.txt"


def compare_committed(env, params):
    """At tt: the committed model/params_tt.txt (the logic bench's input) against this run's
    extraction: params_tt_differing (names whose values differ by more than 1e-3 relative, or
    that one file lacks) and the largest relative difference."""
    if env.corner != "tt":
        return
    path = os.path.join(env.root, COMMITTED)
    new = model_params.read_params(params)
    if not os.path.exists(path):
        env.note("%s is missing: every name differs" % COMMITTED)
        old = {}
    else:
        old = model_params.read_params(path)
    worst, differing = 0.0, []
    for k in sorted(set(old) | set(new)):
        if k not in old or k not in new:
            differing.append(k)
            continue
        d = abs(old[k] - new[k]) / max(abs(old[k]), abs(new[k]), 1e-30)
        worst = max(worst, d)
        if d > 1e-3:
            differing.append(k)
    if differing:
        env.note("%s differs from this run in %s" % (COMMITTED, ", ".join(differing[:12])))
    env.say("params_tt_differing", len(differing), "%d")
    env.say("params_tt_max_rel_diff", worst)


# ------------------------------------------------------------------ steps (also the lane's)

def tree_revision(root):
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root,
                              capture_output=True, text=True).stdout.strip() or "?"
    except OSError:
        return "?"


def build_and_extract(env, cmd, detector_figures=None, ends=True, compare=True):
    """Steps 1 and 2: make model, then the corner's block benches through the corner's header
    and cells; writes params.txt and channel_s21.txt in the run folder ($SIGNOFF_DIR), notes
    the extraction's remarks and, at tt and with compare, compares model/params_tt.txt with
    it (an extraction without the ends has no sensitivities to compare). `cmd` is the
    bench's command line (and what it is) for the file's header. Returns (params path, channel path)."""
    run(["make", "-s", "model"], env.root, "make model")
    penv = model_params.Env(env)
    P, notes = model_params.extract(penv, detector_figures, ends, log=env.note)
    params = env.out("params.txt")
    model_params.write_params(params, P, notes, cmd,
                              "corner %s, tree %s, %s, run folder %s" % (
                                  env.corner, tree_revision(env.root),
                                  time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()),
                                  os.path.relpath(env.dir, env.root)))
    for n in notes:
        env.note(n)
    if compare:
        compare_committed(env, params)
    return params, env.out("channel_s21.txt")


def model_exe(env):
    return os.path.join(env.root, "build/model/notar_model")


def model_eyes(env, params, channel, seed=1):
    """Step 3: notar_model eyes: each code's eyes at their own best phases, best_boost_code and
    the model's own sampling instant (sample_time_ps)."""
    base = ["--params", params, "--channel", channel, "--seed", str(seed)]
    return figures(run([model_exe(env), "eyes"] + base, env.root, "notar_model eyes"))


def model_eyes_at(env, params, channel, boost, sample_ps, seed=1):
    """The model's three eye heights (mV; lower, middle, upper) at boost code `boost`, all at
    the one instant `sample_ps` after a symbol's launch at the driver (notar_model eyes_at)."""
    base = ["--params", params, "--channel", channel, "--seed", str(seed)]
    f = figures(run([model_exe(env), "eyes_at", "--boost", str(int(boost)),
                     "--sample-ps", "%.3f" % sample_ps] + base, env.root, "notar_model eyes_at"))
    try:
        return [f["eye%d_height_mv" % j] for j in range(3)]
    except KeyError as e:
        raise RuntimeError("notar_model eyes_at printed no %s" % e.args[0]) from None


# ------------------------------------------------------------------ main

def main(env, args):
    t0 = time.time()
    try:
        cmd = "python3 -m notar.bench --mode model" + "".join(" " + a for a in args.argv)
        params, channel = build_and_extract(env, cmd + " (the model bench, through signoff)",
                                            args.detector_figures, not args.no_ends)
        exe = model_exe(env)
        base = ["--params", params, "--channel", channel, "--seed", str(args.seed)]
        eyes = model_eyes(env, params, channel, args.seed)
        for k in range(8):
            env.say("model_eye_height_code%d_mv" % k, eyes["eye_height_code%d_mv" % k])
        best = int(eyes["best_boost_code"])
        env.say("best_boost_code", best, "%d")
        env.say("model_sample_time_ps", eyes["sample_time_ps"])
        if args.reference_training:
            env.note("training: the reference algorithms of this script (not the logic)")
            lib = ModelLib(env.root)
            h = lib.open(params, channel, 1.0, args.seed)
            try:
                codes = reference_training(lib, h, env.note)
            finally:
                lib.lib.notar_model_close(h)
        else:
            codes = logic_training(env, params, channel, best, env.note)
        if "done" in codes:
            env.say("training_done", codes["done"], "%d")
            env.say("training_fail_phase", codes["fail_phase"], "%d")
            env.say("training_fail_cause", codes["fail_cause"], "%d")
            env.say("logic_bench_failures", codes["logic_failures"], "%d")
            if not codes["done"]:
                env.note("training did not end DONE: the codes below are the logic's safe codes")
        env.say("trained_boost_code", codes["boost"], "%d")
        for s in ("hi", "mid", "lo"):
            env.say("trained_thr_%s_code" % s, codes[s], "%d")
        cen = figures(run([exe, "centres", "--boost", str(codes["boost"])] + base, env.root,
                          "notar_model centres"))
        err = 0.0
        for s in ("hi", "mid", "lo"):
            c = cen["eye_centre_%s_code" % s]
            env.say("eye_centre_%s_code" % s, c, "%.3f")
            err = max(err, abs(codes[s] - c))
        env.say("threshold_error_steps", err, "%.3f")
        r = figures(run([exe, "ramp", "--boost", str(codes["boost"]), "--thr",
                         "%d,%d,%d" % (codes["hi"], codes["mid"], codes["lo"]),
                         "--symbols", str(args.symbols), "--vdd-ramp-mv", "35",
                         "--temp-ramp-c", "100"] + base, env.root, "notar_model ramp"))
        env.say("ramp_errors", int(r["ramp_errors"]), "%d")
        env.say("ramp_symbols", int(r["ramp_symbols"]), "%d")
        env.say("model_noise_mv", r["model_noise_mv"])
        env.say("model_jitter_ps", r["model_jitter_ps"])
        env.say("model_bench_wall_s", time.time() - t0, "%.1f")
    except (SpiceError, model_params.ExtractError, RuntimeError, KeyError, OSError) as e:
        print("model bench: %s" % e, file=sys.stderr)
        return 1
    return 0
