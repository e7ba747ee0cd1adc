"""The results table (scripts/results_table.py) from a synthetic sign-off run folder: each
row's source as the README shows it (transistors with the netlist; model, Verilator and
Icarus rows with none), symbol counts from the bench that made the figure, and refusal of
a garbled table."""
import importlib.util
import json
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("results_table", os.path.join(ROOT, "scripts", "results_table.py"))
rt = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rt)

ABOUT = {
    "lane_prbs": "Symbol errors, PRBS7 PAM4 at 10 GBd through the 7 dB channel, every corner (transistors, whole lane)",
    "channel_loss": "Loss at 5 GHz of the channel that the lane runs, between matched 100 ohm terminations (ac of its netlist)",
    "model_agreement": "Largest difference of a model eye height from the transistors', of the three eyes, as a share of the transistors' (model against transistors)",
    "ramp_symbols": "Symbols in the supply and temperature ramp run (model estimate)",
    "logic_bench": "Failed checks of the logic's self-checking bench around the model, a case where calibration can't succeed among them (Verilator)",
    "reset_unknown": "Output bits unknown after reset (Icarus)",
}


def make_run(tmp_path, rows, values, figures):
    run = tmp_path / "notar"
    (run / "spec").mkdir(parents=True)
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for about, worst, unit, where, status in rows:
        lines.append("| %s | x | %s | %s | %s |  |  | %s |" % (about, worst, unit, where, status))
    (run / "spec" / "table.md").write_text("\n".join(lines) + "\n")
    (run / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join("%s,%s,%s,%s,%s\n" % v for v in values))
    for (bench, point), fig in figures.items():
        d = run / "spec" / bench / point
        d.mkdir(parents=True)
        (d / ("%s_figures.json" % bench)).write_text(json.dumps(fig))
    return str(run)


def table_rows(text):
    out = {}
    for ln in text.splitlines():
        if ln.startswith("| ") and not ln.startswith("| Row"):
            c = [x.strip() for x in ln.strip("|").split("|")]
            out[c[0]] = {"source": c[5], "corner": c[6], "symbols": c[7], "status": c[8], "figure": c[3]}
    return out


def test_sources_and_symbols_of_each_kind_of_row(tmp_path):
    run = make_run(tmp_path, [
        (ABOUT["lane_prbs"], "0", "symbols", "ss cwire=3e-16", "met on the schematic"),
        (ABOUT["channel_loss"], "7.15", "dB", "tt", "met on the schematic"),
        (ABOUT["model_agreement"], "12.5", "%", "ss", "met on the schematic"),
        (ABOUT["ramp_symbols"], "1048576", "symbols", "tt", "met"),
        (ABOUT["logic_bench"], "0", "checks", "tt", "met"),
        (ABOUT["reset_unknown"], "0", "bits", "tt", "met"),
    ], [
        ("lane_prbs", "ss cwire=3e-16", 0, "symbols", "schematic"),
        ("channel_loss", "tt", 7.15, "dB", "schematic"),
        ("model_agreement", "ss", 12.5, "%", "schematic"),
        ("ramp_symbols", "tt", 1048576, "symbols", "schematic"),
        ("logic_bench", "tt", 0, "checks", "schematic"),
        ("reset_unknown", "tt", 0, "bits", ""),
    ], {
        ("lane", "ss_cwire_3e-16"): {"symbols_simulated": 186, "symbols_compared": 137},
        ("lane", "ss"): {"symbols_simulated": 190, "symbols_compared": 141},
        ("lane", "tt"): {"symbols_simulated": 186, "symbols_compared": 137},
        ("model", "tt"): {"symbols_simulated": 1048700, "symbols_compared": 1048576},
    })
    rows = table_rows(rt.build(run, "a test run"))
    assert rows["lane_prbs"]["source"] == "transistors, schematic"
    assert rows["lane_prbs"]["symbols"] == "186 / 137"          # the cwire point's counts
    assert rows["channel_loss"]["source"] == "ac of its netlist, schematic"
    assert rows["channel_loss"]["symbols"] == "-"               # an ac: no symbols
    assert rows["model_agreement"]["source"] == "model against transistors"
    assert rows["model_agreement"]["symbols"] == "190 / 141"    # lane figure, ss corner
    assert rows["ramp_symbols"]["source"] == "model estimate"
    assert rows["ramp_symbols"]["symbols"] == "1048700 / 1048576"
    # the status names signoff/pending when the project's pending list holds the row
    with open(os.path.join(ROOT, "signoff", "pending")) as f:
        listed = any(ln.split()[:1] == ["notar:spec:ramp_symbols"] for ln in f)
    assert rows["ramp_symbols"]["status"] == ("met; on signoff/pending" if listed else "met")
    assert rows["logic_bench"]["source"] == "Verilator"
    assert rows["logic_bench"]["symbols"] == "-"
    assert rows["reset_unknown"]["source"] == "Icarus"


