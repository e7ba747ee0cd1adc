"""The flow bench's figures (flow/figures.py): known reports give known figures; a missing or
garbled report fails; where a worst is picked, unequal values in both orders."""
import os
import shutil
import subprocess
import sys

import pytest

from flow import figures
from flow.figures import FlowReportError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


# ---- detailed route


def test_route_last_iteration_counts():
    # iterations 0..3 count 1032, 41, 2, 0: the last count is the figure; the DRC report is empty
    assert figures.route_violations(case("route_clean.log"), case("drc_clean.rpt")) == 0


def test_route_violations_left_match_the_drc_report():
    assert figures.route_violations(case("route_two_left.log"), case("drc_two.rpt")) == 2


def test_route_count_and_drc_report_disagree():
    with pytest.raises(FlowReportError, match="lists 0"):
        figures.route_violations(case("route_two_left.log"), case("drc_clean.rpt"))
    with pytest.raises(FlowReportError, match="lists 2"):
        figures.route_violations(case("route_clean.log"), case("drc_two.rpt"))


def test_route_missing_drc_report_fails():
    with pytest.raises(FlowReportError, match="missing"):
        figures.route_violations(case("route_clean.log"), None)


def test_route_log_without_count_or_garbled_fails():
    with pytest.raises(FlowReportError, match="no count"):
        figures.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")
    garbled = case("route_clean.log").replace("Number of violations = 0.", "Number of violations = O.")
    with pytest.raises(FlowReportError, match="garbled"):
        figures.route_violations(garbled, case("drc_clean.rpt"))


def test_route_log_cut_before_the_end_fails():
    text = case("route_clean.log")
    cut = text[:text.index("[INFO DRT-0198]")]
    with pytest.raises(FlowReportError, match="finishing"):
        figures.route_violations(cut, case("drc_clean.rpt"))


# ---- timing at one corner


def test_sta_known_log():
    t = figures.sta_figures(case("sta_slow.log"))
    assert t == {"corner": "slow", "period_ps": 1600.0, "setup_ps": 187.5321, "hold_ps": 31.0466,
                 "unannotated": 0}


def test_sta_negative_slack_keeps_its_sign():
    t = figures.sta_figures(case("sta_slow.log").replace("max 187.5321", "max -42.5"))
    assert t["setup_ps"] == -42.5 and t["hold_ps"] == 31.0466


@pytest.mark.parametrize("edit, match", [
    (("worst slack min 31.0466\n", ""), "hold_ps"),
    (("worst slack max 187.5321", "worst slack max INF"), "not a number"),
    (("notar_sta: done\n", ""), "did not finish"),
    (("notar_sta: period_ps = 1600.000000\n", ""), "period_ps"),
    (("notar_sta: unannotated_loaded_drivers = 0\n", ""), "unannotated"),
    (("worst slack min 31.0466\n", "worst slack min 31.0466\nworst slack min 40\n"), "two worst"),
])
def test_sta_garbled_or_incomplete_log_fails(edit, match):
    with pytest.raises(FlowReportError, match=match):
        figures.sta_figures(case("sta_slow.log").replace(*edit))


# ---- derate as STA holds it


def test_derate_known():
    assert figures.derate_pct(case("sta_slow.sdc")) == pytest.approx(5.0)


def test_derate_least_of_unequal_in_both_orders():
    text = case("sta_cell_net_unequal.sdc")
    # cell 5 / 5 %, net 3 / 4 % (early / late); cell_check and the instance line do not count
    assert figures.derate_pct(text) == pytest.approx(3.0)
    rev = "\n".join(reversed(text.splitlines()))
    assert figures.derate_pct(rev) == pytest.approx(3.0)
    late = text.replace("-net_delay -early 0.9700", "-net_delay -early 0.9500")
    assert figures.derate_pct(late) == pytest.approx(4.0)
    assert figures.derate_pct("\n".join(reversed(late.splitlines()))) == pytest.approx(4.0)


def test_derate_the_wrong_way_is_negative():
    text = case("sta_slow.sdc").replace("-early 0.9500", "-early 1.0500")
    assert figures.derate_pct(text) == pytest.approx(-5.0)


def test_derate_missing_side_or_kind_fails():
    with pytest.raises(FlowReportError, match="no derate"):
        figures.derate_pct(case("sta_slow.sdc").replace("set_timing_derate -late 1.0500\n", ""))
    with pytest.raises(FlowReportError, match="no derate"):
        figures.derate_pct("set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n")
    with pytest.raises(FlowReportError, match="no derate"):
        figures.derate_pct("set_timing_derate -early -data 0.95\nset_timing_derate -late 1.05\n")
    with pytest.raises(FlowReportError, match="not a number"):
        figures.derate_pct("set_timing_derate -early 0.9x\nset_timing_derate -late 1.05\n")


# ---- the whole work folder


