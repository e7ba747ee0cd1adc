"""Tests of the channel pulse check (benches/channel_pulse.py): its comparison on a known
answer, its detection of a wrong amplitude, sign or delay, and its refusal of missing or
garbled wrdata files. Only test_real_channel_check_ngspice runs ngspice (about 20 s); it is
skipped where ngspice is not installed, and deselected with -k 'not ngspice'."""
import importlib.util
import os
import shutil

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("channel_pulse", os.path.join(ROOT, "benches", "channel_pulse.py"))
cp = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cp)

TAU = 40e-12                         # RC low-pass, 4 GHz corner: a rounded peak, as through the channel
F = np.arange(8001) * 10e6           # the check's ac grid: 0 to 80 GHz, 10 MHz steps
S21_RC = 1.0 / (1.0 + 2j * np.pi * F * TAU)


def rc_ramp(t):
    """Response of the RC low-pass to a unit-slope ramp starting at t = 0."""
    t = np.maximum(np.asarray(t, float), 0.0)
    return t - TAU * (1.0 - np.exp(-t / TAU))


def rc_pulse(t, pulse=cp.PULSE):
    """Analytic V(outp,outn) for the check's pulse through S21 = 1/(1 + j w tau): S21/2 of the source."""
    t0, t1, t2, t3 = cp.pulse_times(**pulse)
    a = pulse["amplitude"] / pulse["edge"]
    return 0.5 * a * (rc_ramp(t - t0) - rc_ramp(t - t1) - rc_ramp(t - t2) + rc_ramp(t - t3))


def sim_times(tstop=2e-9):
    """Uneven time points, as a transient gives (0.1 to 0.5 ps), from 0 to tstop."""
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.1e-12, 0.5e-12, int(tstop / 0.1e-12))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t < tstop]
    return np.append(t, tstop)


def test_rc_known_answer_agrees():
    t = sim_times()
    r = cp.compare(F, S21_RC, t, rc_pulse(t))
    assert r["pass"]
    assert r["rms_pct"] < 0.2 and r["max_pct"] < 0.5
    assert abs(r["peak_time_diff_ps"]) < 0.3
    # the analytic peak, on a 0.01 ps grid: 451.1 mV at 151.47 ps
    tf = np.arange(0.0, 1e-9, 0.01e-12)
    yf = rc_pulse(tf)
    expect, t_expect = yf.max(), tf[yf.argmax()]
    assert expect == pytest.approx(0.4511, abs=1e-4)
    assert abs(r["fft_peak"] - expect) < 3e-3 * expect      # 80 GHz band limit: 0.12 % low
    assert abs(r["peak"] - expect) < 1e-4 * expect
    assert abs(r["fft_peak_time"] - t_expect) < 0.5e-12
    assert abs(r["peak_time"] - t_expect) < 0.5e-12


def test_expected_response_of_flat_s21_is_the_pulse():
    """S21 = 2 (Vout = Vsource): the inverse FFT gives back the trapezoid (DC term, delay, scale)."""
    t, v = cp.expected_response(F, 2.0 * np.ones_like(F), cp.PULSE)
    keep = t < 1e-9
    src = cp.pulse_waveform(t[keep], **cp.PULSE)
    # band-limited at 80 GHz: ripple of about 5 % next to the corners of the edges, under 1 % away
    corners = np.array(cp.pulse_times(**cp.PULSE))
    far = np.min(np.abs(t[keep][:, None] - corners[None, :]), axis=1) > 10e-12
    assert np.max(np.abs(v[keep] - src)) < 0.06 * cp.PULSE["amplitude"]
    assert np.max(np.abs(v[keep] - src)[far]) < 0.01 * cp.PULSE["amplitude"]
    assert abs(np.sum(v) * (t[1] - t[0]) - cp.PULSE["amplitude"] * cp.PULSE["width"]) < 1e-3 * 1e-10


@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0])
def test_wrong_amplitude_or_sign_is_flagged(factor):
    t = sim_times()
    r = cp.compare(F, S21_RC, t, factor * rc_pulse(t))
    assert not r["pass"]
    assert r["max_pct"] > 40


@pytest.mark.parametrize("shift", [10e-12, -10e-12, 4e-12])
def test_time_shift_is_flagged(shift):
    t = sim_times()
    r = cp.compare(F, S21_RC, t, rc_pulse(t - shift))
    assert not r["pass"]
    assert abs(r["peak_time_diff_ps"] - shift * 1e12) < 0.5


def test_wrong_s21_convention_is_flagged():
    """A simulation compared with S21 taken as Vout/Vsource (no factor 2) must disagree."""
    t = sim_times()
    assert not cp.compare(F, 0.5 * S21_RC, t, rc_pulse(t))["pass"]


