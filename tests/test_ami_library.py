"""The IBIS-AMI library (build/ami/libnotar_ami.so): its exports, its refusals of bad input
(each a clear message and no crash), and two instances in one process.

The library is built by `make ami` if needed. Each case runs in a child process
(tests/ami_calls.py) so that a crash fails its test."""
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIB = os.path.join(ROOT, "build", "ami", "libnotar_ami.so")


@pytest.fixture(scope="module", autouse=True)
def library():
    p = subprocess.run(["make", "--no-print-directory", "ami"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, (p.stdout + p.stderr)[-3000:]
    assert os.path.isfile(LIB)


def call(case):
    p = subprocess.run([sys.executable, "-m", "tests.ami_calls", case], cwd=ROOT,
                       capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, "case %s: exit %d (a crash?)\n%s" % (case, p.returncode, p.stdout + p.stderr)
    return json.loads(p.stdout.strip().splitlines()[-1])


def test_only_the_three_entry_points_are_exported():
    p = subprocess.run(["nm", "-D", "--defined-only", LIB], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    names = sorted(l.split()[-1] for l in p.stdout.splitlines() if l.strip())
    assert names == ["AMI_Close", "AMI_GetWave", "AMI_Init"]


def test_init_succeeds_sets_its_message_and_returns_the_filtered_impulse():
    r = call("params:(notar_rx (seed 4) (noise 1))")
    assert r["rc"] == 1
    assert r["msg"] and "ok" in r["msg"] and "seed 4" in r["msg"]
    assert "(best_boost 3)" in r["out"]   # the model's best code for model/params_tt.txt (notar_model eyes)
    # the impulse is returned through the front end and the CTLE (gain about 0.32): smaller
    assert abs(r["impulse0"]) < 0.5 * abs(call("dt:3e-12")["impulse0"])


@pytest.mark.parametrize("text, words", [
    ("(notar_rx (seed 1)", "missing ')'"),
    ("notar_rx (seed 1)", "must start with '('"),
    ("(notar_rx (seed abc))", "not a number"),
    ("(notar_rx (seed 1.5))", "integer"),
    ("(notar_rx (noise 2))", "0 or 1"),
    ("(notar_rx (seed 1 2))", "one value"),
    ("(notar_rx (bogus 1))", "unknown AMI parameter 'bogus'"),
    ("(notar_rx seed)", "not a (name value) pair"),
    ("(notar_rx (seed 1)))", "after the closing"),
    ("(notar_rx " + "(a " * 40 + "1" + ")" * 41, "nested deeper"),
    ("", "unexpected end"),
    ("(notar_rx (\"unterminated 1))", "unterminated"),
])
def test_a_malformed_parameter_string_is_refused_with_a_message(text, words):
    r = call("params:" + text)
    assert r["rc"] == 0
    assert r["msg"].startswith("notar_rx AMI_Init refused:")
    assert words in r["msg"], r["msg"]
    assert r["out"] is None


@pytest.mark.parametrize("dt", ["28.5714285714e-12", "30e-12", "200e-12", "100e-12", "0", "-6.25e-12", "nan"])
def test_a_sample_interval_not_a_whole_fraction_of_the_symbol_is_refused(dt):
    r = call("dt:" + dt)
    assert r["rc"] == 0
    assert "sample_interval" in r["msg"], r["msg"]
    assert "whole fraction" in r["msg"] or "not positive" in r["msg"]


@pytest.mark.parametrize("dt", ["50e-12", "6.25e-12", "3.125e-12"])
def test_whole_fractions_of_the_symbol_are_taken(dt):
    r = call("dt:" + dt)
    assert r["rc"] == 1, r["msg"]
    assert "%d samples a symbol" % round(100e-12 / float(dt)) in r["msg"]


def test_another_symbol_time_is_refused():
    r = call("bit_time:50e-12")
    assert r["rc"] == 0 and "bit_time" in r["msg"] and "symbol time" in r["msg"]


@pytest.mark.parametrize("arg", ["impulse", "params_in", "params_out", "handle"])
def test_init_refuses_a_null_pointer_with_a_message(arg):
    r = call("null_init:" + arg)
    assert r["rc"] == 0
    assert r["msg"] == "notar_rx AMI_Init refused: %s is NULL" % {
        "impulse": "impulse_matrix", "params_in": "AMI_parameters_in",
        "params_out": "AMI_parameters_out", "handle": "AMI_memory_handle"}[arg]


def test_init_with_no_message_pointer_fails_without_a_crash():
    r = call("null_init:msg")
    assert r["rc"] == 0 and r["msg"] is None


def test_a_non_finite_impulse_is_refused():
    r = call("nan_impulse")
    assert r["rc"] == 0 and "not finite" in r["msg"]


@pytest.mark.parametrize("arg", ["wave", "clock"])
def test_getwave_refuses_a_null_pointer_and_says_so(arg):
    r = call("null_getwave:" + arg)
    assert r["init_rc"] == 1 and r["rc"] == 0 and r["close"] == 1
    assert r["out"] == '(notar_rx (error "AMI_GetWave refused: %s is NULL"))' % (
        "wave" if arg == "wave" else "clock_times")


def test_getwave_and_close_refuse_a_null_handle():
    r = call("null_getwave:handle")
    assert r["init_rc"] == 1 and r["rc"] == 0 and r["out"] is None
    assert call("close_null")["rc"] == 0


def test_two_instances_interleaved_give_the_results_of_each_alone():
    # two receivers (different seeds and input levels) called block by block in turn, against
    # each run alone: equal waves, clock ticks and out parameters after every block
    r = call("two_instances")
    assert r["differ"], "the two cases must differ for the test to mean anything"
    assert r["same1"] and r["same2"]
    assert r["ticks1"] == r["nsym"] - 3      # symbols whose instant (296.9 ps after launch) lies in the wave
