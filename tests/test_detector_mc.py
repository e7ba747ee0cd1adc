"""Tests of the detector mismatch bench (notar/detector_mc.py): every figure it computes from
waveforms or decisions against a known answer (tight enough to catch a factor of 2 or a swapped
sign), worsts picked from unequal values in both orders, and garbled or missing input refused.
Hand-written inputs: tests/cases/detector_mc/ (README there)."""
import os

import numpy as np
import pytest

from notar import detector, detector_mc as dm, spice

VDD = 0.7
HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "detector_mc")
ROOT = os.path.dirname(HERE)


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


# ------------------------------------------------------------------ netlist facts

def test_ctle_output_network_is_read_from_the_ctle():
    with open(os.path.join(ROOT, "circuits", "ctle.sp")) as f:
        rl, rsh = dm.ctle_output_network(f.read())
    assert (rl, rsh) == (490.0, 870.0)
    # the difference a side: RL || Rsh/2, the header's measured 229 ohm at tt
    assert 1 / (1 / rl + 2 / rsh) == pytest.approx(230.3, abs=0.5)


@pytest.mark.parametrize("name", ["ctle_no_rsh.sp", "ctle_rl_unequal.sp"])
def test_ctle_output_network_refuses_a_garbled_ctle(name):
    with pytest.raises(dm.BenchError):
        dm.ctle_output_network(case(name))


def test_has_cancel_needs_all_three_blocks_or_none():
    with open(os.path.join(ROOT, "circuits", "band_filter.sp")) as f:
        assert dm.has_cancel(f.read()) is False
    with pytest.raises(dm.BenchError):
        dm.has_cancel(case("det_chop_only.sp"))
    full = "\n".join(".subckt %s a b\nN1 a b a a nmos_rvt l=20n nfin=2\n.ends %s" % (c, c)
                     for c in dm.CANCEL_CELLS)
    assert dm.has_cancel(full) is True


def _present_netlist():
    parts = []
    for c in ("band_filter", "rectifier", "integrator", "det_cmp"):
        with open(os.path.join(ROOT, "circuits", c + ".sp")) as f:
            parts.append(f.read())
    return "\n".join(parts)


def test_seeded_detector_draws_every_device_with_fin_scaled_sigma_and_apart_per_instance():
    text, names, draws = dm.seeded_detector(_present_netlist(), "d01", 9101, False)
    assert set(names) == {"bf", "ra", "rb", "int", "cmp"}
    assert names["ra"] != names["rb"]
    # every transistor line of the five copies carries delvtrand
    n_dev = sum(len(d) for d in draws.values())
    assert text.count("delvtrand=") == n_dev
    assert len(draws["bf"]) == 4 and len(draws["ra"]) == 3 and len(draws["cmp"]) == 23
    # the two rectifiers draw apart
    assert [d for _, _, d in draws["ra"]] != [d for _, _, d in draws["rb"]]
    # the same seed, the same draws; sigma 15 mV / sqrt(nfin): normalised draws near unit spread
    _, _, again = dm.seeded_detector(_present_netlist(), "d01", 9101, False)
    assert again == draws
    z = [dv * np.sqrt(nf) / 0.015 for d in draws.values() for _, nf, dv in d]
    many = []
    for k in range(40):
        _, _, dd = dm.seeded_detector(_present_netlist(), "x", 100 + k, False)
        many += [dv * np.sqrt(nf) / 0.015 for d in dd.values() for _, nf, dv in d]
    assert np.std(many) == pytest.approx(1.0, abs=0.1)
    assert len(z) == n_dev


def test_seeded_detector_refuses_a_cell_with_an_instance():
    bad = case("cell_with_instance.sp") + "\n" + _present_netlist().split(".ends band_filter", 1)[1]
    with pytest.raises(dm.BenchError):
        dm.seeded_detector(bad, "d01", 1, False)


# ------------------------------------------------------------------ schedule

