"""Tests of the detector bench's measurements (notar/detector.py) and of the band calculation
(notar/det_bands.py): known answers, both orders where a worst or a sign is picked, and
missing or garbled input."""
import math

import numpy as np
import pytest

from notar import det_bands, detector, driver, prbs

VDD = 0.7


def _ck(t, rises, high=0.4e-9, ramp=25e-12):
    v = np.zeros_like(t)
    for tr in rises:
        up = np.clip((t - (tr - ramp / 2)) / ramp, 0, 1)
        dn = np.clip((t - (tr + high - ramp / 2)) / ramp, 0, 1)
        v += VDD * (up - dn)
    return v


def test_decisions_reads_each_rising_edge_with_its_difference_and_q():
    t = np.arange(0, 3e-9, 1e-12)
    ck = _ck(t, [1e-9, 2e-9])
    diff = 1e-3 * t / 1e-9          # 1 mV a ns
    q = np.where(t < 1.1e-9, 0.0, np.where(t < 2.1e-9, VDD, 0.0))
    d = detector.decisions(t, ck, diff, q, VDD)
    assert len(d) == 2
    assert d[0][0] == pytest.approx(1e-9, abs=1e-12)
    assert d[0][1] == pytest.approx(1e-3, rel=1e-3)
    assert d[1][1] == pytest.approx(2e-3, rel=1e-3)
    assert [x[2] for x in d] == [1, 0]


def test_decisions_ignores_falling_edges():
    t = np.arange(0, 2e-9, 1e-12)
    ck = VDD - _ck(t, [1e-9])      # falls at 1 ns, rises 0.4 ns later
    d = detector.decisions(t, ck, np.zeros_like(t), np.zeros_like(t), VDD)
    assert len(d) == 1
    assert d[0][0] == pytest.approx(1.4e-9, abs=2e-12)


def test_decisions_refuses_an_undecided_q_and_a_short_run():
    t = np.arange(0, 2e-9, 1e-12)
    ck = _ck(t, [1e-9])
    with pytest.raises(ValueError):
        detector.decisions(t, ck, np.zeros_like(t), np.full_like(t, VDD / 2), VDD)
    t2 = np.arange(0, 1.1e-9, 1e-12)
    with pytest.raises(ValueError):
        detector.decisions(t2, _ck(t2, [1e-9]), np.zeros_like(t2), np.zeros_like(t2), VDD)


def test_judge_counts_a_case_once_and_an_empty_case_as_wrong():
    ok_lo = {"expect": 1, "decisions": [(0, 1e-3, 1), (1, 1e-3, 1)]}
    ok_hi = {"expect": 0, "decisions": [(0, -1e-3, 0)]}
    bad_hi = {"expect": 0, "decisions": [(0, 1e-3, 1), (1, 1e-3, 1)]}
    half = {"expect": 1, "decisions": [(0, 1e-3, 1), (1, -1e-3, 0)]}
    assert detector.judge([ok_lo, ok_hi]) == 0
    assert detector.judge([ok_lo, bad_hi]) == 1
    assert detector.judge([bad_hi, ok_lo]) == 1
    assert detector.judge([half, bad_hi]) == 2
    assert detector.judge([{"expect": 1, "decisions": []}]) == 1


def test_cases_are_two_codes_either_side_within_the_codes():
    assert detector.cases_for(4) == [("lo", 2, 1), ("hi", 6, 0)]
    assert detector.cases_for(1) == [("hi", 3, 0)]
    assert detector.cases_for(6) == [("lo", 4, 1)]
    assert detector.cases_for(2) == [("lo", 0, 1), ("hi", 4, 0)]


def test_block_figures_check_names_every_missing_one():
    fig = {n: 1.0 for n in detector.DET_BLOCK_NAMES}
    detector.check_block_figures(fig)
    del fig["int_tau_s"]
    del fig["cmp_offset_v"]
    with pytest.raises(ValueError, match="int_tau_s.*cmp_offset_v|cmp_offset_v.*int_tau_s"):
        detector.check_block_figures(fig)


# ------------------------------------------------------------------ band calculation

def _flat(n=640, df=50e6, gain=1.0):
    f = df * np.arange(1, n + 1)
    return f, np.full(f.size, gain, complex)


def test_source_spectrum_holds_the_waveforms_mean_square():
    syms = prbs.pam4_symbols(127)
    fm, p = det_bands.source_spectrum(syms, fmax=400e9)
    # the periodic PWL of the driver's open-circuit difference, one period, 0.1 ps steps
    dt = 0.1e-12
    t = np.arange(0, 127 * driver.UI, dt)
    pts = driver.pwl_points(list(syms) + [syms[0]], 2.0)
    v = np.interp(t, [q[0] for q in pts], [q[1] for q in pts])
    assert np.sum(p) == pytest.approx(np.mean(v ** 2), rel=2e-3)
    lv = 2 * np.asarray(driver.load_levels())
    assert p[0] == pytest.approx(np.mean(lv[np.asarray(syms)]) ** 2, rel=1e-9)


