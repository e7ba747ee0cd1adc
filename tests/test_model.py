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
    "params_missing_name", "params_garbled_value", "lane_missing_detector_name", "dpi_open_error",
    "comparator_offset_is_switching_point", "ramped_parameters_linear", "ramp_ends"])
def test_each_case_ran_and_passed(model_run, name):
    assert ("ok " + name) in model_run.stdout.splitlines()


def test_symbol_source_is_prbs7_from_7f(model_run):
    line = [ln for ln in model_run.stdout.splitlines() if ln.startswith("prbs ")]
    assert len(line) == 1
    assert [int(x) for x in line[0].split()[1:]] == pam4_symbols(16)


# ------------------------------------------------------------------ the C API (ctypes)

@pytest.fixture(scope="module")
def api(model_run, tmp_path_factory):
    from notar.model_bench import ModelLib
    d = tmp_path_factory.mktemp("flat")
    p = subprocess.run([os.path.join(ROOT, "build/model/test_model"), "--write-flat", str(d)])
    assert p.returncode == 0
    return ModelLib(ROOT), str(d / "params_flat.txt"), str(d / "channel_flat.txt")


def _sar_offset(L, h, n_os=64):
    """Offset cancel of the middle slicer as the work plan's section 2 states it."""
    def ones(code):
        for _ in range(1):
            L.notar_model_word(h, 0, 64, code, 64, 1, 1)
        c = 0
        for _ in range(n_os // 8):
            w = L.notar_model_word(h, 0, 64, code, 64, 1, 1)
            c += bin((w >> 8) & 0xFF).count("1")
        return c
    code = 0
    for b in range(6, -1, -1):
        if ones(code | (1 << b)) > n_os / 2:
            code |= 1 << b
    return code


def test_api_offset_cancel_follows_the_offset(api):
    lib, params, channel = api
    L = lib.lib
    got = {}
    for off in (20.0, -30.0):
        h = lib.open(params, channel, 1.0, 3)
        assert L.notar_model_set(h, b"noise_mv", 1.0) == 0
        assert L.notar_model_set(h, b"slicer_offset_mv_mid", off) == 0
        got[off] = _sar_offset(L, h)
        L.notar_model_close(h)
    # threshold (2k - 127) mV + offset = 0 at k = 63.5 - offset / 2
    assert abs(got[20.0] - 53.5) <= 1
    assert abs(got[-30.0] - 78.5) <= 1


def test_api_symbols_and_decisions(api):
    lib, params, channel = api
    L = lib.lib
    h = lib.open(params, channel, 1.0, 1)
    sent, rx = [], []
    for _ in range(40):
        w = L.notar_model_word(h, 0, 113, 64, 14, 0, 1)
        for s in range(8):
            sent.append(L.notar_model_symbol(h, s))
            rx.append(((w >> (16 + s)) & 1) + ((w >> (8 + s)) & 1) + ((w >> s) & 1))
    L.notar_model_close(h)
    assert sent == pam4_symbols(320)
    assert rx[16:] == sent[16:]


def test_api_knobs_and_errors(api):
    lib, params, channel = api
    L = lib.lib
    h = lib.open(params, channel, 1.0, 1)
    assert L.notar_model_set(h, b"no_such_knob", 1.0) == -1
    assert L.notar_model_set(h, b"det_stuck", 2.0) == -1
    assert L.notar_model_set(h, b"det_stuck", 1.0) == 0
    assert L.notar_model_det_ck(h) == 1
    assert L.notar_model_set(h, b"det_stuck", 0.0) == 0
    assert L.notar_model_det_ck(h) == 0
    assert L.notar_model_word(h, 8, 64, 64, 64, 0, 1) == -1
    assert L.notar_model_symbol(h, 8) == -1
    L.notar_model_close(h)
    assert not L.notar_model_open(params.encode(), b"/nonexistent", 1.0, 1)
    assert b"nonexistent" in L.notar_model_last_error()


def test_api_two_lanes_are_independent(api):
    lib, params, channel = api
    L = lib.lib
    a, b = lib.open(params, channel, 1.0, 5), lib.open(params, channel, 1.0, 5)
    for h in (a, b):
        assert L.notar_model_set(h, b"noise_mv", 20.0) == 0
    pairs = [(L.notar_model_word(a, 0, 64, 64, 64, 0, 1), L.notar_model_word(b, 0, 64, 64, 64, 0, 1))
             for _ in range(50)]          # interleaved
    wa, wb = [p[0] for p in pairs], [p[1] for p in pairs]
    assert wa == wb                      # same seed, same draws, whatever the other lane did
    c = lib.open(params, channel, 1.0, 6)
    assert L.notar_model_set(c, b"noise_mv", 20.0) == 0
    wc = [L.notar_model_word(c, 0, 64, 64, 64, 0, 1) for _ in range(50)]
    assert wc != wa                      # another seed, other draws
    for h in (a, b, c):
        L.notar_model_close(h)
