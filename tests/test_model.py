"""The C++ lane model against closed-form cases (model/test_model.cpp, built by `make model`),
and its symbol source against notar/prbs.py."""
import os
import subprocess

import pytest

from notar.prbs import pam4_symbols

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(scope="module")
def model_run():
    b = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    assert b.returncode == 0, "make model failed:\n" + b.stdout + b.stderr
    p = subprocess.run([os.path.join(ROOT, "build/model/test_model")], capture_output=True, text=True)
    return p


def test_closed_form_cases_pass(model_run):
    assert model_run.returncode == 0, model_run.stdout + model_run.stderr
    lines = model_run.stdout.splitlines()
    assert lines[-1] == "PASSED"
    assert not [ln for ln in lines if ln.startswith("FAIL")]


@pytest.mark.parametrize("name", [
    "flat_eyes_166mV", "flat_decisions", "pole_pulse", "rectifier_sine_kA2_over_2",
    "integrator_step_leak", "integrator_reset", "dac_law_2k_minus_127", "detector_sign",
    "params_missing_name", "params_garbled_value", "lane_missing_detector_name", "dpi_open_error"])
def test_each_case_ran_and_passed(model_run, name):
    assert ("ok " + name) in model_run.stdout.splitlines()


def test_symbol_source_is_prbs7_from_7f(model_run):
    line = [ln for ln in model_run.stdout.splitlines() if ln.startswith("prbs ")]
    assert len(line) == 1
    assert [int(x) for x in line[0].split()[1:]] == pam4_symbols(16)
