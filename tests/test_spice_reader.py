"""ngspice output reading: good, missing and garbled files; failed logs."""
import pytest

from notar.spice import read_wrdata, column, check_log, figures, SpiceError


def write(tmp_path, text):
    p = tmp_path / "out.txt"
    p.write_text(text)
    return str(p)


def test_reads_a_good_file(tmp_path):
    p = write(tmp_path, " time v(a) v(b)\n 0 0.1 0.2\n 1e-12 0.3 0.4\n 2e-12 0.5 0.6\n")
    names, a = read_wrdata(p, ncols=3)
    assert column(names, a, "v(b)").tolist() == [0.2, 0.4, 0.6]
    with pytest.raises(SpiceError):
        column(names, a, "v(c)")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpiceError):
        read_wrdata(str(tmp_path / "nothing.txt"))


@pytest.mark.parametrize("text", [
    "",                                                   # empty
    " time v(a)\n 0 0.1\n",                               # too short
    " time v(a)\n 0 0.1\n 1e-12 0.2 0.3\n 2e-12 0.1\n",   # a row with a field too many
    " time v(a)\n 0 0.1\n 1e-12 abc\n 2e-12 0.1\n",       # not a number
    " 0 0.1\n 1e-12 0.2\n 2e-12 0.3\n",                   # no header
    " time v(a)\n 0 0.1\n 1e-12 nan\n 2e-12 0.1\n",       # not finite
])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(SpiceError):
        read_wrdata(write(tmp_path, text))


def test_too_few_columns_fails(tmp_path):
    p = write(tmp_path, " time v(a)\n 0 0.1\n 1e-12 0.2\n 2e-12 0.3\n")
    with pytest.raises(SpiceError):
        read_wrdata(p, ncols=3)


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "Error on line 12 : unknown model",
    "tran simulation(s) aborted",
    "Simulation interrupted due to error!",
])
def test_failed_logs_raise(line):
    with pytest.raises(SpiceError):
        check_log("Circuit: lane\n" + line + "\n")


def test_model_notices_do_not_raise_and_figures_parse():
    check_log("Warning: Model issue on line 35 :\nunrecognized parameter (version) - ignored\n")
    f = figures("a = 1.5\nnot a figure\nb_c = -2e-3\n")
    assert f == {"a": 1.5, "b_c": -2e-3}
