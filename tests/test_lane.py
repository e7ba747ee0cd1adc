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
    assert "L1 in out 200p" in text and "C1 out vss 80f" in text and ".subckt channel_project" in text
    assert text.count(" delay_section\n") == 300 + 1     # 300 instances and the .ends


def test_decode_demux_refuses_a_run_with_no_whole_word_after_settling():
    syms = pam4_symbols(40)
    d = _words(syms, 130e-12, 0.7, 2.0e-9)
    with pytest.raises(ValueError):
        lanerun.decode_demux(d, 0.7, 1.6e-9, 1.9e-9)


def _pulses(lines):
    import re
    out = {}
    for ln in lines:
        m = re.match(r"V(\S+) \S+ 0 PULSE\(0 \S+ (\S+)p (\S+)p (\S+)p (\S+)p (\S+)p\)", ln)
        if m:
            out[m.group(1)] = [m.group(k) for k in range(2, 7)]
    return out


def test_clock_edges_lie_on_the_grid_and_complements_meet_exactly():
    """Buffer delays with many digits (as measured): every PULSE time is written with two
    decimals in ps, and a complement's rise is its clock's fall to the digit (the case that
    stopped ngspice: 105.447p against 5.44685p, 0.15 fs apart)."""
    buf = {c: (20 + 0.123456789 * k) * 1e-12 for k, c in enumerate(decks.CLOCKS)}
    tm = decks.clock_timing(1466.0234567e-12, buf, 24.0497123e-12)
    p = _pulses(decks.clock_sources(tm, 0.7))
    assert sorted(p) == sorted(decks.CLOCKS)
    for name, (td, tr, tf, pw, per) in p.items():
        for x in (td, tr, tf, pw, per):
            assert len(x.split(".")[1]) == 2
        assert (tr, tf) == ("25.00", "25.00")
        assert float(pw) == pytest.approx(float(per) / 2 - 25.0, abs=1e-9)
    for c in ("ck5", "ck2g5", "ck1g25"):
        td, per = float(p[c][0]), float(p[c][4])
        tdb = float(p[c + "b"][0])
        assert ("%.2f" % ((td + per / 2) % per)) == p[c + "b"][0]
        assert abs(tdb - td) == pytest.approx(per / 2, abs=1e-9)
    # the rise is still centred on the wanted instant, to the grid
    t10 = tm["clocks"]["ck10"][1]
    assert (float(p["ck10"][0]) + 12.5) * 1e-12 == pytest.approx(t10 % UI, abs=0.006e-12)


def test_driver_knots_are_exact_past_10_ns():
    """Knot times k UI +- 12.5 ps written to the 10 fs digit at every length (not four
    significant digits: 10012.5 ps was 1.001e+04p, a 22 ps edge)."""
    import re
    net = driver.netlist(pam4_symbols(170))
    vtxp = net[net.index("Vtxp"):net.index("Vtxn")]
    times = [float(x) for x in re.findall(r"(\d+\.\d\d)p", vtxp)]
    assert len(times) == 2 + 2 * 169
    assert "10012.50p" in net and "16912.50p" in net and "e+04p" not in net
    edges = [b - a for a, b in zip(times[1::2], times[2::2])]
    assert len(edges) == 169 and all(e == pytest.approx(25.0, abs=1e-9) for e in edges)


# ------------------------------------------------------------------ breakpoint-free sources

def test_pulse_knots_of_a_small_train():
    # PULSE(0 1 td=3 ramp 2 ramp 2 pw 4 per 12) through 20 steps and one period beyond
    assert decks.pulse_knots(3, 2, 4, 12, 20) == [
        (0, 0), (3, 0), (5, 1), (9, 1), (11, 0), (15, 0), (17, 1), (21, 1), (23, 0),
        (27, 0), (29, 1), (33, 1), (35, 0)]
    # a rise that starts at 0 gives no knot twice
    assert decks.pulse_knots(0, 2, 4, 12, 5)[:3] == [(0, 0), (2, 1), (6, 1)]


