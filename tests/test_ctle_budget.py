"""The CTLE budget's arithmetic: pulse sampling, the stream's outer medians, the reach margin
and the choice of codes."""
import types

import numpy as np
import pytest

from notar import ctle_budget as cb
from notar.prbs import pam4_symbols
from notar.spice import SpiceError

UI = cb.UI


def _pulse(cursor, post1=0.0, pre1=0.0, n=4096, dt=UI / 32, t_c=40 * UI):
    """A record holding rectangular samples: value `cursor` within a quarter UI of t_c, post1
    one UI later, pre1 one UI earlier, zero elsewhere."""
    t = np.arange(n) * dt
    y = np.zeros(n)
    for off, v in ((0, cursor), (1, post1), (-1, pre1)):
        y[np.abs(t - (t_c + off * UI)) <= UI / 4] = v
    return t, y, t_c


def test_sampled_pulse_finds_the_cursor_and_its_neighbours():
    t, y, t_c = _pulse(0.1, post1=0.02, pre1=-0.01)
    h = cb.sampled_pulse(t, y, t_c, UI, pre=8, post=100)
    assert h.size == 109
    assert h[8] == pytest.approx(0.1)
    assert h[9] == pytest.approx(0.02)      # one UI after: post-cursor, not pre-cursor
    assert h[7] == pytest.approx(-0.01)
    assert np.allclose(np.delete(h, [7, 8, 9]), 0.0)


def test_sampled_pulse_refuses_a_short_record():
    t, y, t_c = _pulse(0.1, n=512)          # 16 UI of record
    with pytest.raises(ValueError):
        cb.sampled_pulse(t, y, t_c, UI, pre=8, post=100)
    with pytest.raises(ValueError):
        cb.sampled_pulse(t[:10], y[:9], t_c, UI)


def test_outer_medians_of_a_clean_pulse_are_its_cursor():
    syms = pam4_symbols(600)
    h = np.zeros(cb.PRE + 1 + 20)
    h[cb.PRE] = 0.09
    x, lv = cb.stream_samples(h, syms)
    hi, lo = cb.outer_medians(x, lv)
    assert hi == pytest.approx(0.09) and lo == pytest.approx(-0.09)
    # twice the pulse, twice the medians (a factor of 2 shows)
    hi2, lo2 = cb.outer_medians(*cb.stream_samples(2 * h, syms))
    assert hi2 == pytest.approx(0.18) and lo2 == pytest.approx(-0.18)


def test_stream_samples_adds_the_later_cursors_of_earlier_symbols():
    syms = [3, 0, 0, 0] * 100               # outer +1 then three -1
    h = np.zeros(cb.PRE + 1 + 3)
    h[cb.PRE] = 0.1
    h[cb.PRE + 1] = 0.02                    # first post-cursor: the previous symbol's
    x, lv = cb.stream_samples(h, syms)
    # a level-3 symbol follows a level-0 one: 0.1 - 0.02; a level-0 one after the 3: -0.1 + 0.02
    assert np.allclose(x[lv == 3], 0.08)
    first_zero = [k for k in range(1, lv.size) if lv[k] == 0 and lv[k - 1] == 3]
    assert np.allclose(x[first_zero], -0.08)
    # with the cursor negated (a swapped sign) the upper level is not above the lower one
    with pytest.raises(ValueError):
        cb.outer_medians(*cb.stream_samples(-h, syms))


def test_stream_samples_and_medians_refuse_bad_input():
    h = np.zeros(cb.PRE + 1 + 20)
    h[cb.PRE] = 0.1
    with pytest.raises(ValueError):
        cb.stream_samples(h, pam4_symbols(40))          # too few symbols
    with pytest.raises(ValueError):
        cb.stream_samples(h, pam4_symbols(600), pre=len(h))
    with pytest.raises(ValueError):
        cb.outer_medians([0.1, -0.1, 0.05], [3, 0])      # lengths differ
    with pytest.raises(ValueError):
        cb.outer_medians([0.1, 0.03, -0.03], [3, 2, 1])  # no lower outer level


def test_reach_margin_takes_the_farther_outer_level_in_either_order():
    assert cb.reach_margin_mv(80.0, -90.0, 8.5) == pytest.approx(127 - 90 - 25.5)
    assert cb.reach_margin_mv(90.0, -80.0, 8.5) == pytest.approx(127 - 90 - 25.5)
    assert cb.reach_margin_mv(45.0, -45.0, 8.5) == pytest.approx(127 - 45 - 25.5)
    assert cb.reach_margin_mv(150.0, -150.0, 0.0) == pytest.approx(-23.0)
    with pytest.raises(ValueError):
        cb.reach_margin_mv(80.0, -80.0, -1.0)


def test_budget_codes_and_best_code():
    assert cb.budget_codes(4) == [2, 3, 4, 5, 6]
    assert cb.budget_codes(0) == [0, 1, 2]
    assert cb.budget_codes(7) == [5, 6, 7]
    with pytest.raises(ValueError):
        cb.budget_codes(8)
    r = [{"eye": -0.01}] + [{"t_cursor": 0.0, "eye_at_centre": e} for e in (0.02, 0.03, 0.04)]
    assert cb.best_code(r) == 3
    assert cb.best_code([r[0]] + r[1:][::-1]) == 1      # the same eyes in the other order
    with pytest.raises(ValueError):
        cb.best_code([{"eye": -0.01}, {"eye": -0.02}])


def test_code_levels_fails_on_a_missing_ac_file(tmp_path):
    env = types.SimpleNamespace(dir=str(tmp_path))
    with pytest.raises(SpiceError):
        cb.code_levels(env, [{"t_cursor": 0.0, "eye_at_centre": 0.03}], pam4_symbols(600))


def test_table_lists_the_codes_within_two_of_the_best():
    res = [{"t_cursor": 0.0, "eye_at_centre": 0.03 + 0.001 * c} for c in range(8)]
    lv = [(0.07 + 0.005 * c, -0.07 - 0.005 * c) for c in range(8)]
    txt = cb.table("ss", res, lv, 3, 8.5, "test")
    rows = [ln for ln in txt.splitlines() if ln.startswith("| ") and ln[2].isdigit()]
    assert [int(ln.split()[1]) for ln in rows] == [1, 2, 3, 4, 5]
    assert "3 (best)" in txt
    # code 5: 95 mV outer, + 25.5 = 120.5, margin 6.5
    assert "| 5 | 35.0 | 95.0 / -95.0 | 120.5 | 127 | 6.5 |" in txt


def test_cli_outside_signoff_stops_with_the_missing_variables(monkeypatch, capsys):
    # the command line's own wiring (its Env and its run): outside signoff it must stop on the
    # missing variables, not on a name that the module lacks
    from notar import ctle_budget, env
    for k in env.NEEDED:
        monkeypatch.delenv(k, raising=False)
    with pytest.raises(env.EnvError) as e:
        ctle_budget.cli([])
    assert "SIGNOFF_HEADER" in str(e.value)
