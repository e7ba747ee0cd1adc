"""scripts/plot_detector_margin.py: the parsers of the detector mismatch records and the sign count."""
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("pdm", os.path.join(ROOT, "scripts", "plot_detector_margin.py"))
pdm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pdm)

PRESENT = ("# sample d01 (seed 9101): raw -33.50 mV, cancelled -33.500 mV, att 1.000, code None; "
           "hi -33.606 mV q=0, lo -32.411 mV q=0 WRONG (24 s)\n"
           "# sample d17 (seed 9117): raw +0.14 mV, cancelled +0.143 mV, att 1.000, code None; "
           "hi -0.109 mV q=0, lo +1.081 mV q=1 (22 s)\n")
CANCEL = ("sample d01: code 88 att 0.9300 ocmp +2.522 mV raw -29.364 mV cancelled -0.0549 mV "
          "bracket 0.0543 mV; lo x -2.242 dec +0.300 q 1; hi x -3.993 dec -1.582 q 0; signal lo "
          "+0.355 hi -1.527 mV\n")


def test_present_known_answer_lo_and_hi_not_swapped():
    rows = pdm.parse_present(PRESENT)
    assert rows == [("d01", -32.411, -33.606), ("d17", 1.081, -0.109)]
    assert pdm.wrong_signs(rows) == 1


def test_cancel_known_answer_decision_not_signal():
    rows = pdm.parse_cancel(CANCEL)
    assert rows == [("d01", 0.300, -1.582)]
    assert pdm.wrong_signs(rows) == 0


def test_wrong_signs_both_orders():
    assert pdm.wrong_signs([("a", -1.0, 1.0)]) == 2
    assert pdm.wrong_signs([("a", 1.0, -1.0)]) == 0
    assert pdm.wrong_signs([("a", 0.0, 0.0)]) == 2


def test_garbled_or_empty_fails():
    with pytest.raises(ValueError):
        pdm.parse_present(PRESENT.replace("hi -33.606 mV", "hi x mV"))
    with pytest.raises(ValueError):
        pdm.parse_cancel(CANCEL.replace("dec +0.300", "dec ?"))
    with pytest.raises(ValueError):
        pdm.parse_present("# nothing here\n")
    with pytest.raises(ValueError):
        pdm.parse_cancel("")


def test_record_takes_either_form():
    assert pdm.parse_record(CANCEL) == pdm.parse_cancel(CANCEL)
    assert pdm.parse_record(PRESENT) == pdm.parse_present(PRESENT)
    with pytest.raises(ValueError):
        pdm.parse_record("sample d01: garbled\n")