@pytest.mark.parametrize("args", [(12, 2, 4, 12, 20), (-1, 2, 4, 12, 20), (3, 2, 9, 12, 20),
                                  (3, 0, 4, 12, 20), (3, 2, 4, 12, 0)])
def test_pulse_knots_refuses_what_is_not_a_pulse_train(args):
    with pytest.raises(ValueError):
        decks.pulse_knots(*args)


def _pulse_value(t, td, tr, pw, per):
    """PULSE(0 1 td tr tr pw per) at times t (same units), as ngspice defines it."""
    t = np.asarray(t, float)
    u = np.where(t < td, -1.0, (t - td) % per)
    return np.select([u < 0, u < tr, u < tr + pw, u < 2 * tr + pw],
                     [0.0, u / tr, 1.0, 1.0 - (u - tr - pw) / tr], 0.0)


def _bsources(text):
    """B sources of a deck's text: name -> (node, [(t ps, v)], the fields as written)."""
    import re
    out = {}
    for m in re.finditer(r"^B(\S+) (\S+) 0 V = pwl\(TIME,(.*?)\)", text, re.S | re.M):
        vals = [x.strip() for x in m.group(3).replace("\n+", " ").split(",")]
        out[m.group(1)] = (m.group(2), [(float(vals[i].rstrip("p")), float(vals[i + 1]))
                                        for i in range(0, len(vals), 2)], vals)
    return out


def test_breakpoint_free_clocks_are_the_pulse_waves():
    """With tstop the clocks are B sources; sampled between their knots they are the PULSE
    waves of the same timing (every clock, complements included), through the run's end."""
    buf = {c: (20 + 0.123456789 * k) * 1e-12 for k, c in enumerate(decks.CLOCKS)}
    tm = decks.clock_timing(1466.0234567e-12, buf, 24.0497123e-12)
    tstop = 3.2e-9
    pul = _pulses(decks.clock_sources(tm, 0.7))
    bs = _bsources("\n".join(decks.clock_sources(tm, 0.7, tstop)))
    assert sorted(bs) == sorted(pul) == sorted(decks.CLOCKS)
    t = np.linspace(0, tstop * 1e12 + 1.0, 40001)        # ps
    for name, (node, knots, raw) in bs.items():
        assert node == name + "_s"
        assert all(x.endswith("p") and len(x[:-1].split(".")[1]) == 2 for x in raw[0::2])
        kt = np.array([k[0] for k in knots])
        assert np.all(np.diff(kt) > 0) and kt[0] == 0 and kt[-1] > tstop * 1e12
        assert set(k[1] for k in knots) == {0.0, 0.7}
        td, tr, tf, pw, per = (float(x) for x in pul[name])
        want = 0.7 * _pulse_value(t, td, tr, pw, per)
        got = np.interp(t, kt, [k[1] for k in knots])
        assert np.max(np.abs(got - want)) < 1e-9, name
    # a complement rises where its clock falls, to the digit
    for c in ("ck5", "ck2g5", "ck1g25"):
        falls = {k[0] for i, k in enumerate(bs[c][1][1:], 1) if k[1] == 0.7 and
                 i + 1 < len(bs[c][1]) and bs[c][1][i + 1][1] == 0.0}
        rises_b = {k[0] for i, k in enumerate(bs[c + "b"][1][:-1]) if k[1] == 0.0 and
                   bs[c + "b"][1][i + 1][1] == 0.7}
        assert falls & rises_b and (falls - {max(falls)}) <= rises_b


