"""Lane measurements on signals with known answers."""
import numpy as np
import pytest

from notar import measure as m
from notar.prbs import pam4_symbols

UI = 100e-12


def pam4_wave(symbols, levels, tr, delay=0.0, dt=0.25e-12, post=0.0):
    """Piecewise-linear PAM4 waveform: symbol k flat at its level about delay + k UI,
    linear transitions of full duration tr centred on the boundaries, optional post-cursor."""
    vals = np.array([levels[s] for s in symbols], float)
    if post:
        vals = vals + post * np.concatenate(([0.0], vals[:-1]))
    t = np.arange(-UI, len(symbols) * UI + delay, dt)
    # knots: flat segments and ramps
    kt, kv = [], []
    for k, x in enumerate(vals):
        c = delay + k * UI
        kt += [c - UI / 2 + tr / 2, c + UI / 2 - tr / 2]
        kv += [x, x]
    v = np.interp(t, kt, kv)
    return t, v


def eyes_of(t, v, syms, delay_search=(0, UI)):
    k0, k1 = 10, len(syms) - 10
    d = m.symbol_timing(t, v, syms, UI, k0, k1, delay_search)
    ph, h = m.eye_profiles(t, v, syms, UI, d, k0, k1, nphase=200)
    return d, m.eye_metrics(ph, h, UI)


def test_eye_of_clean_pam4_has_known_height_and_width():
    syms = pam4_symbols(300)
    levels = [-0.3, -0.1, 0.1, 0.3]          # 200 mV between neighbours
    t, v = pam4_wave(syms, levels, tr=40e-12, delay=37e-12)
    d, eyes = eyes_of(t, v, syms)
    assert d == pytest.approx(37e-12, abs=1.5e-12)
    for e in eyes:
        assert e["height"] == pytest.approx(0.200, abs=0.002)
        # linear ramps of tr between any levels close the eye tr/4 inside each boundary
        assert e["width"] == pytest.approx(1 - 40e-12 / 2 / UI, abs=0.02)


def test_eye_width_follows_the_edge_time():
    syms = pam4_symbols(300)
    levels = [-0.3, -0.1, 0.1, 0.3]
    t, v = pam4_wave(syms, levels, tr=80e-12, delay=0.0)
    _, eyes = eyes_of(t, v, syms, delay_search=(-UI / 2, UI / 2))
    for e in eyes:
        assert e["width"] == pytest.approx(0.6, abs=0.02)


def test_post_cursor_closes_the_eye_by_the_known_amount():
    syms = pam4_symbols(300)
    A = 0.3
    levels = [-A, -A / 3, A / 3, A]
    t, v = pam4_wave(syms, levels, tr=20e-12, post=0.1)
    _, eyes = eyes_of(t, v, syms, delay_search=(-UI / 2, UI / 2))
    # each eye: spacing 2A/3 less 2 * 0.1 * A (worst neighbour swing)
    for e in eyes:
        assert e["height"] == pytest.approx(2 * A / 3 - 0.2 * A, abs=0.003)


def test_inverted_signal_is_not_timed():
    syms = pam4_symbols(200)
    t, v = pam4_wave(syms, [-0.3, -0.1, 0.1, 0.3], tr=30e-12)
    with pytest.raises(ValueError):
        m.symbol_timing(t, -v, syms, UI, 10, 190, (0, 5e-12))


@pytest.mark.parametrize("small", [0, 2])
def test_worst_of_three_unequal_eyes_both_orders(small):
    syms = pam4_symbols(300)
    # compress one outer eye: the gap next to it is 100 mV instead of 200 mV
    levels = [-0.3, -0.1, 0.1, 0.3]
    if small == 2:
        levels[3] = 0.2
    else:
        levels[0] = -0.2
    t, v = pam4_wave(syms, levels, tr=40e-12)
    _, eyes = eyes_of(t, v, syms, delay_search=(-UI / 2, UI / 2))
    w = m.worst_eye(eyes)
    assert w["height_eye"] == small
    assert w["height"] == pytest.approx(0.100, abs=0.002)


def test_worst_eye_picks_smallest_in_both_orders():
    a = [{"height": 0.05, "width": 0.6}, {"height": 0.08, "width": 0.4}, {"height": 0.07, "width": 0.5}]
    w = m.worst_eye(a)
    assert (w["height"], w["height_eye"], w["width"], w["width_eye"]) == (0.05, 0, 0.4, 1)
    w = m.worst_eye(a[::-1])
    assert (w["height"], w["height_eye"], w["width"], w["width_eye"]) == (0.05, 2, 0.4, 1)
    with pytest.raises(ValueError):
        m.worst_eye(a[:2])