def test_short_record_cannot_pass():
    """A record that ends before the response has died down is not judged as agreeing."""
    t = sim_times(0.15e-9)
    assert not cp.compare(F, S21_RC, t, rc_pulse(t))["pass"]


def write(path, text):
    path.write_text(text)
    return str(path)


GOOD_AC = (" frequency       s21re           s21im\n"
           " 0.0e+00  1.0e+00  0.0e+00\n 1.0e+07  9.0e-01 -1.0e-01\n 2.0e+07  8.0e-01 -2.0e-01\n")
GOOD_TRAN = " time  vd\n 0.0  0.0\n 1.0e-12  1.0e-3\n 2.0e-12  2.0e-3\n"


def test_good_files_are_read(tmp_path):
    f, s = cp.read_ac(write(tmp_path / "ac.txt", GOOD_AC))
    assert f[2] == 2e7 and s[1] == pytest.approx(0.9 - 0.1j)
    t, v = cp.read_tran(write(tmp_path / "tr.txt", GOOD_TRAN), 2e-12)
    assert v[-1] == 2e-3


def test_missing_file_raises(tmp_path):
    with pytest.raises(cp.ChannelCheckError):
        cp.read_ac(str(tmp_path / "nothing.txt"))
    with pytest.raises(cp.ChannelCheckError):
        cp.read_tran(str(tmp_path / "nothing.txt"))


@pytest.mark.parametrize("text", [
    "",                                                              # empty
    GOOD_AC.replace("8.0e-01", "8.0e-0l"),                           # a garbled number
    GOOD_AC.replace(" 2.0e+07  8.0e-01 -2.0e-01\n", " 2.0e+07  8.0e-01\n"),   # short row
    GOOD_AC.replace("s21im", "s21imag"),                             # other header
    GOOD_AC.replace("9.0e-01", "nan"),                               # non-finite
    GOOD_AC.replace(" 0.0e+00  1.0e+00", " 5.0e+06  1.0e+00"),      # no DC term
    GOOD_AC.replace(" 2.0e+07", " 2.5e+07"),                         # not a linear grid
    GOOD_AC.replace(" 2.0e+07", " 1.0e+07"),                         # scale does not rise
    GOOD_AC.replace("0.0e+00\n 1.0e+07", "3.0e-01\n 1.0e+07"),       # complex DC
    GOOD_AC.split("\n")[0] + "\n",                                   # header only
])
def test_garbled_ac_raises(tmp_path, text):
    with pytest.raises(cp.ChannelCheckError):
        cp.read_ac(write(tmp_path / "ac.txt", text))


@pytest.mark.parametrize("text,tstop", [
    (GOOD_TRAN, 4e-9),                                               # record too short
    (GOOD_TRAN.replace(" 0.0  0.0", " 1.0e-13  0.0"), None),         # does not start at 0
    (GOOD_TRAN.replace("2.0e-3", "2.0e-3 7"), None),                 # extra column
    (GOOD_TRAN.replace("1.0e-3", "inf"), None),                      # non-finite
    (GOOD_TRAN.replace("vd", "v(outp)"), None),                      # other vector
])
def test_garbled_tran_raises(tmp_path, text, tstop):
    with pytest.raises(cp.ChannelCheckError):
        cp.read_tran(write(tmp_path / "tr.txt", text), tstop)


def test_run_failure_raises(tmp_path):
    """A netlist that ngspice cannot read (or a missing one) is a failed check, not a pass."""
    with pytest.raises(cp.ChannelCheckError):
        cp.run_check(str(tmp_path / "missing.sp"), str(tmp_path))


def test_channel_netlist_is_current():
    """channel/channel.sp is what channel/fit_channel.py writes (no ngspice)."""
    import subprocess
    import sys
    done = subprocess.run([sys.executable, os.path.join(ROOT, "channel", "fit_channel.py"), "--check"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "model_loss_5ghz_db = 7.15" in done.stdout


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_real_channel_check_ngspice(tmp_path):
    """The real check on channel/channel.sp: ac and transient in ngspice (about 20 s); and a
    netlist that ngspice cannot read must raise, not pass."""
    r = cp.run_check(os.path.join(ROOT, "channel", "channel.sp"), str(tmp_path / "good"))
    assert r["pass"], r
    assert 0.2 < r["peak"] < 0.5
    bad = write(tmp_path / "bad.sp", ".subckt channel inp inn outp outn vss\nR1 inp outp\n.ends\n")
    with pytest.raises(cp.ChannelCheckError):
        cp.run_check(bad, str(tmp_path / "bad"))
