"""PRBS7 PAM4 source: first bits and symbols by the recurrence, period, Gray mapping."""
import pytest

from notar.prbs import prbs7_bits, pam4_symbols, GRAY_TO_LEVEL, level_value


def test_first_bits_follow_the_recurrence():
    # From state 1111111 the register shifts out seven ones, then a[n] = a[n-7] ^ a[n-6]:
    # a7..a12 = 1^1 = 0, a13 = a6 ^ a7 = 1, a14 = a7 ^ a8 = 0 ... (worked by hand).
    assert prbs7_bits(16) == [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 0]


def test_recurrence_holds_everywhere():
    a = prbs7_bits(600)
    assert all(a[n] == a[n - 7] ^ a[n - 6] for n in range(7, 600))


def test_bit_period_is_127_with_64_ones():
    a = prbs7_bits(400)
    assert all(a[i] == a[i + 127] for i in range(400 - 127))
    assert not any(all(a[i] == a[i + p] for i in range(200)) for p in range(1, 127))
    assert sum(a[:127]) == 64


def test_first_symbols_gray_mapped():
    # bit pairs 11 11 11 10 00 00 01 00 -> levels 2 2 2 3 0 0 1 0
    assert pam4_symbols(8) == [2, 2, 2, 3, 0, 0, 1, 0]


def test_symbol_period_is_127():
    s = pam4_symbols(400)
    assert all(s[i] == s[i + 127] for i in range(400 - 127))
    assert not any(all(s[i] == s[i + p] for i in range(250)) for p in range(1, 127))


def test_gray_neighbours_differ_in_one_bit():
    inv = {v: k for k, v in GRAY_TO_LEVEL.items()}
    for j in range(3):
        a, b = inv[j], inv[j + 1]
        assert (a[0] != b[0]) + (a[1] != b[1]) == 1


def test_levels_and_bad_input():
    assert [level_value(i) for i in range(4)] == pytest.approx([-1, -1 / 3, 1 / 3, 1])
    with pytest.raises(ValueError):
        level_value(4)
    with pytest.raises(ValueError):
        prbs7_bits(10, seed=0)
