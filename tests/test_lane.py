"""The lane bench's own arithmetic: DAC codes, clock placement, demux decoding, energy groups."""
import numpy as np
import pytest

from notar import lane, driver
from notar.prbs import pam4_symbols

UI = lane.UI


def test_dac_code_follows_the_law_and_clips():
    assert lane.dac_code(-127) == 0
    assert lane.dac_code(127) == 127
    assert lane.dac_code(1.0) == 64 and lane.dac_code(-1.0) == 63
    assert lane.dac_code(100.0) == 114          # (2 * 114 - 127) = 101 mV, nearest
    assert lane.dac_code(-500) == 0 and lane.dac_code(500) == 127
    assert lane.code_bits(5, 3) == [1, 0, 1]
    assert lane.code_bits(64, 7) == [0, 0, 0, 0, 0, 0, 1]


def test_clock_timing_places_each_clock_as_the_demux_needs():
    buf = {c: 20e-12 for c in lane.CLOCKS}
    buf["ck5"] = 25e-12
    tm = lane.clock_timing(300e-12, buf, 30e-12)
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
    rx, times, marginal, bubbles = lane.decode_demux(d, 0.7, 1.6e-9, 20e-9)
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
    rx, times, marginal, bubbles = lane.decode_demux(d, 0.7, 1.6e-9, 20e-9)
    assert bubbles == 1


def test_energy_groups_add_from_each_sense_source():
    t = np.linspace(0, 10e-9, 2001)
    d = {"time": t}
    for k, g in enumerate(lane.GROUPS + [lane.BIAS_SOURCE]):
        # sense source from vdd to the group's rail: a group drawing 1, 2, 3 ... mA
        d["i_" + g] = np.full(t.size, (k + 1) * 1e-3)
    e = lane.energy(d, 0.7, 2e-9, 10e-9)
    bits = 2 * 8e-9 / UI
    for k, g in enumerate(lane.GROUPS + [lane.BIAS_SOURCE]):
        assert e[g] == pytest.approx(0.7 * (k + 1) * 1e-3 * 8e-9 / bits, rel=1e-6)
    d["i_ck"] = -d["i_ck"]                       # a rail feeding current back: refused
    with pytest.raises(ValueError):
        lane.energy(d, 0.7, 2e-9, 10e-9)


def test_driver_levels_and_edges():
    assert driver.load_levels() == pytest.approx([-0.25, -0.25 / 3, 0.25 / 3, 0.25])
    pts = driver.pwl_points([0, 3, 3], 1.0)
    # first boundary at 1 UI: a ramp of 25 ps (15 ps from 20 to 80 %) centred on it
    assert pts[1] == pytest.approx((UI - 12.5e-12, -0.25))
    assert pts[2] == pytest.approx((UI + 12.5e-12, 0.25))
    assert driver.RAMP * 0.6 == pytest.approx(15e-12)
    net = driver.netlist([0, 1, 2, 3])
    assert "Rtxp txp_s txp 50" in net and "Ctxp txp 0 1.5e-13" in net