def test_cancel_vote_schedule_is_the_logics_sequence():
    s = dm.vote_schedule(True, t0=1.6e-9)
    lv = s["levels"]
    assert lv["det_rst"] == [(0.0, 1), (pytest.approx(3.2e-9), 0), (pytest.approx(14.4e-9), 1),
                             (pytest.approx(16.0e-9), 0)]
    assert s["t_smp"] == pytest.approx(12.8e-9)           # after 1 + 6 clocks
    assert s["t_ck"] == pytest.approx(25.6e-9)            # window B: 6 clocks after 16.0 ns
    # window B starts 8 clocks = 128 UI after window A
    assert lv["det_rst"][3][0] - lv["det_rst"][1][0] == pytest.approx(128 * 100e-12)
    assert lv["det_sw"] == [(0.0, 1), (pytest.approx(1.6e-9), 0), (pytest.approx(14.4e-9), 1)]
    assert lv["det_smp"] == [(0.0, 1), (pytest.approx(12.8e-9), 0)]
    assert s["t_stop"] == pytest.approx(25.6e-9 + dm.STOP_AFTER)


def test_present_vote_schedule_is_the_detector_benchs():
    # the detector bench's timing before the cancel (4cd3f10: det_rst fell at T_RST = 1.5 ns;
    # detector.T_RST now names the cancel's window-A start, 1.6 ns)
    s = dm.vote_schedule(False)
    assert dm.PRESENT_T_RST == 1.5e-9
    assert s["t_ck"] == pytest.approx(1.5e-9 + 127 * 100e-12)
    assert s["t_ck"] == pytest.approx(1.5e-9 + detector.PRBS_PERIOD_S)
    assert s["levels"]["det_rst"] == [(0.0, 1), (1.5e-9, 0)]


def test_level_source_edges_and_refusal():
    L = dm.level_source("det_rst", "det_rst", VDD, [(0.0, 1), (1e-9, 0), (2e-9, 0), (3e-9, 1)])
    assert L[0].startswith("Vdet_rst det_rst_s 0 PWL(0p 0.7 987.5p 0.7 1012.5p 0 2987.5p 0 3012.5p 0.7)")
    assert L[1] == "Rdet_rst det_rst_s det_rst 50"
    with pytest.raises(dm.BenchError):
        dm.level_source("x", "x", VDD, [(0.0, 0), (1e-9, 1), (1.01e-9, 0)])
    with pytest.raises(dm.BenchError):
        dm.vote_schedule(True, rst_cyc=0)


# ------------------------------------------------------------------ the replay

def _solve_network(sp, sn, rl, rsh, ip, in_):
    """Node voltages of srcp -RL- outp, srcn -RL- outn, Rsh across, loads ip / in_ drawn."""
    g, gs = 1 / rl, 1 / rsh
    A = np.array([[g + gs, -gs], [-gs, g + gs]])
    b = np.array([g * sp - ip, g * sn - in_])
    return np.linalg.solve(A, b)


def test_source_wave_gives_the_recorded_outputs_at_the_recorded_load():
    t = np.linspace(0, 10e-12, 11)
    vp = 0.6 + 0 * t
    vn = 0.5 + 0 * t
    ip = 1e-6 + 0 * t
    in_ = -2e-6 + 0 * t
    tg, sp, sn = dm.source_wave(t, vp, vn, ip, in_, 490.0, 870.0, grid=2e-12)
    assert tg == pytest.approx(np.arange(6) * 2e-12)
    assert sp[0] == pytest.approx(0.6 + 490 * (1e-6 + 0.1 / 870), rel=1e-12)   # 0.656809
    assert sn[0] == pytest.approx(0.5 + 490 * (-2e-6 - 0.1 / 870), rel=1e-12)  # 0.442701
    assert sp[0] == pytest.approx(0.656812, abs=1e-6)
    # solved back through the network with the same load: the recorded outputs
    v = _solve_network(sp[0], sn[0], 490.0, 870.0, 1e-6, -2e-6)
    assert v == pytest.approx([0.6, 0.5], abs=1e-12)


def test_source_wave_interpolates_on_the_grid():
    t = np.array([0.0, 4e-12, 10e-12])
    vp = np.array([0.5, 0.54, 0.54])
    z = np.zeros(3)
    tg, sp, sn = dm.source_wave(t, vp, vp, z, z, 490.0, 870.0, grid=2e-12)
    assert sp[1] == pytest.approx(0.52)
    assert sp[-1] == pytest.approx(0.54)


