"""The one entry of the NOTAR command benches: `python3 -m notar.bench --mode MODE [options]`.

Each mode's body is a module of this package with main(env, args) (and, if it takes
options, add_arguments(parser)); env is notar.env.Env, what signoff gives a command bench.

    detector  notar.detector      CTLE and band-energy detector bench (transistors)
    model     notar.model_bench   the C++ model's extraction and runs against the transistors
    lane      notar.lane          the whole transistor lane, PRBS7 PAM4 through the channel
    ami       notar.ami_bench     the IBIS-AMI library loaded in pyibis-ami (model, at tt)

After the mode's main returns, the bench prints bench_cpu_s (CPU seconds of this process and
every child it waited for: the mode's ngspice runs) and, when the mode succeeded, writes the
figures it printed to <mode>_figures.json in the run folder. A mode whose module is not built
yet exits 2 with a message that says so; `--mode MODE --help` lists a mode's options.
"""
import argparse
import importlib
import resource
import sys

from .env import Env

MODES = {
    "detector": ("notar.detector", "CTLE and band-energy detector bench"),
    "model": ("notar.model_bench", "the C++ model's extraction and runs"),
    "lane": ("notar.lane", "the whole transistor lane through the channel"),
    "ami": ("notar.ami_bench", "the IBIS-AMI library in pyibis-ami, adapting by the linked logic"),
}


def cpu_seconds():
    """CPU seconds of this process and of its waited-for children, user and system."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def load_mode(mode):
    """The module of a mode; SystemExit(2) with a message when it is not built yet."""
    name = MODES[mode][0]
    try:
        mod = importlib.import_module(name)
    except ModuleNotFoundError as e:
        if e.name == name:
            raise SystemExit("notar.bench: mode %s needs module %s, which is not built yet"
                             % (mode, name)) from None
        raise
    if not callable(getattr(mod, "main", None)):
        raise SystemExit("notar.bench: module %s has no main(env, args)" % name)
    return mod


def main(argv=None, environ=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    ap = argparse.ArgumentParser(
        prog="python3 -m notar.bench", add_help=False,
        description="NOTAR command benches, run through signoff: "
                    + "; ".join("%s: %s" % (m, w) for m, (_, w) in MODES.items()))
    ap.add_argument("--mode", choices=sorted(MODES))
    ap.add_argument("-h", "--help", action="store_true")
    a, rest = ap.parse_known_args(argv)
    if a.mode is None:
        if a.help:
            ap.print_help()
            return 0
        ap.print_usage(sys.stderr)
        print("notar.bench: --mode is required (%s)" % ", ".join(sorted(MODES)), file=sys.stderr)
        return 2
    try:
        mod = load_mode(a.mode)
    except SystemExit as e:
        print(e, file=sys.stderr)
        return 2
    sub = argparse.ArgumentParser(prog="python3 -m notar.bench --mode %s" % a.mode,
                                  description=MODES[a.mode][1])
    if callable(getattr(mod, "add_arguments", None)):
        mod.add_arguments(sub)
    args = sub.parse_args(rest + (["--help"] if a.help else []))
    env = Env(a.mode, environ=environ)
    try:
        rc = mod.main(env, args)
    finally:
        print("bench_cpu_s = %.1f" % cpu_seconds(), flush=True)
    rc = 0 if rc is None else int(rc)
    if rc == 0:
        env.write_figures()
    return rc


if __name__ == "__main__":
    sys.exit(main())
