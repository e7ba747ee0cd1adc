"""ctypes calls of the IBIS-AMI library (build/ami/libnotar_ami.so) for tests/test_ami_library.py.

Run in a child process by the tests (`python3 -m tests.ami_calls CASE`), so that a crash of the
library fails its test instead of ending pytest; prints one JSON line with what the calls
returned.
"""
import ctypes as C
import json
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIB = os.path.join(ROOT, "build", "ami", "libnotar_ami.so")
UI = 100e-12
NSPUI = 16


def load():
    lib = C.CDLL(LIB)
    lib.AMI_Init.restype = C.c_long
    lib.AMI_Init.argtypes = [C.c_void_p, C.c_long, C.c_long, C.c_double, C.c_double, C.c_char_p,
                             C.c_void_p, C.c_void_p, C.c_void_p]
    lib.AMI_GetWave.restype = C.c_long
    lib.AMI_GetWave.argtypes = [C.c_void_p, C.c_long, C.c_void_p, C.c_void_p, C.c_void_p]
    lib.AMI_Close.restype = C.c_long
    lib.AMI_Close.argtypes = [C.c_void_p]
    return lib


def channel_impulse(nspui=NSPUI, n_ui=64):
    """The project's channel impulse response (V/s) at ui / nspui, as the ami bench makes it."""
    sys.path.insert(0, ROOT)
    from notar import ami_bench
    f, s = ami_bench.read_s21(os.path.join(ROOT, ami_bench.S21_FILE))
    return list(ami_bench.impulse_response(f, s, UI / nspui, n_ui * nspui))


def init(lib, params=b"(notar_rx)", dt=UI / NSPUI, bit_time=UI, imp=None, null=()):
    """One AMI_Init; null names the pointer arguments passed as NULL. Returns a dict."""
    h = channel_impulse() if imp is None else imp
    arr = (C.c_double * len(h))(*h)
    out, handle, msg = C.c_char_p(), C.c_void_p(), C.c_char_p()
    rc = lib.AMI_Init(None if "impulse" in null else arr, len(h), 0, dt, bit_time,
                      None if "params_in" in null else params,
                      None if "params_out" in null else C.byref(out),
                      None if "handle" in null else C.byref(handle),
                      None if "msg" in null else C.byref(msg))
    return {"rc": rc, "msg": None if msg.value is None else msg.value.decode(),
            "out": None if out.value is None else out.value.decode(),
            "handle": handle.value, "impulse0": arr[0]}


def wave(nsym, nspui=NSPUI, scale=1.0):
    sys.path.insert(0, ROOT)
    from notar import ami_bench, prbs
    dt = UI / nspui
    h = channel_impulse(nspui)
    x = ami_bench.stimulus(prbs.pam4_symbols(nsym), nspui, 0.25 * scale, 25e-12)
    return list(ami_bench.channel_wave(x, h, dt))


def getwave(lib, handle, block, null=()):
    """One AMI_GetWave over the list `block`; returns (rc, wave out, clock ticks, out params)."""
    arr = (C.c_double * len(block))(*block)
    clk = (C.c_double * (len(block) // NSPUI + 8))()
    out = C.c_char_p()
    rc = lib.AMI_GetWave(None if "wave" in null else arr, len(block),
                         None if "clock" in null else clk,
                         None if "params_out" in null else C.byref(out),
                         None if "handle" in null else handle)
    ticks = []
    for v in clk:
        if v == -1.0:
            break
        ticks.append(v)
    return rc, list(arr), ticks, None if out.value is None else out.value.decode()


def run_blocks(lib, handles_waves, nblock):
    """Interleaved GetWave calls: block i of every (handle, wave) in turn."""
    res = [{"wave": [], "ticks": [], "out": []} for _ in handles_waves]
    n = max(len(w) for _, w in handles_waves)
    for i in range(0, n, nblock):
        for r, (h, w) in zip(res, handles_waves):
            b = w[i:i + nblock]
            if not b:
                continue
            rc, wo, ticks, out = getwave(lib, h, b)
            if rc != 1:
                raise RuntimeError("GetWave failed: %s" % out)
            r["wave"].extend(wo)
            r["ticks"].extend(ticks)
            r["out"].append(out)
    return res


def case(name):
    lib = load()
    if name.startswith("params:"):
        r = init(lib, params=name[len("params:"):].encode())
    elif name.startswith("dt:"):
        r = init(lib, dt=float(name[3:]))
    elif name.startswith("bit_time:"):
        r = init(lib, bit_time=float(name[9:]))
    elif name.startswith("null_init:"):
        r = init(lib, null=(name[10:],))
    elif name == "nan_impulse":
        h = channel_impulse()
        h[5] = math.nan
        r = init(lib, imp=h)
    elif name.startswith("null_getwave:"):
        i = init(lib)
        rc, _, _, out = getwave(lib, i["handle"], wave(200), null=(name[13:],))
        r = {"init_rc": i["rc"], "rc": rc, "out": out, "close": lib.AMI_Close(i["handle"])}
    elif name == "close_null":
        r = {"rc": lib.AMI_Close(None)}
    elif name == "two_instances":
        nsym, nblock = 30000, 1000 * NSPUI
        w1 = wave(nsym)
        w2 = wave(nsym, scale=0.8)
        a = init(lib, params=b"(notar_rx (seed 3))")
        alone1 = run_blocks(lib, [(a["handle"], w1)], nblock)[0]
        lib.AMI_Close(a["handle"])
        c = init(lib, params=b"(notar_rx (seed 9))")
        alone2 = run_blocks(lib, [(c["handle"], w2)], nblock)[0]
        lib.AMI_Close(c["handle"])
        b1 = init(lib, params=b"(notar_rx (seed 3))")
        b2 = init(lib, params=b"(notar_rx (seed 9))")
        both = run_blocks(lib, [(b1["handle"], w1), (b2["handle"], w2)], nblock)
        lib.AMI_Close(b1["handle"])
        lib.AMI_Close(b2["handle"])
        r = {"same1": both[0] == alone1, "same2": both[1] == alone2,
             "differ": alone1["out"][-1] != alone2["out"][-1],
             "last1": alone1["out"][-1], "last2": alone2["out"][-1],
             "ticks1": len(alone1["ticks"]), "nsym": nsym}
    else:
        raise SystemExit("unknown case %s" % name)
    r.pop("handle", None)
    print(json.dumps(r))


if __name__ == "__main__":
    case(sys.argv[1])
