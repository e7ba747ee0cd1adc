"""The PVT sweep (scripts/pvt.py, scripts/pvt/pvt.toml, make pvt): the point list is the four
points that the locked corners leave out, exactly; the configuration is outside signoff/ and
signoff reads it; the report writer records every figure per point, a garbled bench output
line as a failure, a missing figure as missing (never as zero), a bench that is not there as
"bench not found", a failed run with its reason, and a figure beyond a locked row's limit with
the row and the excess."""
import importlib.util
import json
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("pvt", os.path.join(ROOT, "scripts", "pvt.py"))
pvt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pvt)

# The specification's range: 0 to 100 C, 0.665 to 0.735 V, every process corner; the locked
# corners take ss at 100 C / 0.665 V and ff at 0 C / 0.735 V. These are the other four.
EXPECTED = {
    ("ss", 0.665, 0.0, 1.15, 1.15, 0.15e-15),
    ("ss", 0.735, 0.0, 1.15, 1.15, 0.15e-15),
    ("ff", 0.665, 100.0, 0.85, 0.85, 0.15e-15),
    ("ff", 0.735, 100.0, 0.85, 0.85, 0.15e-15),
}


def key(p):
    return (p["process"], round(p["vdd"], 6), round(p["temp"], 6), round(p["res_scale"], 6),
            round(p["cap_scale"], 6), p["cwire"])


# ------------------------------------------------------------------ the points

def test_points_are_the_four_exactly():
    points = pvt.read_points()
    assert len(points) == 4
    assert {key(p) for p in points} == {(a, round(b, 6), c, d, e, f) for a, b, c, d, e, f in EXPECTED}
    assert len({p["name"] for p in points}) == 4


def test_points_leave_the_locked_corners_as_they_are():
    chain = pvt.read_chain(pvt.CONFIG)
    locked = pvt.read_toml(os.path.join(ROOT, "signoff", "notar.limits.toml"))["corner"]
    own = pvt.read_toml(os.path.join(ROOT, pvt.CONFIG))["corner"]
    # the chain holds the locked three unchanged, then the four points
    assert chain["corner"] == locked + own
    assert {(c["process"], c["vdd"], c["temp"]) for c in locked}.isdisjoint(
        {(c["process"], c["vdd"], c["temp"]) for c in own})


def test_configuration_is_outside_signoff_and_adds_only_corners():
    assert not os.path.abspath(os.path.join(ROOT, pvt.CONFIG)).startswith(os.path.join(ROOT, "signoff") + os.sep)
    cfg = pvt.read_toml(os.path.join(ROOT, pvt.CONFIG))
    assert cfg["include"] == "signoff/notar.toml"
    assert set(cfg) <= {"include", "name", "corner"}


