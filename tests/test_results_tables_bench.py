"""Tests of the bench figure tables of scripts/results_table.py (detector, slicer, model)."""
import importlib.util
import os

import pytest

spec = importlib.util.spec_from_file_location(
    "results_table", os.path.join(os.path.dirname(__file__), "..", "scripts", "results_table.py"))
rt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rt)


def _run(tmp_path, bench, corner, text, fname="command.log"):
    d = tmp_path / "spec" / bench / corner
    d.mkdir(parents=True)
    (d / fname).write_text(text)


def test_figures_by_corner_known_answer(tmp_path):
    _run(tmp_path, "slicer", "ss", "samples = 30\noffset_trimmed_max_mv = 2.09\nnoise line\n")
    _run(tmp_path, "slicer", "tt", "samples = 30\noffset_trimmed_max_mv = 2.18\n"
                                   "offset_trimmed_max_mv = 2.5\n")
    t = rt.figures_table(str(tmp_path), "run X", "slicer",
                         [("offset_trimmed_max_mv", "worst", "mV"), ("samples", "n", ""),
                          ("raw_offset_sigma_mv", "sigma", "mV")])
    lines = t.splitlines()
    assert "| figure | unit | ss | tt |" in lines
    assert "| worst | mV | 2.09 | 2.5 |" in lines      # the last value of a name counts
    assert "| n |  | 30 | 30 |" in lines
    assert "| sigma | mV | - | - |" in lines           # a figure not printed is marked


def test_garbled_lines_are_not_figures(tmp_path):
    p = tmp_path / "log"
    p.write_text("a = 1\nb = x1\nc = 2 mV\n = 3\nd=4\n")
    assert rt.read_name_values(str(p)) == {"a": 1.0, "d": 4.0}


def test_missing_run_gives_no_corner(tmp_path):
    t = rt.figures_table(str(tmp_path), "run X", "detector", [("cases", "cases", "")])
    assert "| figure | unit |  |" in t.splitlines()[2]
    with pytest.raises(FileNotFoundError):
        rt.read_name_values(str(tmp_path / "absent.log"))
