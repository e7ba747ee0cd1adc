"""The slicer mismatch bench's own arithmetic: seeded cells, the logic's search, reading decisions
and the ramp, and the figures (notar/slicer_mc.py)."""
import math

import numpy as np
import pytest

from notar import slicer_mc as mc

CELL = """* a cell
.subckt slicer inp inn q vdd vss
N1 p inp s vss nmos_slvt l=20n nfin=4
* N9 commented out nfin=1
R1 p vdd {100*res_scale}
N2 m inn s vss nmos_slvt l=20n nfin=16
Cw_p p vss {cwire}
.ends slicer
.subckt thr_dac a b vdd vss
N3 a b vss vss nmos_lvt l=20n nfin=1
.ends thr_dac
"""


# ------------------------------------------------------------------ seeded cells

def test_seeded_subckt_draws_sigma_over_sqrt_nfin_in_line_order():
    lines = mc.subckt_lines(CELL, "slicer")
    text, draws = mc.seeded_subckt(lines, "slicer_m01", np.random.default_rng(5))
    z = np.random.default_rng(5).standard_normal(2)
    assert [d[0] for d in draws] == ["N1", "N2"]
    assert [d[1] for d in draws] == [4, 16]
    assert draws[0][2] == pytest.approx(0.015 / 2 * z[0])
    assert draws[1][2] == pytest.approx(0.015 / 4 * z[1])
    assert text.splitlines()[0].startswith(".subckt slicer_m01 inp inn q vdd vss")
    assert "delvtrand=%.6e" % draws[0][2] in text
    # the comment, the resistor and the wire load are untouched
    assert "* N9 commented out nfin=1" in text and "delvtrand" not in text.split("R1")[1].split("\n")[0]


def test_seeded_sigma_is_the_specifications_not_twice_or_half():
    big = ".subckt slicer a\n" + "\n".join("N%d a a a a nmos_lvt l=20n nfin=9" % i
                                           for i in range(4000)) + "\n.ends slicer\n"
    _, draws = mc.seeded_subckt(mc.subckt_lines(big, "slicer"), "s", np.random.default_rng(1))
    s = np.std([d[2] for d in draws])
    assert s == pytest.approx(0.005, rel=0.05)      # 15 mV / sqrt(9)


def test_seeded_cells_differ_by_seed_and_repeat_for_the_same_seed():
    a, da = mc.seeded_cells(CELL, "m01", 7001)
    b, _ = mc.seeded_cells(CELL, "m01", 7001)
    c, _ = mc.seeded_cells(CELL, "m02", 7002)
    assert a == b and a != c.replace("m02", "m01")
    assert ".subckt thr_dac_m01" in a and ".subckt slicer_m01" in a
    assert len(da["slicer"]) == 2 and len(da["thr_dac"]) == 1


@pytest.mark.parametrize("bad", [
    CELL.replace("nfin=16", ""),                           # a transistor with no fin count
    CELL.replace("nfin=4", "nfin=4 delvtrand=0.001"),     # mismatch already set
])
def test_seeded_subckt_refuses_garbled_cells(bad):
    with pytest.raises(mc.BenchError):
        mc.seeded_cells(bad, "m01", 1)


def test_missing_or_unclosed_subckt_fails():
    with pytest.raises(mc.BenchError):
        mc.subckt_lines(CELL, "ctle")
    with pytest.raises(mc.BenchError):
        mc.subckt_lines(CELL.replace(".ends thr_dac", ""), "thr_dac")


def test_seed_table_is_named_fixed_and_fills_whole_runs():
    names = [n for n, _ in mc.SEEDS]
    assert len(mc.SEEDS) >= 30 and len(set(names)) == len(names)
    assert len(set(s for _, s in mc.SEEDS)) == len(mc.SEEDS)
    assert len(mc.SEEDS) % len(mc.POSITIONS) == 0


# ------------------------------------------------------------------ the logic's search