def work_folder(tmp_path, slow_sdc="sta_slow.sdc", fast_sdc="sta_fast.sdc", fast_log=None, skip=()):
    logs = tmp_path / "logs" / "asap7" / "notar_core" / "base"
    reports = tmp_path / "reports" / "asap7" / "notar_core" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    files = {logs / "5_2_route.log": case("route_clean.log"),
             reports / "5_route_drc.rpt": case("drc_clean.rpt"),
             logs / "notar_sta_slow.log": case("sta_slow.log"),
             logs / "notar_sta_fast.log": fast_log if fast_log is not None else case("sta_fast.log"),
             reports / "notar_sta_slow.sdc": case(slow_sdc),
             reports / "notar_sta_fast.sdc": case(fast_sdc)}
    for path, text in files.items():
        if path.name not in skip:
            path.write_text(text)
    return str(tmp_path)


def test_collect_known_figures(tmp_path):
    fig = figures.collect(work_folder(tmp_path))
    assert fig == pytest.approx({"route_violations": 0, "setup_slack_slow_ns": 0.1875321,
                                 "hold_slack_slow_ns": 0.0310466, "setup_slack_fast_ns": 0.7021,
                                 "hold_slack_fast_ns": 0.0125, "derate_pct": 5.0, "period_ns": 1.6})


@pytest.mark.parametrize("slow, fast", [("sta_cell_net_unequal.sdc", "sta_slow.sdc"),
                                        ("sta_slow.sdc", "sta_cell_net_unequal.sdc")])
def test_collect_least_derate_of_the_corners_in_both_orders(tmp_path, slow, fast):
    assert figures.collect(work_folder(tmp_path, slow, fast))["derate_pct"] == pytest.approx(3.0)


@pytest.mark.parametrize("fast_period, expect", [("1700.000000", 1.7), ("1500.000000", 1.6)])
def test_collect_longest_period_of_the_corners(tmp_path, fast_period, expect):
    log = case("sta_fast.log").replace("period_ps = 1600.000000", "period_ps = " + fast_period)
    assert figures.collect(work_folder(tmp_path, fast_log=log))["period_ns"] == pytest.approx(expect)


@pytest.mark.parametrize("name", ["5_2_route.log", "5_route_drc.rpt", "notar_sta_slow.log",
                                  "notar_sta_fast.log", "notar_sta_fast.sdc"])
def test_collect_missing_report_fails(tmp_path, name):
    with pytest.raises(FlowReportError):
        figures.collect(work_folder(tmp_path, skip=(name,)))


def test_collect_fails_on_wrong_corner_or_missing_parasitics(tmp_path):
    with pytest.raises(FlowReportError, match="of corner slow"):
        figures.collect(work_folder(tmp_path / "a", fast_log=case("sta_slow.log")))
    log = case("sta_fast.log").replace("unannotated_loaded_drivers = 0", "unannotated_loaded_drivers = 12")
    with pytest.raises(FlowReportError, match="without parasitics"):
        figures.collect(work_folder(tmp_path / "b", fast_log=log))


# ---- the bench script


def test_run_without_flow_home_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), FLOW_HOME=str(tmp_path / "none"))
    p = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "run.py")], env=env,
                       capture_output=True, text=True)
    assert p.returncode != 0
    assert "FLOW_HOME" in p.stdout
    assert "route_violations" not in p.stdout


def test_run_reuse_with_no_layout_fails(tmp_path):
    if shutil.which("openroad") is None or not os.environ.get("FLOW_HOME"):
        pytest.skip("needs the stock flow")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PATH=os.environ["PATH"])
    # --reuse reads the flow of an empty work folder: no layout, no figures
    (tmp_path / "orfs").mkdir()
    p = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "run.py"), "--reuse"],
                       env=env, capture_output=True, text=True)
    assert p.returncode != 0
    assert "route_violations" not in p.stdout


# ---- the layout picture


def klayout_python():
    py = os.environ.get("PYTHON_EXE")
    if not py or subprocess.run([py, "-c", "import klayout.lay"], capture_output=True).returncode != 0:
        pytest.skip("needs KLayout's Python module in $PYTHON_EXE")
    return py


def test_plot_draws_a_metal_and_fails_without_gds(tmp_path):
    py = klayout_python()
    plot = os.path.join(ROOT, "flow", "plot_layout.py")
    gds = tmp_path / "t.gds"
    make = ("import klayout.db as db\n"
            "ly = db.Layout(); top = ly.create_cell('top')\n"
            "top.shapes(ly.layer(20, 0)).insert(db.Box(0, 0, 2000, 300))\n"
            "ly.write(%r)\n" % str(gds))
    assert subprocess.run([py, "-c", make]).returncode == 0
    png = tmp_path / "t.png"
    p = subprocess.run([py, plot, str(gds), str(png), "64"], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    assert png.stat().st_size > 0
    p = subprocess.run([py, plot, str(tmp_path / "none.gds"), str(tmp_path / "n.png")],
                       capture_output=True, text=True)
    assert p.returncode != 0 and not (tmp_path / "n.png").exists()
    # a layout with no metal draws nothing: an error
    other = tmp_path / "o.gds"
    assert subprocess.run([py, "-c", make.replace("(20, 0)", "(235, 0)").replace(str(gds), str(other))]).returncode == 0
    p = subprocess.run([py, plot, str(other), str(tmp_path / "o.png"), "64"], capture_output=True, text=True)
    assert p.returncode != 0