def test_energies_of_a_flat_channel_split_by_the_bands():
    f, h = _flat()
    wide = {"bf_hp_corner_hz": 1e3, "bf_hp_gain": 1.0, "bf_lp_corner_hz": 1e15, "bf_lp_gain": 1.0}
    hp, lp = det_bands.energies_prbs(f, h, wide)
    fm, p = det_bands.source_spectrum(prbs.pam4_symbols(127), fmax=f[-1])
    assert lp == pytest.approx(np.sum(p), rel=1e-6)
    assert hp == pytest.approx(np.sum(p) - p[0], rel=1e-3)
    # a gain of 2 on the high band quadruples it; twice the transfer quadruples both
    g2 = dict(wide, bf_hp_gain=2.0)
    assert det_bands.energies_prbs(f, h, g2)[0] == pytest.approx(4 * hp, rel=1e-9)
    f, h2 = _flat(gain=2.0)
    assert det_bands.energies_prbs(f, h2, wide)[1] == pytest.approx(4 * lp, rel=1e-9)


def test_random_energies_of_a_flat_channel_are_the_level_variance():
    f, h = _flat(n=4000, df=50e6)         # to 200 GHz, so sinc^2 has all but its tail
    lv = 2 * np.asarray(driver.load_levels())
    wide = {"bf_hp_corner_hz": 1.0, "bf_hp_gain": 1.0, "bf_lp_corner_hz": 1e15, "bf_lp_gain": 1.0}
    hp, lp = det_bands.energies_random(f, h, wide)
    # a trapezoid of linear edges `ramp` holds 1 - ramp / (3 UI) of a rectangle's energy
    want = np.mean(lv ** 2) * (1 - driver.RAMP / (3 * driver.UI))
    assert lp == pytest.approx(want, rel=5e-3)
    assert hp == pytest.approx(want, rel=5e-3)


def test_band_gains_at_the_corners():
    b = {"bf_hp_corner_hz": 4e9, "bf_hp_gain": 0.5, "bf_lp_corner_hz": 3e8, "bf_lp_gain": 1.0}
    hp, lp = det_bands.band_gains(np.array([4e9, 3e8, 1e12, 1.0]), b)
    assert hp[0] == pytest.approx(0.25 / 2)
    assert lp[1] == pytest.approx(0.5)
    assert hp[2] == pytest.approx(0.25, rel=1e-4)
    assert lp[3] == pytest.approx(1.0)


def test_more_boost_raises_the_ratio_and_turns_the_balance():
    f, h = _flat()
    # a zero at 1 GHz: more high band for the same low band
    hs = [h * (1 + 1j * f / fz) / (1 + 1j * f / 20e9) for fz in (20e9, 5e9, 2e9, 1e9)]
    b = dict(det_bands.DEFAULT_BANDS)
    rows = det_bands.ratio_table(f, hs, b)
    r = [x["ratio"] for x in rows]
    assert all(r[i + 1] > r[i] for i in range(3))
    # weighted to balance between codes 1 and 2: more boost asked below, less above
    b["bf_hp_gain"] = det_bands.balance_weight([r[1], r[2]])
    rows = det_bands.ratio_table(f, hs, b)
    assert rows[0]["balance_v2"] > 0 and rows[1]["balance_v2"] > 0
    assert rows[2]["balance_v2"] < 0 and rows[3]["balance_v2"] < 0
    assert 1 < det_bands.balance_code(rows, b) < 2


def test_balance_weight_is_the_inverse_root_of_the_geometric_mean():
    assert det_bands.balance_weight([4.0, 1.0]) == pytest.approx(1 / math.sqrt(2))
    assert det_bands.balance_weight([1.0, 4.0]) == pytest.approx(1 / math.sqrt(2))
    with pytest.raises(ValueError):
        det_bands.balance_weight([])
    with pytest.raises(ValueError):
        det_bands.balance_weight([2.0, -1.0])


def test_balance_code_interpolates_in_the_log_ratio():
    b = {"bf_hp_corner_hz": 4e9, "bf_hp_gain": 0.5, "bf_lp_corner_hz": 3e8, "bf_lp_gain": 1.0}
    # balance at R = 4; ratios 1, 2, 8, 16: crossing halfway between codes 1 and 2 in log
    rows = [{"ratio": r} for r in (1.0, 2.0, 8.0, 16.0)]
    assert det_bands.balance_code(rows, b) == pytest.approx(1.5)
    assert det_bands.balance_code([{"ratio": r} for r in (1.0, 2.0)], b) is None


