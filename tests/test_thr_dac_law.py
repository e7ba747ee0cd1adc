"""The threshold DAC's law from its netlist values, and its planted fault (tests/faults/)."""
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DAC = os.path.join(ROOT, "circuits", "thr_dac.sp")
FAULT = os.path.join(ROOT, "tests", "faults", "thr_dac_attenuator_single_ended.patch")


def resistors(text):
    """name -> value (ohm) of every R line, {VALUE*res_scale} form."""
    out = {}
    for ln in text.splitlines():
        m = re.match(r"^(R\S+)\s+\S+\s+\S+\s+\{([0-9.]+)\*res_scale\}\s*$", ln)
        if m:
            out[m.group(1)] = float(m.group(2))
        elif ln.startswith("R"):
            raise AssertionError("resistor not in {VALUE*res_scale} form: " + ln)
    return out


def step_mv(text, vdd=0.7):
    """thp - thn a code: a vdd 2 / 128 with a = Ra / (R + Ra), the ladder's Thevenin R being
    its series resistor (legs 2R with the drivers' on-resistance)."""
    r = resistors(text)
    series = {r[k] for k in r if k.startswith(("Rsp", "Rsn"))}
    ra = {r["Rap"], r["Ran"]}
    assert len(series) == 1 and len(ra) == 1, "the two ladders and attenuators must match"
    R, Ra = series.pop(), ra.pop()
    term = {r["Rtp"], r["Rtn"]}
    assert term == {2 * R}, "the termination legs are 2R"
    a = Ra / (R + Ra)
    return 1e3 * a * vdd * 2 / 128


def test_netlist_values_give_two_millivolts_a_code():
    with open(DAC) as f:
        assert step_mv(f.read()) == pytest.approx(2.0, abs=0.01)


def test_the_law_check_catches_a_halved_or_doubled_attenuator():
    with open(DAC) as f:
        text = f.read()
    assert step_mv(text.replace("{1790*res_scale}", "{805*res_scale}")) == pytest.approx(1.0, abs=0.01)
    assert step_mv(text.replace("{1790*res_scale}", "{4470*res_scale}")) > 3.5
    with pytest.raises(AssertionError):
        step_mv(text.replace("Ran thn t {1790*res_scale}", "Ran thn t {1800*res_scale}"))


def test_fault_patch_says_it_is_a_test_bug_and_applies_to_the_dac(tmp_path):
    with open(FAULT) as f:
        first = f.readline()
    assert "deliberate test bug" in first
    shutil.copytree(os.path.join(ROOT, "circuits"), tmp_path / "circuits")
    p = subprocess.run(["patch", "-p1", "-i", FAULT], cwd=tmp_path, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    with open(tmp_path / "circuits" / "thr_dac.sp") as f:
        assert step_mv(f.read()) == pytest.approx(1.0, abs=0.01)
