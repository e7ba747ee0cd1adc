"""CI's CPU report (scripts/cpu_report.py): per-bench CPU from the runs' logs, their sum,
the whole run's measured CPU, and refusal of a missing folder or garbled figures."""
import importlib.util
import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("cpu_report", os.path.join(ROOT, "scripts", "cpu_report.py"))
cr = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cr)


def run_folder(tmp_path, logs):
    """A signoff run folder: {(bench, point): (log name, text)}."""
    base = tmp_path / "notar"
    (base / "spec").mkdir(parents=True)
    for (b, p), (name, text) in logs.items():
        d = base / "spec" / b / p
        d.mkdir(parents=True)
        (d / name).write_text(text)
    return str(base)


LANE_LOG = "channel_loss_db = 7.15\nlane_cpu_s = 1790.2\nbench_cpu_s = 1801.5\n"


def test_sums_each_bench_and_all(tmp_path):
    f = run_folder(tmp_path, {
        ("lane", "tt"): ("command.log", LANE_LOG),
        ("lane", "ss"): ("command.log", "bench_cpu_s = 2000.0\n"),
        ("detector", "tt"): ("command.log", "cases = 4\nbench_cpu_s = 300\n"),
        ("ctle", "tt"): ("run.log", "peaking_code0_db = 0.26\n"),
    })
    rs = {(b, p): c for b, p, log, c in cr.runs(f)}
    assert rs == {("ctle", "tt"): None, ("detector", "tt"): 300.0, ("lane", "ss"): 2000.0,
                  ("lane", "tt"): 1801.5}
    total = tmp_path / "total.json"
    total.write_text(json.dumps({"cpu_s": 4500.0}))
    text = "\n".join(cr.report(f, str(total)))
    assert "bench lane: 3802 s (1.06 CPU h) over 2 runs" in text
    assert "bench detector: 300 s (0.08 CPU h) over 1 run" in text
    assert "sum of the benches' printed CPU: 4102 s (1.14 CPU h), 38 % of the budget" in text
    assert "benches that print no CPU time: ctle" in text
    assert "whole run, signoff and every process it waited for: 4500 s (1.25 CPU h), 42 % " in text
    assert "not printed by a bench: 398 s" in text
    assert "10800 s (3.00 CPU h)" in text


def test_the_last_cpu_line_of_a_log_counts(tmp_path):
    f = run_folder(tmp_path, {("lane", "tt"): ("command.log", "bench_cpu_s = 5\nbench_cpu_s = 7.5\n")})
    assert cr.runs(f)[0][3] == 7.5


@pytest.mark.parametrize("line", ["bench_cpu_s = fast", "bench_cpu_s = -3", "bench_cpu_s = nan",
                                  "bench_cpu_s = "])
def test_garbled_cpu_line_fails(tmp_path, line):
    f = run_folder(tmp_path, {("lane", "tt"): ("command.log", line + "\n")})
    with pytest.raises(ValueError):
        cr.report(f)
    assert cr.main(["report", f]) == 1


def test_missing_folder_fails_and_an_empty_one_says_so(tmp_path):
    with pytest.raises(ValueError):
        cr.report(str(tmp_path / "nothing"))
    assert cr.main(["report", str(tmp_path / "nothing")]) == 1
    (tmp_path / "empty").mkdir()
    assert "no bench runs recorded" in "\n".join(cr.report(str(tmp_path / "empty")))


@pytest.mark.parametrize("text", ["", "{}", '{"cpu_s": "x"}', '{"cpu_s": -1}', "cpu_s = 3"])
def test_garbled_total_fails(tmp_path, text):
    f = run_folder(tmp_path, {("lane", "tt"): ("command.log", LANE_LOG)})
    t = tmp_path / "total.json"
    t.write_text(text)
    with pytest.raises(ValueError):
        cr.report(f, str(t))


def test_run_measures_the_command_and_passes_its_exit_code(tmp_path):
    out = tmp_path / "cpu.json"
    busy = "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.3: pass\n"
    rc = cr.main(["run", str(out), "--", sys.executable, "-c", busy + "raise SystemExit(3)"])
    assert rc == 3
    d = json.loads(out.read_text())
    assert d["exit"] == 3 and 0.25 < d["cpu_s"] < 5.0
    with pytest.raises(SystemExit):
        cr.main(["run", str(out), sys.executable])