@pytest.mark.parametrize("bad", ["nonmonotonic", "nan", "short", "length"])
def test_source_wave_refuses_a_garbled_recording(bad):
    t = np.linspace(0, 10e-12, 11)
    v = 0.5 + 0 * t
    i = 0 * t
    if bad == "nonmonotonic":
        t = t.copy()
        t[3] = t[2]
    if bad == "nan":
        v = v.copy()
        v[4] = np.nan
    kw = {"t_stop": 20e-12} if bad == "short" else {}
    if bad == "length":
        i = i[:-1]
    with pytest.raises(dm.BenchError):
        dm.source_wave(t, v, v, i, 0 * t, 490.0, 870.0, **kw)


# ------------------------------------------------------------------ reading a vote

def _ramp(t, tc, ramp=25e-12):
    return VDD * np.clip((t - (tc - ramp / 2)) / ramp, 0, 1)


def _vote(t_ck=5e-9, t_smp=3e-9, q=1, va=4e-3, vb=-2e-3, x=1.5e-3, dac=0.2e-3):
    t = np.arange(0, t_ck + 0.5e-9, 1e-12)
    intd = np.where(t < t_smp, va * t / t_smp, va + (vb - va) * (t - t_smp) / (t_ck - t_smp))
    cols = {"int": intd, "ck": _ramp(t, t_ck), "q": (VDD if q else 0.0) * (t > t_ck + 0.1e-9),
            "x": x * t / t_ck, "dac": dac + 0 * t, "smp": VDD - _ramp(t, t_smp)}
    return t, cols


def test_read_vote_known_answers():
    t, cols = _vote()
    v = dm.read_vote(t, cols, VDD, True)
    assert v["t_ck"] == pytest.approx(5e-9, abs=1e-12)
    assert v["q"] == 1
    assert v["vb"] == pytest.approx(-2e-3, abs=2e-6)
    assert v["va"] == pytest.approx(4e-3, abs=2e-6)
    assert v["x"] == pytest.approx(1.5e-3, abs=2e-6)
    assert v["dac"] == pytest.approx(0.2e-3)
    t, cols = _vote(q=0, va=-1e-3, vb=3e-3)
    v = dm.read_vote(t, cols, VDD, True)
    assert v["q"] == 0 and v["vb"] == pytest.approx(3e-3, abs=2e-6) and v["va"] == pytest.approx(-1e-3, abs=2e-6)
    p = dm.read_vote(t, {k: cols[k] for k in ("int", "ck", "q")}, VDD, False)
    assert "va" not in p and p["vb"] == pytest.approx(3e-3, abs=2e-6)


@pytest.mark.parametrize("bad", ["undecided", "two_rises", "missing", "short", "no_smp"])
def test_read_vote_refuses_garbled_waves(bad):
    t, cols = _vote()
    if bad == "undecided":
        cols["q"] = np.full_like(t, VDD / 2)
    if bad == "two_rises":
        cols["ck"] = np.clip(_ramp(t, 2e-9) - _ramp(t, 2.5e-9) + _ramp(t, 5e-9), 0, VDD)
    if bad == "missing":
        del cols["x"]
    if bad == "short":
        sel = t < 5.2e-9
        t = t[sel]
        cols = {k: c[sel] for k, c in cols.items()}
    if bad == "no_smp":
        cols["smp"] = np.full_like(t, VDD)
    with pytest.raises(dm.BenchError):
        dm.read_vote(t, cols, VDD, True)


def test_read_vote_file_refuses_a_garbled_file():
    with pytest.raises(spice.SpiceError):
        dm.read_vote_file(os.path.join(CASES, "vote_garbled.txt"), VDD, False)
    with pytest.raises(spice.SpiceError):
        dm.read_vote_file(os.path.join(CASES, "no_such_vote.txt"), VDD, False)


# ------------------------------------------------------------------ the cal

def _sar(threshold_code):
    """The logic's search against a comparator that says 1 above threshold_code."""
    code, trials = 0, []
    for b in range(7, -1, -1):
        tried = code | (1 << b)
        q = 1 if tried > threshold_code else 0
        trials.append((tried, q))
        if q == 0:
            code = tried
    return code, trials


@pytest.mark.parametrize("th", [0, 100, 127, 128, 200, 254, 255])
def test_sar_check_holds_the_largest_code_that_decides_zero(th):
    code, trials = _sar(th)
    assert dm.sar_check(trials) == code == th


