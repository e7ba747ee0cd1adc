"""The ami bench's measurement (notar/ami_bench.py): the comparison of decided symbols with
those sent, the stimulus, the impulse response and the out-parameter reader, on signals with
known answers; garbled input fails; and one run of the library on the project's channel
whose comparison is checked against planted symbol errors."""
import os
import subprocess

import numpy as np
import pytest

from notar import ami_bench as ab
from notar import prbs

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UI = ab.UI_S


def ideal_case(nsym=400, nspui=8, t0=30e-12, seed=5):
    """A wave that holds each symbol's level (-75, -25, 25, 75 mV) over its whole interval,
    clock ticks half a symbol before t0 + k ui, thresholds at -50, 0, 50 mV."""
    rng = np.random.default_rng(seed)
    sent = rng.integers(0, 4, nsym)
    dt = UI / nspui
    lv = np.array([-75e-3, -25e-3, 25e-3, 75e-3])
    t = np.arange(nsym * nspui) * dt
    k = np.clip(np.floor((t - t0) / UI + 0.5).astype(int), 0, nsym - 1)
    wave = lv[sent[k]]
    ticks = t0 + np.arange(nsym) * UI - UI / 2
    return wave, ticks, dt, (50e-3, 0.0, -50e-3), sent


def test_compare_known_answer_no_error():
    wave, ticks, dt, vth, sent = ideal_case()
    err, n = ab.compare(wave, ticks, dt, UI, vth, sent, 10)
    assert (err, n) == (0, 400 - 10)


def test_compare_counts_each_planted_error_once():
    wave, ticks, dt, vth, sent = ideal_case()
    bad = sent.copy()
    for i in (20, 21, 200, 398):
        bad[i] = (bad[i] + 1) % 4
    assert ab.compare(wave, ticks, dt, UI, vth, bad, 0)[0] == 4
    assert ab.compare(wave, ticks, dt, UI, vth, bad, 22)[0] == 2   # before start: not counted


def test_compare_fails_a_symbol_slip_and_swapped_thresholds():
    wave, ticks, dt, vth, sent = ideal_case()
    err, n = ab.compare(wave, ticks + UI, dt, UI, vth, sent, 0)   # one symbol late
    assert err > 0.5 * n
    with pytest.raises(ab.AmiBenchError):
        ab.compare(wave, ticks, dt, UI, (vth[2], vth[1], vth[0]), sent, 0)


def test_compare_stops_at_the_end_mark_and_refuses_garbled_ticks():
    wave, ticks, dt, vth, sent = ideal_case()
    marked = np.concatenate([ticks[:300], [-1.0, 0.0, 0.0]])
    assert ab.compare(wave, marked, dt, UI, vth, sent, 0) == (0, 300)
    uneven = ticks.copy()
    uneven[50:] += 0.3 * UI
    with pytest.raises(ab.AmiBenchError):
        ab.compare(wave, uneven, dt, UI, vth, sent, 0)
    with pytest.raises(ab.AmiBenchError):
        ab.compare(wave, ticks * 2, dt, UI, vth, sent, 0)        # two symbols apart
    with pytest.raises(ab.AmiBenchError):
        ab.compare([], ticks, dt, UI, vth, sent, 0)
    with pytest.raises(ab.AmiBenchError):
        ab.compare(wave, ticks, dt, UI, vth, sent, 10 ** 6)      # nothing to compare
    nan = wave.copy()
    nan[7] = np.nan
    with pytest.raises(ab.AmiBenchError):
        ab.compare(nan, ticks, dt, UI, vth, sent, 0)


def test_stimulus_levels_and_edges():
    nspui, amp, ramp = 20, 0.25, 25e-12          # 5 ps a sample, edges 5 samples
    x = ab.stimulus([0, 3, 3, 1], nspui, amp, ramp)
    assert len(x) == 80
    assert x[10] == pytest.approx(-0.25)          # middle of symbol 0: level 0
    assert x[30] == pytest.approx(0.25)           # middle of symbol 1: level 3
    assert x[20] == pytest.approx(0.0)            # the 0 -> 3 edge's centre: midway
    assert x[21] == pytest.approx(-0.25 + 0.5 * 0.7)   # 5 ps after it: 70 % of the way
    assert x[40] == pytest.approx(0.25)           # 3 -> 3: no edge
    assert x[70] == pytest.approx(-0.25 / 3)      # level 1


def test_impulse_of_a_pure_delay_peaks_at_the_delay_with_unit_area():
    f = np.linspace(10e6, 40e9, 4000)
    tau = 500e-12
    s = np.exp(-2j * np.pi * f * tau)
    dt = UI / 32
    h = ab.impulse_response(f, s, dt, 4096)
    assert np.argmax(h) == round(tau / dt)
    assert np.sum(h) * dt == pytest.approx(1.0, abs=0.01)
    half = ab.impulse_response(f, 0.5 * s, dt, 4096)
    assert np.sum(half) * dt == pytest.approx(0.5, abs=0.01)


def test_channel_wave_of_a_step_settles_at_the_dc_gain():
    dt = 1e-12
    h = np.zeros(100)
    h[10] = 0.6 / dt                                # gain 0.6, 10 ps delay
    y = ab.channel_wave(np.ones(1000), h, dt)
    assert y[5] == pytest.approx(0.0, abs=1e-12)
    assert y[500] == pytest.approx(0.6)