def test_signoff_reads_the_configuration():
    # a check that can't run fails: no signoff command is a failure, not a skip
    assert shutil.which("signoff"), "the signoff command is not on PATH"
    p = subprocess.run(["signoff", "validate", pvt.CONFIG], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr


def test_a_garbled_point_list_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    shutil.copy(os.path.join(ROOT, "signoff", "notar.toml"), tmp_path / "signoff")
    shutil.copy(os.path.join(ROOT, "signoff", "notar.limits.toml"), tmp_path / "signoff")
    (tmp_path / "p.toml").write_text('include = "signoff/notar.toml"\n[[corner]]\nname = "x"\n'
                                     'process = "ss"\nvdd = 0.735\ntemp = 0\nparams = { res_scale = 1.15 }\n')
    with pytest.raises(pvt.RunError, match="cap_scale"):
        pvt.read_points("p.toml", str(tmp_path))
    (tmp_path / "q.toml").write_text('include = "signoff/notar.toml"\n[[corner]]\nname = "x"\n'
                                     'process = "ss"\nvdd = 0.665\ntemp = 100\n'
                                     'params = { res_scale = 1.15, cap_scale = 1.15, cwire = 0.15e-15 }\n')
    with pytest.raises(pvt.RunError, match="locked corner ss"):
        pvt.read_points("q.toml", str(tmp_path))


def test_default_benches_are_every_row_bench_a_corner_bears_on():
    assert pvt.BENCHES == ["lane", "detector", "detector_mismatch", "slicer", "ctle", "model"]
    rows, _ = pvt.row_limits(pvt.read_chain(pvt.CONFIG))
    # every bench a locked row names is either swept or has no transistor corner bearing on it
    assert set(rows) - set(pvt.BENCHES) == {"ami", "logic", "reset", "flow"}


def test_plan_records_a_missing_bench_without_starting_it(tmp_path):
    points = pvt.read_points()
    jobs = pvt.plan_jobs(str(tmp_path), ["ctle", "detector_mismatch"], points, ["ctle"])
    assert len(jobs) == 8
    assert all(j["args"] is None for j in jobs if j["bench"] == "detector_mismatch")
    ctle = [j for j in jobs if j["bench"] == "ctle"]
    assert all(j["args"][:5] == ["signoff", "sim", "-j", "1", pvt.CONFIG] and
               j["args"][5:8] == ["ctle", "--corner", j["point"]] for j in ctle)
    # the expensive bench first
    assert pvt.plan_jobs(str(tmp_path), ["ctle", "lane"], points, ["ctle", "lane"])[0]["bench"] == "lane"
    res = pvt.run_job(jobs[[j["bench"] for j in jobs].index("detector_mismatch")])
    assert res["rc"] is None and res["cpu_s"] == 0.0 and not res["started"]


# ------------------------------------------------------------------ the report writer

POINTS = [p["name"] for p in pvt.read_points()]


def make_run(tmp_path, results, benches):
    """A run folder: results = [(bench, point, rc, {log name: lines} or None)]; rc None: bench
    not found."""
    out = tmp_path / "run"
    out.mkdir()
    res = []
    for bench, point, rc, logs in results:
        rel = os.path.join(point, bench)
        folder = os.path.join(str(out), rel)
        os.makedirs(os.path.dirname(folder), exist_ok=True)
        for name, lines in (logs or {}).items():
            d = os.path.join(folder, "spec", bench, point)
            os.makedirs(d, exist_ok=True)
            with open(os.path.join(d, name), "w") as f:
                f.write("\n".join(lines) + "\n")
        with open(folder + ".log", "w") as f:
            f.write("SIGNOFF ERROR: ngspice failed at %s: Timestep too small\n" % point if rc else "ok\n")
        res.append({"bench": bench, "point": point, "rc": rc, "folder": rel, "cpu_s": 2.5,
                    "command": "" if rc is None else "signoff sim -j 1 %s %s --corner %s" % (pvt.CONFIG, bench, point)})
    plan = {"config": pvt.CONFIG, "points": pvt.read_points(), "benches": list(benches), "jobs": 1,
            "tree": {"commit": "0123abc", "dirty": True, "changed": [" M circuits/ctle.sp"]},
            "command": "make pvt JOBS=1 BENCHES=" + ",".join(benches), "started": "s", "ended": "e",
            "cpu_s": 2.5 * len(res), "results": res}
    (out / "plan.json").write_text(json.dumps(plan))
    return str(out)


CTLE_OK = ["peaking_code0_db = 0.80", "peaking_code7_db = 7.50", "monotonic_codes = 8", "gain_5g_code7_db = -2.70"]


def report(out):
    plan, runs = pvt.load_run(out)
    return pvt.report_text(plan, runs, pvt.read_chain(pvt.CONFIG)), runs


def table(text, bench):
    """{figure: [cells]} of one bench's table."""
    part = text.split("## %s\n" % bench, 1)[1].split("\n## ", 1)[0]
    out = {}
    for ln in part.splitlines():
        if ln.startswith("| ") and not ln.startswith("| figure"):
            cells = [c.strip() for c in ln.strip().strip("|").split("|")]
            out[cells[0]] = cells[1:]
    return out


def failures(text):
    part = text.split("## Failures\n", 1)[1].split("\n## ", 1)[0]
    return [ln[2:] for ln in part.splitlines() if ln.startswith("- ")]


def test_every_figure_per_point_tree_and_command(tmp_path):
    out = make_run(tmp_path, [("ctle", p, 0, {"run.log": CTLE_OK + ["extra_figure = %d" % i]})
                              for i, p in enumerate(POINTS)], ["ctle"])
    text, _ = report(out)
    t = table(text, "ctle")
    assert t["peaking_code7_db"] == ["7.5"] * 4
    assert t["extra_figure"] == ["0", "1", "2", "3"]
    assert t["(run)"] == ["rc 0, ok"] * 4
    assert t["(CPU s)"] == ["2.5"] * 4
    assert "commit 0123abc, dirty: 1 changed or untracked file (M circuits/ctle.sp)" in text
    assert "# Command: make pvt JOBS=1 BENCHES=ctle" in text
    assert failures(text) == []
    # the point table: each point's process, supply, temperature and scales
    for p in pvt.read_points():
        assert "| %s | %s | %g | %g | %g | %g | %g |" % (
            p["name"], p["process"], p["vdd"], p["temp"], p["res_scale"], p["cap_scale"], p["cwire"]) in text


def test_a_garbled_bench_output_line_fails(tmp_path):
    bad = ["peaking_code0_db = 0.7.2", "peaking_code7_db = 7.50", "monotonic_codes = 8"]
    out = make_run(tmp_path, [("ctle", POINTS[0], 0, {"run.log": bad})] +
                   [("ctle", p, 0, {"run.log": CTLE_OK}) for p in POINTS[1:]], ["ctle"])
    text, runs = report(out)
    f = failures(text)
    assert any(x.startswith("ctle at %s: run.log: garbled figure line 1: 'peaking_code0_db = 0.7.2'" % POINTS[0])
               for x in f), f
    assert table(text, "ctle")["(run)"][0] == "rc 0, 1 failure"
    # the garbled value is no figure: not a number in the table, and not judged against the row
    assert table(text, "ctle")["peaking_code0_db"][0] == "garbled or failed"
    assert runs[("ctle", POINTS[0])]["figures"]["peaking_code0_db"] == [None]
    assert "peaking_code0_db at %s" % POINTS[0] not in text.split("## Beyond", 1)[1].split("\n## ", 1)[0]


@pytest.mark.parametrize("line", ["monotonic_codes = nan", "monotonic_codes = 8mV", "monotonic_codes =",
                                  "monotonic_codes = inf"])
def test_other_garbled_values_fail(tmp_path, line):
    out = make_run(tmp_path, [("ctle", POINTS[0], 0, {"run.log": CTLE_OK[:2] + [line]})], ["ctle"])
    text, _ = report(out)
    assert any("garbled figure line 3" in x for x in failures(text)), failures(text)


def test_a_missing_figure_is_missing_not_zero(tmp_path):
    short = [ln for ln in CTLE_OK if not ln.startswith("monotonic_codes")]
    out = make_run(tmp_path, [("ctle", POINTS[0], 0, {"run.log": short})] +
                   [("ctle", p, 0, {"run.log": CTLE_OK}) for p in POINTS[1:]], ["ctle"])
    text, runs = report(out)
    t = table(text, "ctle")
    assert t["monotonic_codes"] == ["missing", "8", "8", "8"]
    assert "monotonic_codes" not in runs[("ctle", POINTS[0])]["figures"]
    assert "ctle at %s: figure monotonic_codes missing (row ctle_monotonic names it)" % POINTS[0] in failures(text)
    # a figure that only one point printed is missing at the others, not zero
    (tmp_path / "b").mkdir()
    out2 = make_run(tmp_path / "b", [("ctle", POINTS[0], 0, {"run.log": CTLE_OK + ["only_here = 0.5"]})] +
                    [("ctle", p, 0, {"run.log": CTLE_OK}) for p in POINTS[1:]], ["ctle"])
    assert table(report(out2)[0], "ctle")["only_here"] == ["0.5", "missing", "missing", "missing"]


def test_a_failed_measure_is_no_figure(tmp_path):
    lines = CTLE_OK[:3] + ["gain_5g_code7_db = failed"]
    out = make_run(tmp_path, [("ctle", POINTS[0], 0, {"run.log": lines})], ["ctle"])
    text, _ = report(out)
    assert "ctle at %s: run.log: measure gain_5g_code7_db failed" % POINTS[0] in failures(text)
    assert table(text, "ctle")["gain_5g_code7_db"][0] == "garbled or failed"


def test_a_bench_that_is_not_there_is_a_failure_at_every_point(tmp_path):
    out = make_run(tmp_path, [("detector_mismatch", p, None, None) for p in POINTS], ["detector_mismatch"])
    text, _ = report(out)
    f = failures(text)
    for p in POINTS:
        assert any(x.startswith("detector_mismatch at %s: bench not found" % p) for x in f)
    t = table(text, "detector_mismatch")
    assert t["(run)"] == ["bench not found"] * 4
    # the rows' figures are listed, as not found, never as a number
    assert t["sign_errors"] == ["bench not found"] * 4 and t["samples"] == ["bench not found"] * 4


def test_a_run_that_cannot_start_is_a_failure_with_its_reason(tmp_path):
    out = make_run(tmp_path, [("ctle", POINTS[0], 1, None)] +
                   [("ctle", p, 0, {"run.log": CTLE_OK}) for p in POINTS[1:]], ["ctle"])
    text, _ = report(out)
    f = failures(text)
    assert "ctle at %s: signoff sim exited 1: SIGNOFF ERROR: ngspice failed at %s: Timestep too small" % (
        POINTS[0], POINTS[0]) in f
    assert "ctle at %s: no run folder spec/ctle" % POINTS[0] in f
    assert table(text, "ctle")["peaking_code7_db"] == ["missing", "7.5", "7.5", "7.5"]


def test_an_ngspice_error_in_the_log_is_a_failure(tmp_path):
    lines = CTLE_OK + ["doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-20: trouble with node 'x'"]
    out = make_run(tmp_path, [("ctle", POINTS[0], 0, {"run.log": lines})], ["ctle"])
    text, runs = report(out)
    assert any("ngspice error, line 5" in x for x in failures(text))
    assert runs[("ctle", POINTS[0])]["notes"]


def test_a_figure_beyond_a_row_is_named_with_the_row_and_the_excess(tmp_path):
    over = ["peaking_code0_db = 1.25", "peaking_code7_db = 5.5", "monotonic_codes = 8"]
    out = make_run(tmp_path, [("ctle", POINTS[0], 0, {"run.log": over})], ["ctle"])
    text, _ = report(out)
    part = text.split("## Beyond a locked row's limit (information)\n", 1)[1].split("\n## ", 1)[0]
    assert ("ctle.peaking_code0_db at %s: 1.25 dB, beyond row ctle_peaking_min_code (at most 1, locked at ss) "
            "by 0.25 dB" % POINTS[0]) in part
    assert ("ctle.peaking_code7_db at %s: 5.5 dB, beyond row ctle_peaking_max_code (at least 6, locked at ss) "
            "by 0.5 dB" % POINTS[0]) in part
    # every value printed under a name is judged: the worst one counts
    out2 = tmp_path / "two"
    out2.mkdir()
    o = make_run(out2, [("ctle", POINTS[1], 0, {"run.log": ["monotonic_codes = 8", "monotonic_codes = 6"] +
                                                  CTLE_OK[:2]})], ["ctle"])
    text2, _ = report(o)
    assert table(text2, "ctle")["monotonic_codes"][1] == "8, 6"
    assert "ctle.monotonic_codes at %s: 6 codes, beyond row ctle_monotonic (at least 8, locked at every corner) by 2 codes" % (
        POINTS[1]) in text2


def test_a_garbled_plan_fails(tmp_path):
    out = tmp_path / "run"
    out.mkdir()
    (out / "plan.json").write_text("{not json")
    with pytest.raises(pvt.RunError):
        pvt.load_run(str(out))
    (out / "plan.json").write_text(json.dumps({"points": [], "benches": []}))
    with pytest.raises(pvt.RunError, match="no tree"):
        pvt.load_run(str(out))


def test_operating_point_notes_are_counted_not_failed(tmp_path):
    lines = ["Warning: singular matrix:  check node n.x1#di", "Note: Starting dynamic gmin stepping",
             "Warning: Dynamic gmin stepping failed", "Note: Starting source stepping",
             "Warning: singular matrix:  check node n.x2#di"] + CTLE_OK
    out = make_run(tmp_path, [("ctle", POINTS[0], 0, {"run.log": lines})], ["ctle"])
    text, _ = report(out)
    assert [f for f in failures(text) if f.startswith("ctle at %s:" % POINTS[0])] == []
    assert table(text, "ctle")["(operating point notes)"][0] == (
        "singular matrix x2 (first run.log line 1); starting dynamic gmin stepping x1 (first run.log line 2); "
        "gmin stepping failed x1 (first run.log line 3); starting source stepping x1 (first run.log line 4)")


def test_a_row_with_at_is_folded_into_the_point_run(tmp_path):
    chain = pvt.read_chain(pvt.CONFIG)
    keys = pvt.at_keys(chain)
    # the locked rows with at: eye_height_wires_doubled (cwire), and the lane's rows at ss 0 C
    # and at ff 100 C 0.665 V (temp, vdd)
    assert keys == {"lane": ["cwire", "temp", "vdd"]}
    points = {p["name"]: p for p in pvt.read_points()}
    jobs = pvt.plan_jobs(str(tmp_path), ["lane", "ctle"], list(points.values()), ["lane", "ctle"], keys)
    for j in jobs:
        if j["bench"] == "lane":
            p = points[j["point"]]
            t, v = str(float(p["temp"])), str(float(p["vdd"]))
            assert j["args"][8:14] == ["--at", "cwire=1.5e-16", "--at", "temp=" + t, "--at", "vdd=" + v]
            # the folder as signoff names it (seen: demux8 --corner tt --at temp=0.0 --at vdd=0.665
            # --at cwire=1.5e-16 ran in spec/demux8/tt_cwire_1.5e-16_temp_0.0_vdd_0.665)
            assert j["run_point"] == "%s_cwire_1.5e-16_temp_%s_vdd_%s" % (j["point"], t, v)
        else:
            assert "--at" not in j["args"] and j["run_point"] == j["point"]
    # the report reads the run folder under the name signoff gives it
    out = make_run(tmp_path, [("lane", POINTS[0], 0, None)], ["lane"])
    plan = json.load(open(os.path.join(out, "plan.json")))
    plan["results"][0]["run_point"] = POINTS[0] + "_cwire_1.5e-16"
    json.dump(plan, open(os.path.join(out, "plan.json"), "w"))
    d = os.path.join(out, POINTS[0], "lane", "spec", "lane", POINTS[0] + "_cwire_1.5e-16")
    os.makedirs(d)
    open(os.path.join(d, "command.log"), "w").write("symbol_errors = 0\nbench_cpu_s = 900.5\n")
    text, runs = report(out)
    assert runs[("lane", POINTS[0])]["figures"]["symbol_errors"] == [0.0]
    assert table(text, "lane")["bench_cpu_s"][0] == "900.5"
    assert not [f for f in failures(text) if f.startswith("lane at %s:" % POINTS[0]) and "symbol_errors" in f]