def test_sar_check_refuses_a_search_that_is_not_the_logics():
    _, trials = _sar(100)
    assert trials[:3] == [(128, 1), (64, 0), (96, 0)]
    with pytest.raises(dm.BenchError):
        dm.sar_check(trials[:7])
    bad = list(trials)
    bad[2] = (bad[2][0] + 1, bad[2][1])
    with pytest.raises(dm.BenchError):
        dm.sar_check(bad)
    bad = list(trials)
    bad[0] = (128, 0)          # kept, but the next code tried is 64, not 192
    with pytest.raises(dm.BenchError):
        dm.sar_check(bad)


def test_bracket_both_orders_and_overlap():
    v = [(1e-3, 1), (-2e-3, 0), (0.2e-3, 1), (-0.1e-3, 0)]
    assert dm.bracket(v) == (-0.1e-3, 0.2e-3)
    assert dm.bracket(list(reversed(v))) == (-0.1e-3, 0.2e-3)
    assert dm.bracket([(1e-3, 1)]) == (None, 1e-3)
    with pytest.raises(dm.BenchError):
        dm.bracket([(1e-3, 0), (0.5e-3, 1)])


def test_worst_and_least_in_both_orders():
    assert dm.worst([3.0, -5.0]) == -5.0
    assert dm.worst([-5.0, 3.0]) == -5.0
    assert dm.worst([5.0, -3.0]) == 5.0
    assert dm.worst([-3.0, 5.0]) == 5.0
    assert dm.least_toward([2.0, 0.5, 1.0], 1) == 0.5
    assert dm.least_toward([0.5, 2.0], 1) == 0.5
    assert dm.least_toward([-2.0, -0.5], 0) == -0.5
    assert dm.least_toward([-0.5, -2.0], 0) == -0.5
    for bad in ([], [float("nan")]):
        with pytest.raises(dm.BenchError):
            dm.worst(bad)
        with pytest.raises(dm.BenchError):
            dm.least_toward(bad, 1)
    with pytest.raises(dm.BenchError):
        dm.least_toward([1.0], 2)


# ------------------------------------------------------------------ per-sample figures

def _present_sample(zero_vb, th, lo_vb, hi_vb, lo_q, hi_q):
    return {"zero": [{"vb": zero_vb, "q": int(zero_vb > th)}], "cmp_threshold": th,
            "cases": {"lo": (1, {"vb": lo_vb, "q": lo_q}), "hi": (0, {"vb": hi_vb, "q": hi_q})}}


def test_present_sample_figures_known_answers():
    s = dm.sample_figures(_present_sample(10e-3, 2e-3, 11e-3, 9.5e-3, 1, 1), False)
    assert s["raw"] == pytest.approx(8e-3)            # integrator at the decision less the threshold
    assert s["cancelled"] == pytest.approx(8e-3)
    assert s["signal_lo"] == pytest.approx(1e-3)
    assert s["signal_hi"] == pytest.approx(-0.5e-3)
    assert s["decision_lo"] == pytest.approx(9e-3)
    assert s["decision_hi"] == pytest.approx(7.5e-3)
    assert (s["wrong_lo"], s["wrong_hi"]) == (0, 1)
    s = dm.sample_figures(_present_sample(-10e-3, -2e-3, -9e-3, -10.5e-3, 0, 0), False)
    assert s["raw"] == pytest.approx(-8e-3)
    assert (s["wrong_lo"], s["wrong_hi"]) == (1, 0)


def _cancel_sample(att=0.9, ocmp=0.53e-3, o_int=-20e-3, step=0.1e-3, sig_lo=1e-3, sig_hi=-0.6e-3,
                   inj=0.05e-3):
    """A synthetic sample: the comparator decides 1 when x + ocmp > 0; x = dac + att (VA - VB)
    + inj; dac = (code - 127.5) step. With zero band energy VA = VB = o_int (the additive
    offset, which the CDS takes out)."""
    def dac(code):
        return (code - 127.5) * step

    def vote(code, d):
        va, vb = o_int + d / 2, o_int - d / 2
        x = dac(code) + att * (va - vb) + inj
        return {"va": va, "vb": vb, "x": x, "dac": dac(code), "q": int(x + ocmp > 0)}

    code, trials, zero = 0, [], []
    for b in range(7, -1, -1):
        tried = code | (1 << b)
        v = vote(tried, 0.0)
        trials.append((tried, v["q"]))
        zero.append(v)
        if v["q"] == 0:
            code = tried
    cases = {"lo": (1, vote(code, sig_lo)), "hi": (0, vote(code, sig_hi))}
    return {"trials": trials, "zero": zero, "cases": cases}, code, dac


