"""scripts/lane_compare.py: the slicer-hold disturbance and the figures reader."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import lane_compare as lc  # noqa: E402

VDD = 0.7


def _clock(t, period=100e-12):
    """0..vdd square wave, high in the first half of each period (sharp edges)."""
    return np.where((t % period) < period / 2, VDD, 0.0)


def _q_with_dips(t, levels, dips, period=100e-12):
    """q at levels[k] in period k; in the low half of period k a dip of dips[k] volts
    (towards the other rail) 30 ps after the clock's fall, 4 ps wide."""
    q = np.empty_like(t)
    for i, x in enumerate(t):
        k = int(x // period)
        lv = levels[k] * VDD
        ph = x - k * period - period / 2
        dv = dips[k] if abs(ph - 30e-12) < 2e-12 else 0.0
        q[i] = lv - dv if levels[k] else lv + dv
    return q


def test_hold_disturbance_finds_the_worst_dip_of_each_state():
    t = np.arange(0, 800e-12, 0.25e-12)
    levels = [1, 1, 0, 0, 1, 0, 1, 0]
    dips = [0.05, 0.15, 0.02, 0.12, 0.0, 0.01, 0.0, 0.0]
    hi, thi, lo, tlo = lc.hold_disturbance(t, _clock(t), _q_with_dips(t, levels, dips), VDD)
    assert hi == pytest.approx(VDD - 0.15, abs=1e-9)       # period 1, not period 0's 0.05
    assert thi == pytest.approx(180e-12, abs=2.1e-12)
    assert lo == pytest.approx(0.12, abs=1e-9)             # period 3
    assert tlo == pytest.approx(380e-12, abs=2.1e-12)


def test_hold_disturbance_picks_the_worst_in_either_order():
    t = np.arange(0, 800e-12, 0.25e-12)
    levels = [1, 1, 0, 0, 1, 0, 1, 0]
    a = lc.hold_disturbance(t, _clock(t), _q_with_dips(t, levels, [0.15, 0.05, .12, .02, 0, 0, 0, 0]), VDD)
    b = lc.hold_disturbance(t, _clock(t), _q_with_dips(t, levels, [0.05, 0.15, .02, .12, 0, 0, 0, 0]), VDD)
    assert a[0] == pytest.approx(b[0]) and a[2] == pytest.approx(b[2])


def test_hold_disturbance_ignores_the_evaluation_half():
    t = np.arange(0, 400e-12, 0.25e-12)
    q = np.where((t % 100e-12) < 10e-12, 0.3, VDD)        # a dip while ck is high only
    hi, _, lo, _ = lc.hold_disturbance(t, _clock(t), q, VDD)
    assert hi == pytest.approx(VDD) and lo is None


def test_hold_disturbance_refuses_bad_input():
    t = np.arange(0, 400e-12, 1e-12)
    with pytest.raises(ValueError):
        lc.hold_disturbance(t, _clock(t)[:-1], np.zeros(t.size), VDD)
    with pytest.raises(ValueError):
        lc.hold_disturbance(t, np.zeros(t.size), np.zeros(t.size), VDD)   # no clock edges
    with pytest.raises(ValueError):
        lc.hold_disturbance(t, _clock(t), np.zeros(t.size), VDD, t_from=1e-9)


def test_read_figures(tmp_path):
    p = tmp_path / "command.log"
    p.write_text("# note\nsymbol_errors = 0\neye_height_mv = 84.5\nnot a figure = x\n")
    assert lc.read_figures(str(p)) == {"symbol_errors": 0.0, "eye_height_mv": 84.5}
    q = tmp_path / "empty.log"
    q.write_text("nothing here\n")
    with pytest.raises(ValueError):
        lc.read_figures(str(q))