def test_s21_interpolation_below_and_above_the_file():
    f = np.linspace(1e9, 16e9, 16)
    s = 0.5 * np.exp(-1j * 0.1 * f / 1e9)
    got = ab.s21_at(f, s, np.array([0.0, 0.5e9, 2.5e9, 20e9]))
    assert abs(got[0]) == pytest.approx(0.5) and np.angle(got[0]) == pytest.approx(0.0)
    assert np.angle(got[1]) == pytest.approx(-0.05)
    assert got[2] == pytest.approx(0.5 * np.exp(-0.25j))
    assert got[3] == 0


def test_read_s21_refuses_garbled_files(tmp_path):
    good = "\n".join("%e %g %g" % (1e9 * (i + 1), 0.9, -0.1) for i in range(16))
    p = tmp_path / "s21.txt"
    p.write_text("# header\n" + good + "\n")
    f, s = ab.read_s21(str(p))
    assert len(f) == 16 and s[0] == pytest.approx(0.9 - 0.1j)
    for bad in (good + "\n1e11 0.5\n", good.replace("0.9", "x", 1), "\n".join(good.splitlines()[:10]),
                good.replace("%e" % 2e9, "%e" % 1e9, 1)):
        p.write_text(bad)
        with pytest.raises(ab.AmiBenchError):
            ab.read_s21(str(p))
    with pytest.raises(OSError):
        ab.read_s21(str(tmp_path / "missing.txt"))


def test_out_parameters_reader():
    out = ab.parse_params_out('(notar_rx (boost 6) (training "DONE") (vth_hi_mv -55.5) (done_ui 59784))')
    assert out == {"boost": 6.0, "training": "DONE", "vth_hi_mv": -55.5, "done_ui": 59784.0}
    for bad in ("(notar_rx (boost 6)", "notar_rx (boost 6)", "(notar_rx (boost 6)) (x 1)", "(notar_rx (boost six))",
                "(notar_rx (boost 6 7))", '(notar_rx (error "AMI_GetWave refused: wave is NULL"))', None):
        with pytest.raises(ab.AmiBenchError):
            ab.parse_params_out(bad)


@pytest.fixture(scope="module")
def library_run():
    p = subprocess.run(["make", "--no-print-directory", "ami"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, (p.stdout + p.stderr)[-3000:]
    lib, ami = ab.executable_of(os.path.join(ROOT, ab.IBS_FILE))
    assert (lib, ami) == (os.path.join(ROOT, ab.LIB), os.path.join(ROOT, "build", "ami", "notar_rx.ami"))
    return ab.run_ami(lib, ami, os.path.join(ROOT, ab.S21_FILE), os.path.join(ROOT, ab.PARAMS_FILE),
                      100000, seed=1)


def test_library_run_on_the_project_channel(library_run):
    fig = library_run
    assert fig["training_phase"] == 5 and fig["done_ui"] > 0
    assert fig["symbol_errors"] == 0
    assert fig["symbols_compared"] >= 10000
    assert fig["symbols_compared"] == fig["symbols_decided"] - fig["done_ui"]
    assert 100000 - 3 <= fig["symbols_decided"] <= 100000   # the decision instant is 296.9 ps after launch
    assert fig["best_boost"] == 3   # the model's best code for model/params_tt.txt on this channel (notar_model eyes)
    assert fig["thr_hi"] > fig["thr_mid"] > fig["thr_lo"]
    assert fig["checker_symbols"] > 0.9 * fig["symbols_compared"] and fig["checker_errors"] == 0


def test_executable_of_refuses_an_ibis_file_without_the_linux_executable(tmp_path):
    src = open(os.path.join(ROOT, "ami", "notar_rx.ibs")).read()
    p = tmp_path / "x.ibs"
    p.write_text(src)
    assert ab.executable_of(str(p)) == (str(tmp_path / "libnotar_ami.so"), str(tmp_path / "notar_rx.ami"))
    for bad in (src.replace("Linux_gcc_64", "Windows_VisualStudio_64"),
                src.replace("[Model]          notar_rx", "[Model]          other"),
                src.replace("Executable Linux_gcc_64", "Executable Linux_gcc_x86_64"),
                src[:len(src) // 2]):
        p.write_text(bad)
        with pytest.raises(ab.AmiBenchError):
            ab.executable_of(str(p))


def ctle_params():
    from notar import model_params
    return model_params.read_params(os.path.join(ROOT, ab.PARAMS_FILE))


def test_ctle_mismatch_known_answers():
    P = ctle_params()
    f = np.logspace(7, np.log10(2e10), 200)
    s = 1j * f
    hs = {k: P["ctle_code%d_gain" % k] * (1 + s / P["ctle_code%d_zero_hz" % k])
          / ((1 + s / P["ctle_code%d_pole1_hz" % k]) * (1 + s / P["ctle_code%d_pole2_hz" % k])) for k in range(8)}
    assert ab.ctle_mismatch_db(f, hs, P) == pytest.approx(0.0, abs=1e-9)
    for k in (0, 7):                       # a circuit twice the library's gain at one code: 6.02 dB
        h2 = dict(hs)
        h2[k] = 2 * hs[k]
        assert ab.ctle_mismatch_db(f, h2, P) == pytest.approx(20 * np.log10(2), abs=1e-6)
    h3 = dict(hs)
    h3[3] = hs[3] * (1 + 1j * f / 5e9)     # a zero the library lacks: grows with frequency
    assert ab.ctle_mismatch_db(f, h3, P) == pytest.approx(20 * np.log10(abs(1 + 1j * 2e10 / 5e9)), rel=1e-6)
    del h3[3]
    with pytest.raises(ab.AmiBenchError):
        ab.ctle_mismatch_db(f, h3, P)
    h4 = dict(hs)
    h4[5] = np.zeros_like(hs[5])
    with pytest.raises(ab.AmiBenchError):
        ab.ctle_mismatch_db(f, h4, P)