def test_cancel_sample_figures_known_answers():
    s, code, dac = _cancel_sample()
    s = dm.sample_figures(s, True)
    assert s["code"] == code
    # the flip: dac(code) + inj + ocmp < 0 < dac(code + 1) + inj + ocmp
    assert dac(code) + 0.05e-3 + 0.53e-3 < 0 < dac(code + 1) + 0.05e-3 + 0.53e-3
    assert s["att"] == pytest.approx(0.9, rel=1e-9)
    assert s["signal_lo"] == pytest.approx(1e-3, rel=1e-9)
    assert s["signal_hi"] == pytest.approx(-0.6e-3, rel=1e-9)
    assert (s["wrong_lo"], s["wrong_hi"]) == (0, 0)
    # ocmp from the bracket: within half a step of the truth
    assert abs(s["ocmp"] - 0.53e-3) <= 0.05e-3 + 1e-12
    # raw: VB at the first cal vote (code 128) plus (ocmp + dac(128)) / att
    assert s["raw"] == pytest.approx(-20e-3 + (s["ocmp"] + 0.05e-3) / 0.9, rel=1e-9)
    assert s["raw"] == pytest.approx(-20e-3 + (0.53e-3 + 0.05e-3) / 0.9, abs=0.06e-3)
    # what is left: within one step of zero, referred to the integrator (/ att)
    assert abs(s["cancelled"]) <= 0.1e-3 / 0.9 + 1e-12
    assert s["bracket"] == pytest.approx(0.05e-3 / 0.9, rel=1e-6)


def test_cancel_sample_figures_sign_and_scale():
    a, _, _ = _cancel_sample(att=0.45, ocmp=-1.3e-3, sig_lo=2e-3, sig_hi=-1e-3)
    a = dm.sample_figures(a, True)
    assert a["att"] == pytest.approx(0.45, rel=1e-9)
    assert a["signal_lo"] == pytest.approx(2e-3, rel=1e-9)
    assert a["signal_hi"] == pytest.approx(-1e-3, rel=1e-9)
    assert abs(a["ocmp"] + 1.3e-3) <= 0.05e-3 + 1e-12
    # a sample whose signal falls short of its residual: the hi case decides wrong
    b, _, _ = _cancel_sample(sig_hi=-0.01e-3, ocmp=0.5e-3 + 0.09e-3)
    b = dm.sample_figures(b, True)
    assert b["wrong_hi"] == int(b["cases"]["hi"][1]["q"] != 0)


def test_cancel_sample_figures_refuse_garbled_input():
    s, _, _ = _cancel_sample()
    bad = dict(s, zero=s["zero"][:-1] + [dict(s["zero"][-1], q=1 - s["zero"][-1]["q"])])
    with pytest.raises(dm.BenchError):
        dm.sample_figures(bad, True)               # the waves disagree with the loop
    bad = dict(s, cases={"lo": s["cases"]["lo"]})
    with pytest.raises(dm.BenchError):
        dm.sample_figures(bad, True)               # att needs both cases
    # every vote 1: the trim at its end
    s2, _, _ = _cancel_sample(ocmp=50e-3)
    with pytest.raises(dm.BenchError):
        dm.sample_figures(s2, True)


# ------------------------------------------------------------------ summary

def _two_samples():
    a = dm.sample_figures(_present_sample(10e-3, 2e-3, 11e-3, 9.5e-3, 1, 1), False)
    b = dm.sample_figures(_present_sample(-13e-3, 1e-3, -12e-3, -13.2e-3, 0, 0), False)
    return a, b