def test_closed_eye_reads_negative_height_and_zero_width():
    syms = pam4_symbols(300)
    t, v = pam4_wave(syms, [-0.3, -0.1, 0.1, 0.3], tr=20e-12, post=0.5)
    _, eyes = eyes_of(t, v, syms, delay_search=(-UI / 2, UI / 2))
    assert all(e["height"] < 0 and e["width"] == 0 for e in eyes)


def test_level_medians():
    syms = pam4_symbols(200)
    t, v = pam4_wave(syms, [-0.3, -0.1, 0.12, 0.31], tr=30e-12)
    med = m.level_medians(t, v, syms, UI, 0.0, 10, 190)
    assert med == pytest.approx([-0.3, -0.1, 0.12, 0.31], abs=1e-6)


def test_thermometer_every_code():
    table = {}
    for hi in (0, 1):
        for mid in (0, 1):
            for lo in (0, 1):
                table[(hi, mid, lo)] = m.thermometer(hi, mid, lo)
    assert table[(0, 0, 0)] == (0, True)
    assert table[(0, 0, 1)] == (1, True)
    assert table[(0, 1, 1)] == (2, True)
    assert table[(1, 1, 1)] == (3, True)
    for code in [(0, 1, 0), (1, 0, 0), (1, 0, 1), (1, 1, 0)]:
        assert table[code][1] is False
    with pytest.raises(ValueError):
        m.thermometer(2, 0, 0)


def test_align_finds_latency_and_counts_planted_errors():
    tx = pam4_symbols(400)
    L = 13
    rx = [0] * L + tx[:300]
    for k in (50, 120, 200):
        rx[k] = (rx[k] + 1) % 4
    off, err, n = m.align(rx, tx, range(-40, 40), first_tx=20, min_compared=127)
    assert (off, err) == (-13, 3)
    assert n == len(rx) - L - 20


def test_align_when_the_first_received_symbol_is_a_later_one():
    tx = pam4_symbols(400)
    rx = tx[37:250]
    rx[100] = (rx[100] + 2) % 4
    off, err, n = m.align(rx, tx, range(-10, 60), first_tx=24, min_compared=127)
    assert (off, err, n) == (37, 1, len(rx))


def test_align_with_no_errors_and_zero_latency():
    tx = pam4_symbols(300)
    assert m.align(tx[:200], tx, range(0, 20)) == (0, 0, 200)


def test_align_constant_stream_is_all_wrong():
    tx = pam4_symbols(300)
    off, err, n = m.align([1] * 200, tx, range(-50, 50), min_compared=127)
    assert err > n // 2


def test_align_refuses_too_short_an_overlap():
    tx = pam4_symbols(300)
    with pytest.raises(ValueError):
        m.align(tx[:100], tx, range(0, 5), min_compared=127)


def test_best_phase_of_three_eyes():
    ph = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    h = np.array([[1, 3, 5, 4, 1], [2, 4, 3, 5, 2], [5, 5, 5, 5, 5]], float)
    # min over eyes per phase: 1 3 3 4 1 -> best at phase 1.0, height 4
    assert m.best_phase(ph, h) == (1.0, 4.0)
    assert m.best_phase(ph, h[::-1]) == (1.0, 4.0)


def test_digital_sampling_and_quiet_phase():
    t = np.linspace(0, 8e-9, 8001)
    v = np.where(np.mod(t, 1.6e-9) < 0.8e-9, 0.7, 0.0)
    bits, marg = m.sample_digital(t, v, [0.4e-9, 1.2e-9, 2.0e-9], 0.7)
    assert list(bits) == [1, 0, 1] and marg == 0
    tr = m.transitions(t, v, 0.35)
    assert tr[0] == pytest.approx(0.8e-9, abs=2e-12)
    # transitions at 0 and 800 ps of an 800 ps period: farthest phase is mid-way, 400 ps
    assert m.quiet_phase(tr, 0.8e-9) == pytest.approx(0.4e-9, abs=0.8e-9 / 64)
    assert m.quiet_phase([0.1e-9, 0.9e-9], 0.8e-9) == pytest.approx(0.5e-9, abs=0.8e-9 / 64)


def test_energy_from_known_current():
    t = np.linspace(0, 10e-9, 1001)
    i = -1e-3 + 0.5e-3 * np.sin(2 * np.pi * 1e9 * t)   # delivers 1 mA on average
    e = m.energy_per_bit(t, i, 0.7, 0.0, 10e-9, 200)
    assert e == pytest.approx(0.7 * 1e-3 * 10e-9 / 200, rel=1e-3)  # 35 fJ
    e2 = m.energy_per_bit(t, i, 0.7, 0.0, 5e-9, 100)
    assert e2 == pytest.approx(35e-15, rel=1e-3)


