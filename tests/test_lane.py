"""The lane bench's own arithmetic (notar/decks.py, notar/lanerun.py): DAC codes, clock
placement, demux decoding, energy groups."""
import numpy as np
import pytest

from notar import decks, driver, lanerun
from notar.prbs import pam4_symbols

UI = decks.UI


def test_dac_code_follows_the_law_and_clips():
    assert decks.dac_code(-127) == 0
    assert decks.dac_code(127) == 127
    assert decks.dac_code(1.0) == 64 and decks.dac_code(-1.0) == 63
    assert decks.dac_code(100.0) == 114          # (2 * 114 - 127) = 101 mV, nearest
    assert decks.dac_code(-500) == 0 and decks.dac_code(500) == 127
    assert decks.code_bits(5, 3) == [1, 0, 1]
    assert decks.code_bits(64, 7) == [0, 0, 0, 0, 0, 0, 1]


def test_clock_timing_places_each_clock_as_the_demux_needs():
    buf = {c: 20e-12 for c in decks.CLOCKS}
    buf["ck5"] = 25e-12
    tm = decks.clock_timing(300e-12, buf, 30e-12)
    ck = tm["clocks"]
    # ck10 reaches the slicers (after its buffer) at the sampling instant
    assert ck["ck10"][0] == UI and ck["ck10"][1] + buf["ck10"] == pytest.approx(300e-12)
    # ck5 reaches the first flops mid-way through the slicer's output bit
    assert ck["ck5"][1] + buf["ck5"] == pytest.approx(300e-12 + 30e-12 + UI / 2)
    # ck2g5 rises (at its buffer's output) at a ck5 fall, ck1g25 at a ck2g5 fall
    assert ck["ck2g5"][1] + buf["ck2g5"] == pytest.approx(ck["ck5"][1] + buf["ck5"] + UI)
    assert ck["ck1g25"][1] + buf["ck1g25"] == pytest.approx(ck["ck2g5"][1] + buf["ck2g5"] + 2 * UI)
    assert [ck[c][0] for c in ("ck5", "ck2g5", "ck1g25")] == [2 * UI, 4 * UI, 8 * UI]


def _words(symbols, t0, vdd, tstop, dt=1e-12):
    """Synthetic demux outputs: word w (symbols 8w..8w+7) on q0..q7 from t0 + w 8UI."""
    t = np.arange(0, tstop, dt)
    d = {"time": t}
    w = np.floor((t - t0) / (8 * UI)).astype(int)
    for s, thr in (("hi", 2), ("mid", 1), ("lo", 0)):
        for j in range(8):
            idx = np.clip(8 * w + j, 0, len(symbols) - 1)
            val = np.array([1 if symbols[i] > thr else 0 for i in idx])
            val[w < 0] = 0
            d["%s_q%d" % (s, j)] = val * vdd
    return d


def test_decode_demux_reads_every_symbol_in_order():
    syms = pam4_symbols(200)
    d = _words(syms, 130e-12, 0.7, 20e-9)
    rx, times, marginal, bubbles = lanerun.decode_demux(d, 0.7, 1.6e-9, 20e-9)
    assert marginal == 0 and bubbles == 0
    # sampled mid-word: first sample after 1.6 ns in word w0
    w0 = int(np.floor((times[0] - 130e-12) / (8 * UI)))
    assert rx == syms[8 * w0: 8 * w0 + len(rx)]
    assert (times[0] - 130e-12) % (8 * UI) == pytest.approx(4 * UI, abs=8 * UI / 64)


def test_decode_demux_counts_a_bubble():
    syms = pam4_symbols(200)
    d = _words(syms, 130e-12, 0.7, 20e-9)
    # force hi=1 where mid=0 in one word: not a thermometer code
    t = d["time"]
    sel = (t > 5.0e-9) & (t < 5.5e-9)
    d["hi_q3"] = d["hi_q3"].copy()
    d["mid_q3"] = d["mid_q3"].copy()
    d["hi_q3"][sel] = 0.7
    d["mid_q3"][sel] = 0.0
    rx, times, marginal, bubbles = lanerun.decode_demux(d, 0.7, 1.6e-9, 20e-9)
    assert bubbles == 1


def test_energy_groups_add_from_each_sense_source():
    t = np.linspace(0, 10e-9, 2001)
    d = {"time": t}
    for k, g in enumerate(decks.GROUPS + [decks.BIAS_SOURCE]):
        # sense source from vdd to the group's rail: a group drawing 1, 2, 3 ... mA
        d["i_" + g] = np.full(t.size, (k + 1) * 1e-3)
    e = lanerun.energy(d, 0.7, 2e-9, 10e-9)
    bits = 2 * 8e-9 / UI
    for k, g in enumerate(decks.GROUPS + [decks.BIAS_SOURCE]):
        assert e[g] == pytest.approx(0.7 * (k + 1) * 1e-3 * 8e-9 / bits, rel=1e-6)
    d["i_ck"] = -d["i_ck"]                       # a rail feeding current back: refused
    with pytest.raises(ValueError):
        lanerun.energy(d, 0.7, 2e-9, 10e-9)


