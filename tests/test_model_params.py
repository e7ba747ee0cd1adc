"""notar/model_params.py: reading figures and parameter files, header variants and the fits."""
import os
import re

import numpy as np
import pytest

from notar import model_params as mp
from notar import slicer_dc_deck as sd

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

DET = "\n".join("%s = %g" % (n, i + 1.5) for i, n in enumerate(mp.DETECTOR_NAMES))


def test_parse_figures_known_answer():
    text = "# comment\nnoise\n" + DET + "\nother = 3\n"
    got = mp.parse_figures(text, mp.DETECTOR_NAMES, "t")
    assert got["bf_hp_corner_hz"] == 1.5
    assert got["cmp_offset_v"] == len(mp.DETECTOR_NAMES) + 0.5
    assert set(got) == set(mp.DETECTOR_NAMES)


def test_parse_figures_missing_name_fails():
    text = "\n".join(ln for ln in DET.splitlines() if not ln.startswith("int_tau_s"))
    with pytest.raises(mp.ExtractError, match="int_tau_s"):
        mp.parse_figures(text, mp.DETECTOR_NAMES, "t")


def test_parse_figures_garbled_value_fails():
    with pytest.raises(mp.ExtractError, match="not a number"):
        mp.parse_figures(DET + "\nint_tau_s = 5e-8x\n", mp.DETECTOR_NAMES, "t")
    with pytest.raises(mp.ExtractError):
        mp.parse_figures(DET.replace("= 1.5", "= nan"), mp.DETECTOR_NAMES, "t")


def test_parse_figures_two_values_fail():
    with pytest.raises(mp.ExtractError, match="twice"):
        mp.parse_figures(DET + "\nbf_hp_gain = 99\n", mp.DETECTOR_NAMES, "t")


def test_read_params(tmp_path):
    p = tmp_path / "p.txt"
    p.write_text("# h\na_hz = 1e9\nb = -2  # c\n")
    assert mp.read_params(str(p)) == {"a_hz": 1e9, "b": -2.0}
    p.write_text("a = 1\na = 2\n")
    with pytest.raises(mp.ExtractError):
        mp.read_params(str(p))
    p.write_text("a = one\n")
    with pytest.raises(mp.ExtractError):
        mp.read_params(str(p))


HEADER = "* run at tt\n.include x.pm\n.temp 25\n.param vdd=0.7\n.param res_scale=1.0\n"


def test_header_variant():
    h = mp.header_variant(HEADER, vdd=0.7175, temp=100)
    assert ".param vdd=0.7175\n" in h and ".temp 100\n" in h and "res_scale=1.0" in h
    assert mp.header_value(HEADER, "vdd") == 0.7
    assert mp.header_temp(HEADER) == 25
    with pytest.raises(mp.ExtractError):
        mp.header_variant(HEADER.replace(".temp 25\n", ""), temp=0)
    with pytest.raises(mp.ExtractError):
        mp.header_value(HEADER, "cwire")


def test_fit_ctle_known_answer():
    f = np.logspace(7, np.log10(2e10), 120)
    s = 1j * f
    want = {"gain": 0.73, "zero_hz": 2.3e9, "pole1_hz": 7.9e9, "pole2_hz": 56e9}
    h = want["gain"] * (1 + s / want["zero_hz"]) / ((1 + s / want["pole1_hz"]) * (1 + s / want["pole2_hz"]))
    got, err = mp.fit_ctle(f, h)
    assert err < 0.01
    for k, v in want.items():
        assert got[k] == pytest.approx(v, rel=1e-3), k


def test_fit_fe_known_answer():
    f = np.logspace(8, np.log10(2e10), 80)
    s = 1j * f
    h = 0.95 / ((1 + s / 30e9) * (1 + s / 80e9))
    got, err = mp.fit_fe(f, h)
    assert got["gain"] == pytest.approx(0.95, rel=1e-4)
    assert got["pole1_hz"] == pytest.approx(30e9, rel=1e-2)
    assert got["pole2_hz"] == pytest.approx(80e9, rel=3e-2)


def test_extraction_slicer_window_keeps_the_ramp_grid_and_a_margin():
    # the extraction's slicer deck (+-10 mV over 5 ns again; +-4.8 mV was tried and taken back,
    # docs/sweeps/model_slicer_window.txt): the ramp rate stays the sign-off deck's 0.4 mV a
    # 100 ps cycle, the ramp lasts whole cycles, and its start lies on whole 0.4 mV steps, so
    # the input at each clock edge is one of the sign-off grid's values.
    w, seg = mp.SLICER_WINDOW_MV, mp.SLICER_SEG_NS
    step = 2 * w / (seg - 1.0) * 0.1
    assert step == pytest.approx(0.4, abs=1e-12)
    cycles = (seg - 1.0) / 0.1
    assert cycles == pytest.approx(round(cycles), abs=1e-9)
    shift = (10.0 - w) / 0.4
    assert shift == pytest.approx(round(shift), abs=1e-9)
    # thresholds lay within 1.9 mV of their ramp centres at tt, ss and ff (1.83 mV, code 32 at
    # ff): keep at least 2.5 mV beyond that
    assert w >= 1.9 + 2.5
    with open(sd.template_path(ROOT)) as f:
        text = sd.generate(f.read(), centres={k: 0.0 for k in sd.CODES}, window_mv=w, seg_ns=seg)
    assert re.search(r"^let rampstep = 0\.4000$", text, re.M)