def test_energy_rejects_absorbing_supply_and_bad_window():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        m.energy_per_bit(t, np.full(101, 1e-3), 0.7, 0, 1e-9, 20)
    with pytest.raises(ValueError):
        m.energy_per_bit(t, np.full(101, -1e-3), 0.7, 0, 2e-9, 20)
    with pytest.raises(ValueError):
        m.energy_per_bit(t, np.full(101, -1e-3), 0.7, 0, 1e-9, 0)


def _grid():
    f = np.arange(1, 1601) * 25e6          # 25 MHz to 40 GHz
    return f


def test_pulse_eye_of_a_flat_response():
    f = _grid()
    t, y = m.pulse_response(f, np.ones(f.size), UI, 0.5, 25e-12)
    eye, cur, tc = m.peak_distortion_eye(t, y, UI)
    assert cur == pytest.approx(0.5, abs=0.005)        # the trapezoid's top
    assert eye == pytest.approx(2 / 3 * 0.5, abs=0.01)
    assert 12.5e-12 <= tc <= 87.5e-12                  # within the flat top


def test_pulse_eye_with_a_known_post_cursor_and_delay():
    f = _grid()
    tau = 230e-12
    h = (1 + 0.2 * np.exp(-2j * np.pi * f * UI)) * np.exp(-2j * np.pi * f * tau)
    t, y = m.pulse_response(f, h, UI, 0.5, 25e-12)
    eye, cur, tc = m.peak_distortion_eye(t, y, UI)
    assert cur == pytest.approx(0.5, abs=0.01)         # ringing of the 40 GHz cut
    assert eye == pytest.approx(2 / 3 * 0.5 - 2 * 0.1, abs=0.01)
    assert tau + 12.5e-12 <= tc <= tau + 87.5e-12      # within the flat top


def test_pulse_eye_on_the_lane_grid():
    f = np.arange(1, 641) * 50e6           # 50 MHz to 32 GHz, as the lane bench runs it
    t, y = m.pulse_response(f, np.exp(-2j * np.pi * f * 123e-12), UI, 0.5, 25e-12)
    eye, cur, tc = m.peak_distortion_eye(t, y, UI)
    assert cur == pytest.approx(0.5, abs=0.01)
    assert 123e-12 + 12.5e-12 <= tc <= 123e-12 + 87.5e-12


def test_pulse_response_rejects_a_bad_grid():
    f = np.linspace(0, 40e9, 1601)      # starts at DC, not at one step
    with pytest.raises(ValueError):
        m.pulse_response(f, np.ones(f.size), UI, 0.5, 25e-12)
    with pytest.raises(ValueError):
        m.pulse_response(f[1:10], np.ones(9), UI, 0.5, 25e-12)


def test_eye_centre_is_the_middle_of_the_open_run():
    ph = np.arange(-5, 6) * 1.0
    # smallest eye opens from -2 to 4 (highest at -1): centre 1.0, not the highest phase
    h = np.array([[-1, -1, -1, 5, 6, 4, 3, 2, 1, 0.5, -1],
                  [9, 9, 9, 9, 9, 9, 9, 9, 9, 9, 9]], float)
    assert m.eye_centre(ph, h) == (1.0, -2.0, 4.0)
    assert m.eye_centre(ph, h[::-1]) == (1.0, -2.0, 4.0)
    # mirrored: opens from -4 to 2, centre -1.0
    assert m.eye_centre(ph, h[:, ::-1]) == (-1.0, -4.0, 2.0)
    with pytest.raises(ValueError):
        m.eye_centre(ph, -np.abs(h))


def test_peak_distortion_profile_centre_of_a_known_pulse():
    f = _grid()
    tau = 230e-12
    h = (1 + 0.2 * np.exp(-2j * np.pi * f * UI)) * np.exp(-2j * np.pi * f * tau)
    t, y = m.pulse_response(f, h, UI, 0.5, 25e-12)
    ts, eyes, curs = m.peak_distortion_profile(t, y, UI)
    assert np.all(np.diff(ts) > 0)
    c, a, b = m.eye_centre(ts, eyes)
    # the flat top runs from tau + 12.5 ps to tau + 87.5 ps: centred on tau + UI / 2
    assert c == pytest.approx(tau + UI / 2, abs=2e-12)
    assert b - a == pytest.approx(75e-12, abs=6e-12)