def test_a_row_not_measured_keeps_its_source_and_no_symbols(tmp_path):
    run = make_run(tmp_path, [(ABOUT["logic_bench"], "", "checks", "", "not measured")], [], {})
    rows = table_rows(rt.build(run, "a test run"))
    with open(os.path.join(ROOT, "signoff", "pending")) as f:
        listed = any(ln.split()[:1] == ["notar:spec:logic_bench"] for ln in f)
    assert rows["logic_bench"] == {"source": "Verilator", "corner": "-", "symbols": "-",
                                   "status": "not measured" + ("; on signoff/pending" if listed else ""),
                                   "figure": "-"}


def test_limit_rows_name_the_bench_of_each_row():
    text = open(os.path.join(ROOT, "signoff", "notar.limits.toml")).read()
    rows = rt.limit_rows(text)
    assert rows[ABOUT["lane_prbs"]] == ("lane_prbs", "lane")
    assert rows[ABOUT["ramp_symbols"]] == ("ramp_symbols", "model")
    assert rows[ABOUT["logic_bench"]] == ("logic_bench", "logic")


def test_garbled_table_fails(tmp_path):
    run = make_run(tmp_path, [], [], {})
    (tmp_path / "notar" / "spec" / "table.md").write_text(
        "| Row | Limit |\n|---|---|\n| a | b | c |\n")
    with pytest.raises(SystemExit):
        rt.build(run, "x")
    (tmp_path / "notar" / "spec" / "table.md").write_text("no table\n")
    with pytest.raises(SystemExit):
        rt.build(run, "x")


def test_garbled_figures_file_fails(tmp_path):
    run = make_run(tmp_path, [(ABOUT["lane_prbs"], "0", "symbols", "tt", "met")],
                   [("lane_prbs", "tt", 0, "symbols", "schematic")],
                   {("lane", "tt"): {"symbols_simulated": 186, "symbols_compared": 137}})
    (tmp_path / "notar" / "spec" / "lane" / "tt" / "lane_figures.json").write_text("{symbols: 186")
    with pytest.raises(ValueError):
        rt.build(run, "x")


def test_symbol_counts_of_the_lane_and_of_the_ami_run(tmp_path):
    # the lane names symbols_simulated, the IBIS-AMI bench symbols_sent; a count not printed is None
    for bench, point, fig in (("lane", "tt", {"symbols_simulated": 186, "symbols_compared": 137}),
                              ("ami", "tt", {"symbols_sent": 120000, "symbols_compared": 54885}),
                              ("model", "tt", {"symbols_compared": 1000})):
        d = tmp_path / "spec" / bench / point
        d.mkdir(parents=True)
        (d / ("%s_figures.json" % bench)).write_text(json.dumps(fig))
    assert rt.bench_symbols(str(tmp_path), "lane") == {"tt": (186, 137)}
    assert rt.bench_symbols(str(tmp_path), "ami") == {"tt": (120000, 54885)}
    assert rt.bench_symbols(str(tmp_path), "model") == {"tt": (None, 1000)}