def test_driver_levels_and_edges():
    assert driver.load_levels() == pytest.approx([-0.25, -0.25 / 3, 0.25 / 3, 0.25])
    pts = driver.pwl_points([0, 3, 3], 1.0)
    # first boundary at 1 UI: a ramp of 25 ps (15 ps from 20 to 80 %) centred on it
    assert pts[1] == pytest.approx((UI - 12.5e-12, -0.25))
    assert pts[2] == pytest.approx((UI + 12.5e-12, 0.25))
    assert driver.RAMP * 0.6 == pytest.approx(15e-12)
    net = driver.netlist([0, 1, 2, 3])
    assert "Rtxp txp_s txp 50" in net and "Ctxp txp 0 1.5e-13" in net


# ------------------------------------------------------------------ run plan from the delay

def test_run_plan_of_the_project_channel_keeps_the_counts():
    """Symbol 0's eye centre 350 ps after it is sent (the project's channel): 4 symbols in
    flight, nothing added: the 16-symbol timing run, 16 to settle, eyes to 4 before the end."""
    p = lanerun.run_plan(350e-12, 170, 16)
    assert p["in_flight"] == 4 and p["extra"] == 0
    assert (p["pre_sent"], p["sent"]) == (16, 170)
    assert p["settle_time"] == pytest.approx(16 * UI)
    assert (p["first_compared"], p["eye_k0"], p["eye_k1"]) == (16, 16, 166)
    assert p["eye_search"] == pytest.approx((300e-12, 400e-12))
    assert p["align_span"] == 64 and p["min_compared"] == 127


def test_run_plan_of_a_channel_with_1_2_ns_more_delay():
    """1.55 ns: 16 symbols in flight (ceil of 15.75), 12 more than the project's channel,
    added to each run, to the settling time and to the alignment's span."""
    p = lanerun.run_plan(1550e-12, 170, 16)
    assert p["in_flight"] == 16 and p["extra"] == 12
    assert (p["pre_sent"], p["sent"]) == (28, 182)
    assert p["settle_time"] == pytest.approx(28 * UI)
    assert p["first_compared"] == 16
    assert p["eye_k1"] == 182 - 16
    assert p["eye_search"] == pytest.approx((1500e-12, 1600e-12))
    assert p["align_span"] == 76 and p["min_compared"] == 127


def test_run_plan_rounds_the_flight_with_a_quarter_ui_margin():
    # 3.74 UI + 0.25 -> 3.99 -> 4; 3.76 UI + 0.25 -> 4.01 -> 5
    assert lanerun.in_flight(374e-12) == 4
    assert lanerun.in_flight(376e-12) == 5
    assert lanerun.run_plan(376e-12, 170)["extra"] == 1
    # a shorter channel than the project's adds nothing and takes nothing away
    p = lanerun.run_plan(120e-12, 170)
    assert p["in_flight"] == 2 and p["extra"] == 0 and p["sent"] == 170 and p["eye_k1"] == 166


@pytest.mark.parametrize("t_c", [0.0, -1e-10, float("nan"), float("inf")])
def test_run_plan_refuses_a_delay_that_is_not_one(t_c):
    with pytest.raises(ValueError):
        lanerun.run_plan(t_c, 170)


def test_run_plan_refuses_too_few_symbols_and_eases_the_count_of_a_short_run():
    with pytest.raises(ValueError):
        lanerun.run_plan(350e-12, 20)
    with pytest.raises(ValueError):
        lanerun.run_plan(350e-12, 170, 4)
    assert lanerun.run_plan(350e-12, 60)["min_compared"] == 20       # 60 - 16 - 24
    assert lanerun.run_plan(350e-12, 40)["min_compared"] == 16       # floor of a short run


@pytest.mark.parametrize("t_c", [350e-12, 1550e-12, 2480e-12])
def test_the_plan_keeps_every_window_inside_the_run(t_c):
    """Whatever the delay, the eyes' last symbol (cursor searched up to t_c + UI/2, phases a
    half UI either side) ends before the run does, and the timing run has as many ck10 rises
    a UI before its end (10, from symbol 2) as with the project's channel."""
    p = lanerun.run_plan(t_c, 170)
    tstop = p["sent"] * UI
    last = p["eye_search"][1] + (p["eye_k1"] - 1) * UI + UI / 2
    assert last <= tstop
    rises = lanerun.timing_rises(t_c, p["pre_sent"])
    arrived = [r for r in rises if r + UI <= p["pre_sent"] * UI]
    assert len(arrived) >= 10
    assert p["eye_k1"] - p["eye_k0"] >= 170 - 16 - 4 - 1