def test_grid_checks_refuse_garbled_input():
    f, h = _flat()
    with pytest.raises(ValueError):
        det_bands.energies_prbs(f[:10], h[:10], det_bands.DEFAULT_BANDS)
    g = f.copy()
    g[5] += 1e6
    with pytest.raises(ValueError):
        det_bands.energies_prbs(g, h, det_bands.DEFAULT_BANDS)
    with pytest.raises(ValueError):
        det_bands.energies_prbs(f + 10e6, h, det_bands.DEFAULT_BANDS)


def test_predicted_decision_follows_the_band_that_dominates():
    p = dict(det_bands.DEFAULT_BANDS, rect_k_v_per_v2=2.0, int_gain_per_s=1e9, int_tau_s=1.0)
    t = np.arange(0, 20e-9, 1e-12)
    slow = 0.05 * np.sin(2 * np.pi * 100e6 * t)
    fast = 0.05 * np.sin(2 * np.pi * 8e9 * t)
    lo = det_bands.predict_decision(t, slow, p, 2e-9, 17e-9)
    hi = det_bands.predict_decision(t, fast, p, 2e-9, 17e-9)
    assert lo > 0 > hi
    # a 50 mV tone at 100 MHz through the 0.3 GHz low band (power gain 0.9), squared with
    # k = 2, integrated over 15 ns (three periods of its 200 MHz ripple) at 1e9 /s
    g2 = 1 / (1 + (100e6 / p["bf_lp_corner_hz"]) ** 2)
    want = 1e9 * 2.0 * (0.05 ** 2 / 2 * g2) * 15e-9
    assert lo == pytest.approx(want, rel=0.03)
    # the high band of the 8 GHz tone (gain 0.555, corner 4.2 GHz)
    x2 = (8e9 / p["bf_hp_corner_hz"]) ** 2
    want_hi = -1e9 * 2.0 * (0.05 ** 2 / 2 * p["bf_hp_gain"] ** 2 * x2 / (1 + x2)) * 15e-9
    assert hi == pytest.approx(want_hi, rel=0.05)


def test_folder_bands_reads_the_runs_own_and_refuses_a_partial_file(tmp_path):
    import json
    fb = dict(det_bands.DEFAULT_BANDS)
    b, src = det_bands.folder_bands(str(tmp_path), fb)
    assert b == fb and src == "the command line"
    fig = dict(fb, bf_hp_corner_hz=3.3e9, sign_errors=0)
    (tmp_path / "detector_figures.json").write_text(json.dumps(fig))
    b, src = det_bands.folder_bands(str(tmp_path), fb)
    assert b["bf_hp_corner_hz"] == 3.3e9 and "sign_errors" not in b
    del fig["bf_lp_gain"]
    (tmp_path / "detector_figures.json").write_text(json.dumps(fig))
    with pytest.raises(ValueError, match="bf_lp_gain"):
        det_bands.folder_bands(str(tmp_path), fb)


def _det_instances(lines, vdd_det):
    """The detector's instances as (cell, ports with the supply named VDD), in file order."""
    out = []
    for ln in lines:
        w = ln.split()
        if w and w[0][0] in "Xx" and w[-1] in ("band_filter", "rectifier", "integrator", "det_cmp"):
            ports = ["VDD" if p == vdd_det else ("VSS" if p in ("0", "vss") else p) for p in w[1:-1]]
            out.append((w[-1], ports))
    return out


def test_bench_hangs_the_detector_as_rx_lane_does():
    import os
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    with open(os.path.join(root, "circuits", "rx_lane.sp")) as f:
        lane = _det_instances(f.read().splitlines(), "vdd_det")
    bench = _det_instances(detector.det_ports_lines(), "vdd_det")
    assert [c for c, _ in lane] == ["band_filter", "rectifier", "rectifier", "integrator", "det_cmp"]
    # same connectivity up to the names of the nets inside (rename the bench's to the lane's)
    names = {}
    for (cl, pl), (cb, pb) in zip(sorted(lane), sorted(bench)):
        assert cl == cb and len(pl) == len(pb)
        for a, b in zip(pl, pb):
            assert names.setdefault(b, a) == a, (cl, a, b)
    # the integrator's inp is the low band's rectifier, inn the high band's (det_q = 1: more boost)
    integ = dict(lane)["integrator"]
    rect = [p for c, p in lane if c == "rectifier"]
    lp_out = [p[2] for p in rect if p[0] == "lpp"][0]
    hp_out = [p[2] for p in rect if p[0] == "hpp"][0]
    assert integ[0] == lp_out and integ[1] == hp_out
    cmp = dict(lane)["det_cmp"]
    assert cmp[:4] == [integ[2], integ[3], "det_ck", "det_q"]


