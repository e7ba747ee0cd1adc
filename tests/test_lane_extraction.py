"""The lane bench's model extraction leaves out the supply and temperature ends
(notar/lane.py, step 0): every model step the lane runs gives the same figures with the
ends' sensitivities as without them, and the bench asks for no ends unless told."""
import argparse
import os
import re
import subprocess

import pytest

from notar import lane

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = os.path.join(ROOT, "model", "params_tt.txt")
CHANNEL = os.path.join(ROOT, "model", "channel_s21.txt")
EXE = os.path.join(ROOT, "build", "model", "notar_model")


@pytest.fixture(scope="module")
def variants(tmp_path_factory):
    """model/params_tt.txt with every sensitivity (_per_v, _per_c) set to 0, and with each
    multiplied by 1000."""
    b = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    assert b.returncode == 0, "make model failed:\n" + b.stdout + b.stderr
    with open(PARAMS) as f:
        text = f.read()
    d = tmp_path_factory.mktemp("ends")
    line = re.compile(r"^([A-Za-z0-9_]+_per_[vc])\s*=\s*(\S+)$", re.M)
    zero, n = line.subn(r"\1 = 0", text)
    assert n >= 40, "model/params_tt.txt holds too few sensitivities (%d)" % n
    big = line.sub(lambda m: "%s = %.9g" % (m.group(1), 1000 * float(m.group(2))), text)
    (d / "zero.txt").write_text(zero)
    (d / "big.txt").write_text(big)
    return str(d / "zero.txt"), str(d / "big.txt")


def model(params, *args):
    p = subprocess.run([EXE] + list(args) + ["--params", params, "--channel", CHANNEL, "--seed", "1"],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    return p.stdout


@pytest.mark.parametrize("args", [("eyes",), ("eyes_at", "--boost", "3", "--sample-ps", "296.117"),
                                  ("centres", "--boost", "3")])
def test_the_lanes_model_steps_do_not_read_the_sensitivities(variants, args):
    a = model(PARAMS, *args)
    assert re.search(r"^\w+ = ", a, re.M)
    for v in variants:
        assert model(v, *args) == a


def test_a_ramp_does_read_them(variants):
    # the check above is not vacuous: the model bench's ramp run moves with them
    args = ("ramp", "--boost", "3", "--thr", "86,64,41", "--symbols", "20000",
            "--vdd-ramp-mv", "35", "--temp-ramp-c", "100")
    a, big = model(PARAMS, *args), model(variants[1], *args)
    assert re.search(r"^ramp_errors = 0$", a, re.M)
    m = re.search(r"^ramp_errors = (\d+)$", big, re.M)
    assert m and int(m.group(1)) > 0


def parse(argv):
    ap = argparse.ArgumentParser()
    lane.add_arguments(ap)
    return ap.parse_args(argv)


@pytest.mark.parametrize("argv,ends", [([], False), (["--no-ends"], False), (["--ends"], True)])
def test_the_lane_extracts_without_ends_unless_told(monkeypatch, argv, ends):
    seen = {}

    class Stop(Exception):
        pass

    def fake(env, cmd, det, e, compare=True):
        seen.update(ends=e, compare=compare)
        raise Stop()

    monkeypatch.setattr(lane.model_bench, "build_and_extract", fake)

    class E:
        def say(self, *a):
            pass
        note = say

    with pytest.raises(Stop):
        lane.train(E(), parse(argv))
    assert seen == {"ends": ends, "compare": ends}