def test_timing_rises_sample_symbols_from_the_second_on():
    r = lanerun.timing_rises(345e-12, 16)
    assert len(r) == 13
    assert r[0] == pytest.approx(545e-12) and r[-1] == pytest.approx(345e-12 + 14 * UI)


def test_slicer_cq_of_a_late_signal():
    """Slicer outputs that switch 40 ps after each ck10 rise, starting only once the signal
    arrives 1.5 ns in: the delay is found from the rises of a plan's timing run; a run of
    the old fixed 16 symbols would see no switching."""
    t = np.arange(0, 3.0e-9, 1e-12)
    d = {"time": t}
    t0 = 1550e-12
    for s in decks.SLICERS:
        v = np.zeros(t.size)
        for k in range(0, 20):
            tk = t0 + k * UI + 40e-12
            v[t >= tk] = 0.7 * (k % 2)
        d[s + "_slicer_q"] = v
    p = lanerun.run_plan(t0, 170)
    cq = lanerun.slicer_cq(d, 0.7, lanerun.timing_rises(t0, p["pre_sent"]))
    assert cq == pytest.approx(40e-12, abs=1.5e-12)
    d16 = {k: v[t < 1.6e-9] for k, v in d.items()}
    with pytest.raises(ValueError):
        lanerun.slicer_cq(d16, 0.7, lanerun.timing_rises(t0, 16))


def test_eyes_of_a_late_pam4_wave_are_timed_in_the_plan_window():
    """A clean PAM4 wave at the slicer inputs whose symbol 0 is centred 1.55 ns after it is
    sent, in a run of the plan's length: the eye is found, 200 mV high; the fixed window
    of 4 symbols before the end runs past the wave and fails."""
    from tests.test_measure import pam4_wave
    t_c = 1550e-12
    p = lanerun.run_plan(t_c, 80, 16)
    syms = pam4_symbols(p["sent"])
    t, v = pam4_wave(syms, [-0.3, -0.1, 0.1, 0.3], tr=30e-12, delay=t_c)
    sel = (t >= 0) & (t <= p["sent"] * UI)
    d = {"time": t[sel], "slicer_in": v[sel]}
    ey, w, centre, med, (tu, vu, dly, ph, h) = lanerun.eyes(d, syms, p["eye_k0"], p["eye_k1"],
                                                            p["eye_search"])
    assert dly == pytest.approx(t_c, abs=1.5e-12)
    assert w["height"] == pytest.approx(0.200, abs=0.003)
    with pytest.raises(ValueError):
        lanerun.eyes(d, syms, 16, p["sent"] - 4, p["eye_search"])


def test_align_demux_spans_the_extra_delay():
    """Decoded symbols 30 symbols behind the first word's sampling time: found with a
    plan of 12 extra symbols in flight (span 76) at the right offset, with planted errors."""
    tx = pam4_symbols(300)
    t_first = 60 * UI + 30e-12         # first word sampled at 6.03 ns: k_last = 60
    lag = 70                           # rx[0] is tx[60 - 70] -> off = -10
    rx = tx[0:250]
    rx = [0] * 10 + rx                 # ten words' worth of symbols before tx[0]
    rx[100] = (rx[100] + 1) % 4
    p = lanerun.run_plan(1550e-12, 170)
    off, err, n = lanerun.align_demux(rx, np.array([t_first]), tx, p)
    assert (off, err) == (-10, 1)
    assert n == len(rx) - 10 - 16
    p0 = lanerun.run_plan(350e-12, 170)   # span 64: offset -10 is 70 behind, out of reach
    off0, err0, _ = lanerun.align_demux(rx, np.array([t_first]), tx, p0)
    assert off0 != -10 and err0 > 50
    assert lag == 70


def test_cpu_per_bit():
    assert lanerun.cpu_per_bit(1800.0, 186) == pytest.approx(1800.0 / 372)
    with pytest.raises(ValueError):
        lanerun.cpu_per_bit(10.0, 0)
    with pytest.raises(ValueError):
        lanerun.cpu_per_bit(float("nan"), 10)
    with pytest.raises(ValueError):
        lanerun.cpu_per_bit(-1.0, 10)


def test_delay_channel_case_is_current():
    """tests/cases/channel_delay_1n2.sp is what tests/cases/delay_channel.py writes from
    channel/channel.sp (no ngspice): the project's channel behind 1.2 ns lossless lines."""
    import os
    import subprocess
    import sys
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    done = subprocess.run([sys.executable, os.path.join(root, "tests", "cases", "delay_channel.py"),
                           "--check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    text = open(os.path.join(root, "tests", "cases", "channel_delay_1n2.sp")).read()
    assert "Tp inp vss dp vss Z0=50 TD=1.2n" in text and ".subckt channel_project" in text
