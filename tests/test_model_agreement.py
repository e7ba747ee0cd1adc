"""model_eye_error (notar/lane.py): the lane's model_eye_error_pct, the largest difference of a
model eye height from the transistors' eye of the same index, as a share of the transistors'."""
import math
import os
import subprocess

import pytest

from notar import model_bench
from notar.lane import model_eye_error


def test_known_answer():
    # transistors 40, 50, 80 mV; model 44 (10 %), 45 (10 %), 60 (25 %): the upper eye, 25 %
    pct, j = model_eye_error([44.0, 45.0, 60.0], [40.0, 50.0, 80.0])
    assert pct == pytest.approx(25.0, abs=1e-9)
    assert j == 2


def test_share_is_of_the_transistors_height_not_the_models():
    # 30 against 20 mV: 50 % of the transistors' 20 (33 % of the model's 30 would be wrong)
    pct, j = model_eye_error([30.0, 20.0, 20.0], [20.0, 20.0, 20.0])
    assert pct == pytest.approx(50.0)
    assert j == 0
    # a model eye smaller by the same 10 mV: also 50 % (the difference's sign does not matter)
    pct, _ = model_eye_error([10.0, 20.0, 20.0], [20.0, 20.0, 20.0])
    assert pct == pytest.approx(50.0)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 0, 2), (2, 0, 1)])
def test_the_worst_eye_is_picked_in_any_order(order):
    lane = [50.0, 60.0, 70.0]
    model = [50.0 * 1.05, 60.0 * 0.70, 70.0 * 1.20]    # 5, 30, 20 %: the worst is 30 %
    m = [model[i] for i in order]
    t = [lane[i] for i in order]
    pct, j = model_eye_error(m, t)
    assert pct == pytest.approx(30.0)
    assert order[j] == 1


def test_two_unequal_errors_both_ways():
    assert model_eye_error([11.0, 30.0, 30.0], [10.0, 20.0, 30.0])[0] == pytest.approx(50.0)
    assert model_eye_error([15.0, 22.0, 30.0], [10.0, 20.0, 30.0])[0] == pytest.approx(50.0)
    assert model_eye_error([15.0, 22.0, 30.0], [10.0, 20.0, 30.0])[1] == 0
    assert model_eye_error([11.0, 30.0, 30.0], [10.0, 20.0, 30.0])[1] == 1


def test_agreement_gives_zero():
    pct, _ = model_eye_error([40.0, 50.0, 60.0], [40.0, 50.0, 60.0])
    assert pct == 0.0


@pytest.mark.parametrize("model,lane", [
    (None, [1.0, 2.0, 3.0]),
    ([1.0, 2.0, 3.0], None),
    ([1.0, 2.0], [1.0, 2.0, 3.0]),                 # two eyes: PAM4 has three
    ([1.0, 2.0, 3.0], [1.0, 2.0, 3.0, 4.0]),
    ([1.0, math.nan, 3.0], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, 3.0], [1.0, math.inf, 3.0]),
    ([1.0, 2.0, 3.0], [1.0, 0.0, 3.0]),            # a closed transistor eye: no share to take
    ([1.0, 2.0, 3.0], [1.0, -5.0, 3.0]),
    (["x", 2.0, 3.0], [1.0, 2.0, 3.0]),
])
def test_missing_or_garbled_input_fails(model, lane):
    with pytest.raises((ValueError, TypeError)):
        model_eye_error(model, lane)


# ------------------------------------------------------------------ the model's eyes at one instant

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(scope="module")
def flat(tmp_path_factory):
    """The model's flat case (model/test_model.cpp --write-flat): no loss, no boost, 300 mVppd
    with 25 ps ramps, so each eye is 100 mV wherever the symbol is settled and -100 mV at the
    symbol boundary (the two neighbours' average)."""
    b = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    assert b.returncode == 0, "make model failed:\n" + b.stdout + b.stderr
    d = tmp_path_factory.mktemp("flat")
    p = subprocess.run([os.path.join(ROOT, "build/model/test_model"), "--write-flat", str(d)])
    assert p.returncode == 0
    return str(d / "params_flat.txt"), str(d / "channel_flat.txt")


class _Env:
    root = ROOT


def test_model_eyes_at_one_instant_known_answer(flat):
    params, channel = flat
    mid = model_bench.model_eyes_at(_Env, params, channel, 3, 50.0)
    assert mid == pytest.approx([100.0, 100.0, 100.0], abs=0.1)
    edge = model_bench.model_eyes_at(_Env, params, channel, 3, 100.0)
    assert edge == pytest.approx([-100.0, -100.0, -100.0], abs=0.5)


@pytest.mark.parametrize("boost,t_ps", [(8, 50.0), (-1, 50.0), (3, -5.0), (3, 0.0)])
def test_model_eyes_at_refuses_a_bad_code_or_instant(flat, boost, t_ps):
    params, channel = flat
    with pytest.raises(RuntimeError):
        model_bench.model_eyes_at(_Env, params, channel, boost, t_ps)


def test_model_eyes_at_refuses_a_missing_parameter_file(flat, tmp_path):
    _, channel = flat
    with pytest.raises(RuntimeError):
        model_bench.model_eyes_at(_Env, str(tmp_path / "none.txt"), channel, 3, 50.0)