def _rows(ratios, lp=1e-4):
    return [{"code": c, "ratio": r, "lp_ms": lp, "hp_ms": r * lp,
             "balance_v2": lp - 0.25 * r * lp} for c, r in enumerate(ratios)]


def test_case_margins_measure_each_sign_from_the_balancing_ratio():
    # g_hp = 0.5: the balance is at R = 4; codes 2 and 6 sit at R = 2 and 8
    bands = {"bf_hp_gain": 0.5, "bf_lp_gain": 1.0}
    rows = _rows([1, 1.5, 2, 3, 4, 5, 8, 10])
    m = det_bands.case_margins(rows, bands, 4)
    assert [(t, c) for t, c, _, _ in m] == [("lo", 2), ("hi", 6)]
    assert m[0][2] == pytest.approx(math.log(2))     # 4 / 2
    assert m[1][2] == pytest.approx(math.log(2))     # 8 / 4
    assert m[0][3] == pytest.approx(0.5e-4)          # lp - hp / 4 at R = 2: right sign, "more"
    assert m[1][3] == pytest.approx(-1e-4)
    # a balance below best - 2 makes the low case's margin negative (a wrong sign)
    m = det_bands.case_margins(_rows([1, 1.5, 5, 6, 7, 8, 9, 10]), bands, 4)
    assert m[0][2] == pytest.approx(math.log(4 / 5)) and m[0][2] < 0


def test_case_margins_keep_only_codes_within_the_range():
    bands = {"bf_hp_gain": 0.5, "bf_lp_gain": 1.0}
    rows = _rows([1, 1.5, 2, 3, 4, 5, 8, 10])
    assert [t for t, *_ in det_bands.case_margins(rows, bands, 7)] == ["lo"]
    assert [t for t, *_ in det_bands.case_margins(rows, bands, 0)] == ["hi"]
    with pytest.raises(ValueError):
        det_bands.case_margins(rows, bands, 8)
    with pytest.raises(ValueError):
        det_bands.case_margins([], bands, 0)
    with pytest.raises(ValueError):
        det_bands.case_margins(_rows([1, 0, 2]), bands, 0)


def test_least_margin_picks_the_smallest_in_either_order():
    a = [("lo", 2, 0.30, 0.0), ("hi", 6, 0.10, 0.0)]
    b = [("lo", 3, 0.20, 0.0)]
    assert det_bands.least_margin([a, b]) == (0.10, 0, "hi")
    assert det_bands.least_margin([b, a]) == (0.10, 1, "hi")
    c = [("lo", 1, -0.05, 0.0)]
    assert det_bands.least_margin([a, b, c]) == (-0.05, 2, "lo")
    with pytest.raises(ValueError):
        det_bands.least_margin([[], []])


class _Env:
    def __init__(self):
        self.notes = []

    def note(self, text):
        self.notes.append(text)


def test_case_retry_takes_the_finer_step_only_after_an_abort():
    from notar.spice import SpiceError
    calls = []

    def aborts_once(env, tag, code, codes, t_sample, max_step):
        calls.append(max_step)
        if len(calls) == 1:
            raise SpiceError("ngspice exited 1 on det_tran_hi.sp")
        return [(1e-9, 1e-3, 0)], 30e-6, -1e-4

    env = _Env()
    dec, i_det, rect, step = detector.run_case_retrying(env, "hi", 6, {}, 0.0, run=aborts_once)
    assert calls == [2e-12, 1e-12] and step == 1e-12
    assert dec == [(1e-9, 1e-3, 0)] and rect == -1e-4
    assert len(env.notes) == 1 and "again with 1 ps" in env.notes[0]
    # no abort: one run at the coarser step, no note
    calls.clear()
    env = _Env()
    ok = lambda env, tag, code, codes, t_sample, max_step: (calls.append(max_step) or ([], 0.0, 0.0))
    assert detector.run_case_retrying(env, "lo", 2, {}, 0.0, run=ok)[3] == 2e-12
    assert calls == [2e-12] and env.notes == []


def test_case_retry_raises_when_every_step_fails():
    from notar.spice import SpiceError

    def always(env, tag, code, codes, t_sample, max_step):
        raise SpiceError("ngspice exited 1 at %g" % max_step)

    with pytest.raises(SpiceError, match="1e-12"):
        detector.run_case_retrying(_Env(), "hi", 6, {}, 0.0, run=always)
