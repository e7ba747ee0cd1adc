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
    "comparator_offset_is_switching_point", "ramped_parameters_linear", "ramp_ends",
    "cancel_decision_known_answer", "cancel_single_window_sees_raw_offset",
    "cancel_equal_windows_trim_meets_ocmp", "cancel_sar_largest_code_deciding_0",
    "cancel_no_hold_gates_at_dac", "cancel_residual_with_energy_only", "cancel_additive_offset",
    "cancel_gain_ratio", "cancel_offset_dominates_single_window", "cancel_garbled_figures_refused",
    "cancel_knobs", "cancel_trim_range"])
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


def _vote(L, h, trim, os_en=1, n_int=32, n_rst=2):
    """One vote of rtl/boost_loop.sv through notar_model_word_det, two words a word clock."""
    def w(rst, sw, smp, n):
        for _ in range(2 * n):
            assert L.notar_model_word_det(h, 0, 64, 64, 64, os_en, rst, sw, smp, trim) >= 0
    w(1, 0, 1, n_rst)       # RST_A
    w(0, 0, 1, n_int)       # window A
    w(0, 0, 0, 1)           # HOLD: VA held
    w(1, 1, 0, n_rst)       # RST_B
    w(0, 1, 0, n_int)       # window B
    return L.notar_model_det_ck(h)


def test_api_cancel_decision_and_sar(api):
    # no band energy (os_en = 1): VA - VB = 0 whatever the integrator's offset, so det_q flips
    # where det_dac_step (trim - 128) + Ocmp crosses 0: Ocmp = +1.05 mV, 0.1 mV a step: the SAR
    # ends at 117 (the largest code deciding 0)
    import ctypes
    lib, params, channel = api
    L = lib.lib
    L.notar_model_word_det.argtypes = [ctypes.c_void_p] + [ctypes.c_int] * 9
    h = lib.open(params, channel, 1.0, 1)
    assert L.notar_model_set(h, b"det_int_offset_mv", 38.0) == 0
    assert L.notar_model_set(h, b"det_rect_out0_diff_mv", 12.0) == 0
    assert L.notar_model_set(h, b"det_cmp_offset_mv", 1.05) == 0
    assert _vote(L, h, 117) == 0 and _vote(L, h, 118) == 1
    trim = 0
    for b in range(7, -1, -1):
        trim |= 1 << b
        if _vote(L, h, trim):
            trim &= ~(1 << b)
    assert trim == 117
    # a trim code beyond 0..255 and a det_smp of -1 are refused
    assert L.notar_model_word_det(h, 0, 64, 64, 64, 1, 1, 0, 1, 256) == -1
    assert L.notar_model_word_det(h, 0, 64, 64, 64, 1, 1, 0, -1, 128) == -1
    assert L.notar_model_set(h, b"det_rect_gain_ratio", 0.0) == -1
    L.notar_model_close(h)