def hard_slicers(offsets_mv, n_os=mc.N_OS):
    """Noiseless slicers: all ones while the threshold (2k - 127) mV is below the offset."""
    def count(codes):
        return [n_os if (2 * k - 127) < o else (n_os // 2 if (2 * k - 127) == o else 0)
                for k, o in zip(codes, offsets_mv)]
    return count


def soft_slicers(offsets_mv, sigma_mv, n_os=mc.N_OS):
    def count(codes):
        return [int(round(n_os * 0.5 * (1 + math.erf((o - (2 * k - 127)) / sigma_mv / math.sqrt(2)))))
                for k, o in zip(codes, offsets_mv)]
    return count


def test_sar_finds_the_largest_code_below_a_hard_offset_for_three_slicers_at_once():
    codes, trace = mc.sar_trim(hard_slicers([10.5, -40.2, 0.5]))
    assert codes == [68, 43, 63]                 # 2k - 127 below 10.5, -40.2, 0.5 mV
    assert len(trace) == 9                      # 7 bits, then k and k + 1
    assert trace[0][0] == [64, 64, 64]
    codes, _ = mc.sar_trim(hard_slicers([-500, 500, -126.5]))
    assert codes == [0, 127, 0]


def test_sar_final_compare_keeps_the_code_nearer_half_ones():
    # offset 10.9 mV, 1 mV of noise: k = 68 (9 mV) reads ~97 % ones, 69 (11 mV) ~46 %: 69 is nearer
    codes, _ = mc.sar_trim(soft_slicers([10.9, 9.9, -10.9], 1.0, 64), n_os=64)
    assert codes == [69, 68, 58]


def test_sar_is_not_fooled_by_the_order_of_the_slicers():
    a, _ = mc.sar_trim(hard_slicers([30.0, -30.0, 5.0]))
    b, _ = mc.sar_trim(hard_slicers([5.0, 30.0, -30.0]))
    assert a == [b[1], b[2], b[0]] and a[0] > a[1]


@pytest.mark.parametrize("bad", [lambda c: [0, 0], lambda c: [0, 0, mc.N_OS + 1],
                                 lambda c: [0, -1, 0], lambda c: [0.5, 0, 0]])
def test_sar_refuses_garbled_counts(bad):
    with pytest.raises(mc.BenchError):
        mc.sar_trim(bad)


# ------------------------------------------------------------------ reading runs

def square(t, t_rise, period, vdd, ramp=10e-12):
    ph = np.mod(t - t_rise + ramp / 2, period)
    return np.clip(ph / ramp, 0, 1) * vdd * (ph < period / 2) + \
        np.clip(1 - (ph - period / 2) / ramp, 0, 1) * vdd * (ph >= period / 2)


def test_clock_edges_at_the_rising_crossings():
    t = np.arange(0, 1e-9, 0.5e-12)
    ck = square(t, 62e-12, 100e-12, 0.7)
    e = mc.clock_edges(t, ck, 0.35)
    assert e.size == 10
    assert e[0] == pytest.approx(62e-12, abs=1e-12)
    assert np.diff(e) == pytest.approx(np.full(9, 100e-12), abs=1e-12)


def test_decisions_read_after_each_edge_and_fail_beyond_the_run():
    t = np.arange(0, 1e-9, 1e-12)
    edges = np.array([50e-12, 150e-12, 250e-12])
    want = [1, 0, 1]
    q = np.zeros_like(t)
    for e, w in zip(edges, want):
        q[(t >= e + 40e-12) & (t < e + 140e-12)] = 0.7 * w
    assert list(mc.decisions(t, edges, q, 0.35)) == want
    with pytest.raises(mc.BenchError):
        mc.decisions(t, np.array([950e-12]), q, 0.35)


def test_count_ones_skips_settle_and_needs_enough_decisions():
    d = [1, 1, 1, 1] + [1, 0, 1, 0, 0, 0, 1, 1]
    assert mc.count_ones(d, settle=4, n_os=8) == 4
    assert mc.count_ones([0, 0, 0, 0] + [1] * 8, settle=4, n_os=8) == 8
    with pytest.raises(mc.BenchError):
        mc.count_ones(d[:-1], settle=4, n_os=8)


def ramp(x_mv, h_mv, span=4.0, step=0.5):
    """Inputs up then down; a comparator at x with hysteresis h (flips up at x + h/2)."""
    n = int(2 * span / step)
    up = -span + step * np.arange(n + 1)
    dn = span - step * np.arange(1, n + 1)
    v = np.concatenate([up, dn])
    d, state = [], 0
    for x in v:
        if state == 0 and x > x_mv + h_mv / 2:
            state = 1
        elif state == 1 and x < x_mv - h_mv / 2:
            state = 0
        d.append(state)
    return v, np.array(d), n


@pytest.mark.parametrize("x", [2.3, -1.7, 0.0])
def test_ramp_threshold_known_answers_and_sign(x):
    v, d, top = ramp(x, 0.0)
    off, hy = mc.ramp_threshold(v, d, top)
    assert off == pytest.approx(x, abs=0.25)
    assert abs(hy) <= 0.5 + 1e-9
    v, d, top = ramp(x, 2.0)
    off, hy = mc.ramp_threshold(v, d, top)
    assert off == pytest.approx(x, abs=0.25) and hy == pytest.approx(2.0, abs=0.5)


def test_ramp_threshold_fails_without_a_flip_or_on_garbled_data():
    v, d, top = ramp(9.0, 0.0)               # beyond the ramp: never flips
    with pytest.raises(mc.BenchError):
        mc.ramp_threshold(v, d, top)
    v, d, top = ramp(-9.0, 0.0)              # starts at one: does not span it
    with pytest.raises(mc.BenchError):
        mc.ramp_threshold(v, d, top)
    v, d, top = ramp(1.0, 0.0)
    with pytest.raises(mc.BenchError):
        mc.ramp_threshold(v[:-1], d, top)
    with pytest.raises(mc.BenchError):
        mc.ramp_threshold(v, d, v.size)


# ------------------------------------------------------------------ figures

def test_worst_abs_in_both_orders():
    assert mc.worst_abs([1.0, -3.0, 2.0]) == -3.0
    assert mc.worst_abs([-3.0, 1.0]) == mc.worst_abs([1.0, -3.0]) == -3.0
    assert mc.worst_abs([3.0, -1.0]) == mc.worst_abs([-1.0, 3.0]) == 3.0
    with pytest.raises(mc.BenchError):
        mc.worst_abs([])
    with pytest.raises(mc.BenchError):
        mc.worst_abs([1.0, float("nan")])


def test_summary_known_answers():
    s = [{"code": 60, "residual_mv": 0.5, "raw_mv": 4.0, "hysteresis_mv": 0.1},
         {"code": 70, "residual_mv": -1.5, "raw_mv": -10.0, "hysteresis_mv": -0.3},
         {"code": 65, "residual_mv": 1.0, "raw_mv": 0.0, "hysteresis_mv": 0.2}]
    f = mc.summary(s)
    assert f["offset_trimmed_max_mv"] == 1.5 and f["offset_trimmed_worst_signed_mv"] == -1.5
    assert f["samples"] == 3
    assert f["raw_offset_worst_mv"] == 10.0
    assert f["raw_offset_sigma_mv"] == pytest.approx(np.std([4.0, -10.0, 0.0], ddof=1))
    assert (f["trim_code_min"], f["trim_code_max"], f["trim_code_mean"]) == (60, 70, 65)
    assert f["hysteresis_max_mv"] == pytest.approx(0.3)
    f2 = mc.summary(list(reversed(s)))
    assert f2 == f
    with pytest.raises(mc.BenchError):
        mc.summary([])


def test_pad_ramp_spans_the_slicer_range_through_the_front_end_gain():
    pwl, n_up, tstop = mc.pad_ramp(4.0, 0.5, 4)
    f = [float(x.rstrip("p")) for x in pwl.split()]
    v = f[1::2]
    assert n_up == 16
    assert max(v) == pytest.approx(4.0 / mc.FRONT_GAIN / 2e3) and min(v) == -max(v)
    assert mc._negate_pwl("0 0.001 10p -0.002") == "0 -0.001 10p 0.002"


def test_bench_without_the_sign_off_environment_fails(monkeypatch):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(k, raising=False)
    with pytest.raises(SystemExit):
        mc.main([])


def test_a_repeated_trial_is_taken_from_its_first_run(tmp_path):
    import types
    env = types.SimpleNamespace(dir=str(tmp_path), header="h", netlist="n", vdd=0.7, corner="tt")
    g = mc.Group(env, CELL, mc.SEEDS[:3], "g")
    assert open(g.cells_path).read().count(".subckt slicer_m0") == 3
    calls = []

    def fake_run(name, codes, os_en, pwl, tstop):
        calls.append(list(codes))
        n = mc.SETTLE + mc.N_OS
        decs = [np.array([1 if k < 64 else 0] * n) for k in codes]
        return None, decs, None, None
    g.run = fake_run
    assert g.count([10, 70, 64]) == [mc.N_OS, 0, 0]
    assert g.count([10, 70, 64]) == [mc.N_OS, 0, 0]
    assert g.count([10, 70, 63]) == [mc.N_OS, 0, mc.N_OS]
    assert calls == [[10, 70, 64], [10, 70, 63]]


def test_header_at_temp_sets_the_one_temp_line():
    h = "* tt\n.include m.pm\n.temp 25\n.param vdd=0.7\n"
    assert mc.header_at_temp(h, 100) == "* tt\n.include m.pm\n.temp 100\n.param vdd=0.7\n"
    assert ".temp 0\n" in mc.header_at_temp(h, 0)
    with pytest.raises(mc.BenchError):
        mc.header_at_temp("* no temperature\n", 0)
    with pytest.raises(mc.BenchError):
        mc.header_at_temp(h + ".temp 27\n", 0)


def test_unknown_arguments_are_refused(monkeypatch, tmp_path):
    for k, v in (("SIGNOFF_HEADER", tmp_path / "h"), ("SIGNOFF_NETLIST", tmp_path / "n")):
        open(v, "w").write("*\n")
        monkeypatch.setenv(k, str(v))
    for k, v in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "0.7"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(k, v)
    with pytest.raises(SystemExit):
        mc.main(["--samples", "3"])