def test_summary_known_answers_in_both_orders():
    a, b = _two_samples()
    for order in ([a, b], [b, a]):
        f = dm.summary(order, False)
        assert f["samples"] == 2 and f["cases"] == 2
        assert f["sign_errors"] == 2 and f["samples_wrong"] == 2
        assert f["raw_offset_mv_mean"] == pytest.approx((8 - 14) / 2)
        assert f["raw_offset_mv_sigma"] == pytest.approx(np.std([8, -14], ddof=1))
        assert f["raw_offset_mv_worst"] == pytest.approx(-14)
        assert f["case_lo_signal_mv_mean"] == pytest.approx(1.0)
        assert f["case_lo_signal_mv_min"] == pytest.approx(1.0)
        assert f["case_hi_signal_mv_mean"] == pytest.approx((-0.5 - 0.2) / 2)
        assert f["case_hi_signal_mv_min"] == pytest.approx(-0.2)    # least toward "less boost"
        assert f["case_lo_decision_mv_min"] == pytest.approx(-13.0)
        assert f["case_hi_decision_mv_min"] == pytest.approx(7.5)
        assert f["case_lo_wrong"] == 1 and f["case_hi_wrong"] == 1


def test_summary_refuses_no_samples_or_unequal_cases():
    a, b = _two_samples()
    with pytest.raises(dm.BenchError):
        dm.summary([], False)
    b = dict(b, cases={"lo": b["cases"]["lo"]})
    with pytest.raises(dm.BenchError):
        dm.summary([a, b], False)


# ------------------------------------------------------------------ logs

def test_log_retry_rule():
    dm.check_log_with_retries(case("log_one_stop_one_retry.txt"), "x")
    with pytest.raises(spice.SpiceError):
        dm.check_log_with_retries(case("log_two_stops_one_retry.txt"), "x")
    with pytest.raises(spice.SpiceError):
        dm.check_log_with_retries(case("log_singular.txt"), "x")


# ------------------------------------------------------------------ decks

class _Env:
    vdd = 0.7
    corner = "tt"


def test_front_lines_are_the_detector_benchs_deck_but_the_detector():
    env = _Env()
    syms = [0, 3, 1, 2] * 10
    codes = {"hi": 90, "mid": 64, "lo": 38}
    base = detector.bench_lines(env, syms, 3, codes, 1e-9)
    sched = dm.vote_schedule(False)
    front = dm.front_lines(env, syms, 3, codes, 1e-9, False, dm.nominal_names(False), sched=sched)
    text = "\n".join(front)
    # the detector bench's detector and its vote's own sources are this bench's to replace
    det = set(detector.det_ports_lines()) | set(detector.vote_sources(env, 128))
    for ln in base:
        if ln in det or ln.startswith("Xos "):
            continue
        assert ln in front, ln
    assert "Xos outp_l outn_l os_en vdd 0 os_short" in text
    assert "Xbf outp_l outn_l hpp hpn lpp lpn 0 band_filter" in text
    assert text.count("Vdet_ck ") == 1 and text.count("Vdet_rst ") == 1
    on = dm.front_lines(env, syms, 3, codes, 1e-9, False, dm.nominal_names(False), sched=sched,
                        os_en=1, driver_dc=True)
    assert "Vos_en os_en_s 0 0.7" in on and "Vtxp txp_s 0 0.45" in "\n".join(on)


def test_cancel_front_lines_hold_one_source_a_control_on_this_benchs_vote():
    env = _Env()
    syms = [0, 3, 1, 2] * 10
    codes = {"hi": 90, "mid": 64, "lo": 38}
    base = detector.bench_lines(env, syms, 3, codes, 1e-9, trim=77)
    sched = dm.vote_schedule(True)
    front = dm.front_lines(env, syms, 3, codes, 1e-9, True, dm.nominal_names(True), sched=sched,
                           trim=77)
    det = set(detector.det_ports_lines()) | set(detector.vote_sources(env, 77))
    for ln in base:
        if ln in det or ln.startswith("Xos "):
            continue
        assert ln in front, ln
    first = [ln.split()[0] for ln in "\n".join(front).splitlines() if ln[:1] in "VRX"]
    for name in ["Vdet_rst", "Vdet_sw", "Vdet_smp", "Vdet_ck", "Vck1g25", "Vck1g25b", "Xck1g25",
                 "Xck1g25b", "Vdet_t0", "Vdet_t7", "Xbf", "Xcmp", "Xint", "Vs_det"]:
        assert first.count(name) == 1, name
    assert len(first) == len(set(first))
    # the vote's sources are this bench's schedule and the trim's bits are the code given
    for sig in sched["levels"]:
        for ln in dm.level_source(sig, sig, env.vdd, sched["levels"][sig]):
            assert ln in front, ln
    bits = dm.code_bits(77, 8)
    for j in range(8):
        assert "Vdet_t%d det_t%d_s 0 %g" % (j, j, 0.7 if bits[j] else 0.0) in front