def test_breakpoint_free_driver_has_the_pwl_knots():
    import re
    syms = pam4_symbols(40)
    pwl = driver.netlist(syms)
    bs = _bsources(driver.netlist(syms, no_breaks=True))
    assert sorted(bs) == ["txn", "txp"] and "PWL" not in driver.netlist(syms, no_breaks=True)
    for side in ("txp", "txn"):
        body = pwl[pwl.index("V" + side):]
        body = body[:body.index(")")]
        pairs = re.findall(r"(\d+\.\d\d)p (\S+)", body)
        assert [(float(a), float(b)) for a, b in pairs] == bs[side][1]
        assert bs[side][0] == side + "_s"
    assert "Rtxp txp_s txp 50" in driver.netlist(syms, no_breaks=True)
    with pytest.raises(ValueError):
        driver.netlist(syms, ac=True, no_breaks=True)


def test_boost_ac_control_sets_each_code_and_writes_its_own_file():
    # codes 0..7 in order, each bit of the code on vb0..vb2 (b0 the least), one file a code
    ctrl = decks.boost_ac_control(0.7, "/x/ac_%d.txt", "v(a)-v(b)", 50e6, 32e9)
    assert ctrl[0] == ".control" and ctrl[-1] == ".endc"
    alters = [l for l in ctrl if l.startswith("alter")]
    assert len(alters) == 24
    for code in range(8):
        got = [float(alters[3 * code + j].split("=")[1]) for j in range(3)]
        assert got == [0.7 if (code >> j) & 1 else 0.0 for j in range(3)]
    writes = [l for l in ctrl if l.startswith("wrdata")]
    assert writes[6] == "wrdata /x/ac_6.txt real(v(a)-v(b)) imag(v(a)-v(b))"
    assert all("ac lin 640 5e+07 3.2e+10" == l for l in ctrl if l.startswith("ac "))


def test_static_sources_and_front_sources():
    L = decks.static_sources(0.7, {"b0": 1, "b1": 0})
    assert L == ["Vb0 b0_s 0 0.7", "Rb0 b0_s b0 1k", "Vb1 b1_s 0 0", "Rb1 b1_s b1 1k"]
    env = type("E", (), {"vdd": 0.7})()
    F = decks.front_sources(env, [0, 3, 1, 2])
    assert F[0] == driver.netlist([0, 3, 1, 2], "txp", "txn")
    assert F[1] == "Xch txp txn padp padn 0 channel" and "Iref 0 iref 20u" in F
    # the transient's driver without breakpoints differs from the plain one
    assert decks.front_sources(env, [0, 3, 1, 2], no_breaks=True)[0] != F[0]


def test_boost_ac_control_runs_only_the_codes_asked_for():
    # the lane bench runs the trained code's ac alone (docs/sweeps/lane_boost_ac_one_code.txt)
    ctrl = decks.boost_ac_control(0.7, "/x/ac_%d.txt", "v(a)-v(b)", 50e6, 32e9, codes=[5])
    alters = [l for l in ctrl if l.startswith("alter")]
    assert [float(a.split("=")[1]) for a in alters] == [0.7, 0.0, 0.7]
    assert [l for l in ctrl if l.startswith("wrdata")] == ["wrdata /x/ac_5.txt real(v(a)-v(b)) imag(v(a)-v(b))"]
    assert len([l for l in ctrl if l.startswith("ac ")]) == 1
    assert decks.boost_ac_control(0.7, "/x/ac_%d.txt", "v(a)", 50e6, 32e9) == \
        decks.boost_ac_control(0.7, "/x/ac_%d.txt", "v(a)", 50e6, 32e9, codes=range(8))


@pytest.mark.parametrize("codes", [[], [8], [-1], [3, 9]])
def test_boost_design_refuses_codes_outside_0_to_7(codes):
    with pytest.raises(ValueError):
        lanerun.boost_design(None, [0, 1, 2, 3], codes=codes)


def test_the_lane_runs_the_trained_codes_ac_alone():
    import argparse
    from notar import lane
    ap = argparse.ArgumentParser()
    lane.add_arguments(ap)
    assert ap.parse_args([]).design_codes == []
    assert ap.parse_args(["--design-codes", "0", "7"]).design_codes == [0, 7]
    src = open(lane.__file__).read()
    assert "boost_design(env, driver.symbols(4), codes=[boost] + list(args.design_codes))" in src
