"""The bench entry (notar/bench.py) and what signoff gives it (notar/env.py): dispatch to a
mode's main(env, args), a mode not built yet, missing or garbled variables, the figures
file and the CPU figure."""
import json
import os
import subprocess
import sys
import types

import pytest

from notar import bench
from notar.env import Env, EnvError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def signoff_env(tmp_path, **over):
    h, n = tmp_path / "header.spice", tmp_path / "cells.spice"
    h.write_text("* header\n")
    n.write_text("* cells\n")
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    e = {"SIGNOFF_HEADER": str(h), "SIGNOFF_NETLIST": str(n), "SIGNOFF_DIR": str(run),
         "SIGNOFF_VDD": "0.665", "SIGNOFF_CORNER": "ss", "SIGNOFF_TEMP": "100",
         "SIGNOFF_CWIRE": "1.5e-16"}
    e.update(over)
    return {k: v for k, v in e.items() if v is not None}


def test_env_reads_what_signoff_sets(tmp_path):
    env = Env("lane", environ=signoff_env(tmp_path), root=ROOT)
    assert env.vdd == 0.665 and env.corner == "ss" and env.temp == 100.0
    assert env.cwire == "1.5e-16"
    assert env.channel_path() == os.path.join(ROOT, "channel", "channel.sp")
    assert env.out("x.txt") == os.path.join(str(tmp_path / "run"), "x.txt")
    with pytest.raises(EnvError):
        env.path("circuits/no_such_block.sp")


@pytest.mark.parametrize("over", [
    {"SIGNOFF_HEADER": None},                 # not set
    {"SIGNOFF_DIR": ""},                      # empty
    {"SIGNOFF_VDD": "0.7V"},                  # not a number
    {"SIGNOFF_NETLIST": "/nonexistent/cells.spice"},   # file missing
    {"SIGNOFF_DIR": "/nonexistent/run"},      # folder missing
])
def test_env_refuses_missing_or_garbled_variables(tmp_path, over):
    with pytest.raises(EnvError) as e:
        Env("detector", environ=signoff_env(tmp_path, **over))
    assert "--mode detector" in str(e.value)


def test_env_prints_figures_and_writes_them(tmp_path, capsys):
    env = Env("lane", environ=signoff_env(tmp_path))
    env.say("symbol_errors", 0, "%d")
    env.say("eye_height_mv", 84.5521)
    out = capsys.readouterr().out
    assert "symbol_errors = 0\n" in out and "eye_height_mv = 84.5521\n" in out
    p = env.write_figures()
    assert os.path.basename(p) == "lane_figures.json"
    assert json.load(open(p)) == {"symbol_errors": 0, "eye_height_mv": 84.5521}


def fake_mode(monkeypatch, name, main, add_arguments=None):
    mod = types.ModuleType(name)
    mod.main = main
    if add_arguments:
        mod.add_arguments = add_arguments
    monkeypatch.setitem(sys.modules, name, mod)
    return mod


def test_dispatch_calls_the_mode_with_env_and_its_options(tmp_path, monkeypatch, capsys):
    seen = {}

    def main(env, args):
        seen["env"], seen["args"] = env, args
        env.say("cases", 4, "%d")
        return 0

    fake_mode(monkeypatch, "notar.detector", main,
              lambda ap: ap.add_argument("--codes", type=int, default=2))
    rc = bench.main(["--mode", "detector", "--codes", "3"], environ=signoff_env(tmp_path))
    assert rc == 0
    assert seen["env"].mode == "detector" and seen["env"].corner == "ss"
    assert seen["args"].codes == 3
    out = capsys.readouterr().out
    assert "cases = 4" in out
    cpu = [ln for ln in out.splitlines() if ln.startswith("bench_cpu_s = ")]
    assert len(cpu) == 1 and float(cpu[0].split("=")[1]) >= 0
    assert json.load(open(tmp_path / "run" / "detector_figures.json")) == {"cases": 4}


def test_a_failing_mode_exits_non_zero_and_writes_no_figures(tmp_path, monkeypatch, capsys):
    fake_mode(monkeypatch, "notar.model_bench", lambda env, args: 1)
    assert bench.main(["--mode", "model"], environ=signoff_env(tmp_path)) == 1
    assert not (tmp_path / "run" / "model_figures.json").exists()
    assert "bench_cpu_s = " in capsys.readouterr().out


def test_unknown_option_of_a_mode_is_refused(tmp_path, monkeypatch):
    fake_mode(monkeypatch, "notar.model_bench", lambda env, args: 0)
    with pytest.raises(SystemExit) as e:
        bench.main(["--mode", "model", "--no-such-option"], environ=signoff_env(tmp_path))
    assert e.value.code == 2


def test_mode_not_built_yet_says_so(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(bench.MODES, "lane", ("notar.no_such_module", "not built"))
    assert bench.main(["--mode", "lane"], environ=signoff_env(tmp_path)) == 2
    err = capsys.readouterr().err
    assert "notar.no_such_module" in err and "not built yet" in err


def test_no_mode_or_an_unknown_one_fails(tmp_path, capsys):
    assert bench.main([], environ=signoff_env(tmp_path)) == 2
    with pytest.raises(SystemExit) as e:
        bench.main(["--mode", "slicer"], environ=signoff_env(tmp_path))
    assert e.value.code == 2


def test_lane_mode_outside_signoff_fails_plainly(tmp_path):
    """Started by hand without signoff's variables: a non-zero exit and a message."""
    e = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "notar.bench", "--mode", "lane"], cwd=ROOT,
                          env=e, capture_output=True, text=True)
    assert done.returncode != 0
    assert "run it through signoff" in done.stderr


def test_lane_mode_lists_its_options():
    done = subprocess.run([sys.executable, "-m", "notar.bench", "--mode", "lane", "--help"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    for opt in ("--symbols", "--pre-symbols", "--channel", "--stop-after"):
        assert opt in done.stdout


def test_signoff_runs_the_lane_through_the_bench_entry():
    text = open(os.path.join(ROOT, "signoff", "notar.toml")).read()
    assert 'command = "python3 -m notar.bench --mode lane"' in text


def test_lane_without_matplotlib_fails_before_any_run(tmp_path, monkeypatch, capsys):
    """The eye plot needs matplotlib: a lane started without it fails at once, before the
    half hour of transients, and says what to do."""
    import builtins
    real = builtins.__import__

    def no_mpl(name, *a, **k):
        if name == "matplotlib" or name.startswith("matplotlib."):
            raise ImportError("no matplotlib here")
        return real(name, *a, **k)

    monkeypatch.delitem(sys.modules, "matplotlib", raising=False)
    monkeypatch.setattr(builtins, "__import__", no_mpl)
    import notar.lanerun as lr
    monkeypatch.setattr(lr, "channel_loss", lambda env: pytest.fail("ran a simulation"))
    import notar.lane as lane
    monkeypatch.setattr(lane, "channel_loss", lambda env: pytest.fail("ran a simulation"))
    rc = bench.main(["--mode", "lane"], environ=signoff_env(tmp_path))
    assert rc == 1
    assert "matplotlib is missing" in capsys.readouterr().err