def test_cancel_vote_is_the_detector_benchs_sequence_one_word_later():
    # the same register settings and word clock as notar/detector.py's vote; this bench's vote
    # starts one word clock later (the word before stands for the end of the vote before)
    s = dm.vote_schedule(True)
    t0 = s["levels"]["det_sw"][1][0]
    assert t0 == pytest.approx(detector.WORD)
    assert (dm.T_WORD, dm.RST_CYC, dm.INT_CYC) == (detector.WORD, detector.RST_CYC, detector.INT_CYC)
    rst = [t for t, _ in s["levels"]["det_rst"][1:]]
    assert [t - t0 for t in rst] == pytest.approx([detector.T_A, detector.T_B_RST, detector.T_B])
    assert s["t_smp"] - t0 == pytest.approx(detector.T_SMP)
    assert s["t_ck"] - t0 == pytest.approx(detector.T_DEC)
    assert s["levels"]["det_sw"][2][0] - t0 == pytest.approx(detector.T_B_RST)


def test_cancel_detector_lines_hang_as_the_note_says():
    L = dm.detector_lines(dm.nominal_names(True), True)
    text = "\n".join(L)
    assert "Xint rect_b rect_a int_p int_n det_rst vbn vdd_det 0 integrator" in text
    assert "Xcds int_p int_n cp cn rp rn det_smp vdd_det 0 det_cds" in text
    assert "Xcmp cp cn det_ck det_q det_qb vdd_det 0 det_cmp" in text
    assert "det_sw ck1g25_i ck1g25b_i" in text


def test_chop_clocks_are_complementary_from_t0():
    L = dm.pol_sources(VDD, 1.6e-9)
    a = [ln for ln in L if ln.startswith("Vck1g25 ")][0]
    b = [ln for ln in L if ln.startswith("Vck1g25b ")][0]
    assert "PULSE(0 0.7 " in a and "PULSE(0.7 0 " in b
    assert a.split("PULSE(")[1].split()[2:] == b.split("PULSE(")[1].split()[2:]
    # the rise of pol 0.2 ns after the logic's edge at 1.6 ns: 1.8 ns mod 0.8 ns = 0.2 ns
    assert a.split()[5] == "187.5p"


def test_tick_times_cover_each_edge_and_the_decision():
    s = dm.vote_schedule(True, t0=1.6e-9)
    t = np.array(dm.tick_times(s, True))
    assert np.all(np.diff(t) > 0)
    # det_ck's rise at 25.6 ns: ticks every 2 ps from 10 ps before to 300 ps after (to t_stop)
    sel = (t >= 25.59e-9 - 1e-15) & (t <= 25.9e-9 + 1e-15)
    assert sel.sum() >= 151      # 151 from the decision, more where chop edges fall in it
    # a chop edge (0.2 ns) and det_smp's fall (12.8 ns) are covered, mid-window is not
    for e in (0.2e-9, 12.8e-9):
        assert np.min(np.abs(t - e)) < 1.5e-12
    assert np.min(np.abs(t - 8.0e-9)) > 100e-12
    # the present detector: no chop edges
    p = np.array(dm.tick_times(dm.vote_schedule(False), False))
    assert np.min(np.abs(p - 0.2e-9)) > 1e-9


def test_cal_trials_from_the_loops_echoes():
    log = "\n".join(["calvote 7 1", "noise", "calvote 6 0", "calvote 5 1", "calvote 4 0",
                     "calvote 3 0", "calvote 2 1", "calvote 1 1", "calvote 0 0"])
    tr = dm.cal_trials(log)
    assert tr[:3] == [(128, 1), (64, 0), (96, 1)]
    assert dm.sar_check(tr) == 64 + 16 + 8 + 1
    with pytest.raises(dm.BenchError):
        dm.cal_trials("\n".join(log.splitlines()[:-1]))          # a vote missing
    with pytest.raises(dm.BenchError):
        dm.cal_trials(log.replace("calvote 6 0", "calvote 6 x"))  # garbled
    with pytest.raises(dm.BenchError):
        dm.cal_trials(log.replace("calvote 6 0", "calvote 5 0"))  # out of order
