"""Tests of the model's margin scan calculation (scripts/model_margin_scan.py)."""
import importlib.util
import os

import pytest

spec = importlib.util.spec_from_file_location(
    "model_margin_scan", os.path.join(os.path.dirname(__file__), "..", "scripts", "model_margin_scan.py"))
mms = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mms)


def test_flat_eye_loses_two_q_noise_sigmas():
    m = mms.margin_curve([0, 1, 2], [40.0, 40.0, 40.0], noise_mv=1.0, jitter_ps=0.0, q=7)
    assert m == pytest.approx([26.0, 26.0, 26.0])


def test_jitter_takes_the_worst_neighbour_either_side():
    t = [0, 1, 2, 3, 4]
    # a dip early, then a dip late: both orders of the worse side
    a = mms.margin_curve(t, [10, 30, 30, 30, 20], noise_mv=0.0, jitter_ps=1.0, q=1)
    assert a == pytest.approx([10, 10, 30, 20, 20])
    b = mms.margin_curve(t, [20, 30, 30, 30, 10], noise_mv=0.0, jitter_ps=1.0, q=1)
    assert b == pytest.approx([20, 20, 30, 10, 10])


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        mms.margin_curve([0, 1], [1.0], 1.0, 1.0)
    with pytest.raises(ValueError):
        mms.margin_curve([1, 0], [1.0, 2.0], 1.0, 1.0)
    with pytest.raises(ValueError):
        mms.margin_curve([0, 1], [1.0, 2.0], -1.0, 1.0)
    with pytest.raises(ValueError):
        mms.parse_figures("eye0_height_mv = 3\ngarbage", ["eye0_height_mv", "eye1_height_mv"])
