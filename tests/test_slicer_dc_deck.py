"""The slicer and DAC bench's deck generator (notar/slicer_dc_deck.py): the sign-off deck is what
it writes, and the extraction's ramps sit where their centres say, at the same ramp rate."""
import os
import re

import pytest

from notar import slicer_dc_deck as sd

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def template():
    with open(sd.template_path(ROOT)) as f:
        return f.read()


def vip_points(text):
    """(t_ns, mV) of the deck's differential input source (Vip is half of it)."""
    m = re.search(r"^Vip\s+ipx\s+cmx\s+pwl\((.*?)\)", text, re.S | re.M)
    assert m, "no Vip source in the deck"
    tok = m.group(1).replace("\n+", " ").split()
    return [(float(t.rstrip("n")), 2000.0 * float(v)) for t, v in zip(tok[0::2], tok[1::2])]


def value_at(points, t):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    raise AssertionError("time %g outside the source" % t)


def test_signoff_deck_is_what_the_generator_writes():
    with open(os.path.join(ROOT, "benches", "slicer_dc.sp")) as f:
        assert f.read() == sd.generate(template())


def test_nominal_ramps_span_the_law_plus_minus_window():
    pts = vip_points(sd.generate(template()))
    for i, k in enumerate(sd.CODES):
        ts = sd.T0 + 17.0 * i
        assert value_at(pts, ts + 1.0) == pytest.approx(2 * k - 127 - 32.0, abs=1e-3)
        assert value_at(pts, ts + 17.0 - 1e-6) == pytest.approx(2 * k - 127 + 32.0, abs=1e-2)


def test_centred_ramps_follow_their_centres_and_keep_the_rate():
    # centres unequal and off the law (the DAC at half its step: -63.5 .. +63.5 mV)
    centres = {k: (k - 63.5) for k in sd.CODES}
    text = sd.generate(template(), centres=centres, window_mv=12.0, seg_ns=7.0)
    pts = vip_points(text)
    for i, k in enumerate(sd.CODES):
        ts = sd.T0 + 7.0 * i
        assert value_at(pts, ts + 1.0) == pytest.approx(centres[k] - 12.0, abs=1e-3)
        assert value_at(pts, ts + 4.0) == pytest.approx(centres[k], abs=1e-3)
        assert value_at(pts, ts + 7.0 - 1e-6) == pytest.approx(centres[k] + 12.0, abs=1e-2)
    # 2 x 12 mV over 6 ns: 0.4 mV a 100 ps cycle, as the sign-off deck's 2 x 32 mV over 16 ns
    assert re.search(r"^let rampstep = 0\.4000$", text, re.M)
    assert re.search(r"^let rampstep = 0\.4000$", sd.generate(template()), re.M)
    # the measures look for each flip inside its own, shorter segment
    assert "tq127 > %.3fe-9" % (sd.T0 + 7.0 * 6) in text
    assert ".tran 1p %.3fn" % (sd.T0 + 7.0 * 6 + 0.5 + 2.0 + 0.25) in text


def test_missing_centre_or_bad_window_is_refused():
    with pytest.raises(ValueError):
        sd.generate(template(), centres={0: -127.0})
    with pytest.raises(ValueError):
        sd.generate(template(), window_mv=0.0)
    with pytest.raises(ValueError):
        sd.generate(template(), seg_ns=1.0)
