"""Figures of the NOTAR logic's OpenROAD flow, read from the flow's own reports (bench `flow`).

    route_violations(route_log, drc_report)  the detailed router's last count of violations
        ("[INFO DRT-0199] Number of violations = N." in 5_2_route.log); the DRC report that it
        writes (5_route_drc.rpt) must list as many
    sta_figures(sta_log)                     one corner's timing from flow/sta.tcl's log: worst
        setup and hold slack (report_worst_slack -max / -min) and the clock period, in ps as
        STA prints them, and the count of drivers with loads that the parasitics left out
    derate_pct(sdc_text)                     the derate that STA applies, from its own write_sdc:
        the least of the early and late derates, on cell and net delays, for clock and data
        paths, rise and fall, as a percentage (early 0.95 and late 1.05 give 5)
    collect(work)                            all of the bench's figures from a flow work folder

Each raises FlowReportError when its report is missing, garbled or incomplete: a figure is
never guessed.
"""
import os
import re


class FlowReportError(Exception):
    """A report of the flow is missing, garbled or incomplete."""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DRT_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.I)


def _number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise FlowReportError("%s is not a number: %r" % (what, text))
    return float(text)


def route_violations(route_log, drc_report=None):
    """The detailed router's final violation count. route_log is the text of its log; drc_report
    the text of the DRC report it wrote (None when the file is missing: an error)."""
    counts = []
    for line in route_log.splitlines():
        m = DRT_COUNT.match(line.strip())
        if m:
            if not re.fullmatch(r"\d+", m.group(1)):
                raise FlowReportError("garbled violation count: %r" % line.strip())
            counts.append(int(m.group(1)))
    if not counts:
        raise FlowReportError("the detailed route log states no count of violations")
    if "[INFO DRT-0198] Complete detail routing." not in route_log:
        raise FlowReportError("the detailed route log does not show the router finishing")
    last = counts[-1]
    if drc_report is None:
        raise FlowReportError("the detailed router's DRC report is missing")
    listed = sum(1 for ln in drc_report.splitlines() if DRC_ENTRY.match(ln))
    if listed != last:
        raise FlowReportError("the DRC report lists %d violations, the route log says %d"
                              % (listed, last))
    return last


def sta_figures(sta_log):
    """{'setup_ps', 'hold_ps', 'period_ps', 'corner', 'unannotated'} from flow/sta.tcl's log."""
    fig = {}
    for line in sta_log.splitlines():
        s = line.strip()
        m = re.match(r"^worst slack (max|min)\s+(\S+)$", s)
        if m:
            key = "setup_ps" if m.group(1) == "max" else "hold_ps"
            if key in fig:
                raise FlowReportError("two worst %s slacks in one corner's log" % m.group(1))
            fig[key] = _number(m.group(2), "worst slack " + m.group(1))
            continue
        m = re.match(r"^notar_sta: (corner|period_ps) = (\S+)$", s)
        if m:
            fig[m.group(1)] = m.group(2) if m.group(1) == "corner" else _number(m.group(2), m.group(1))
            continue
        m = re.match(r"^notar_sta: unannotated_loaded_drivers = (\d+)$", s)
        if m:
            fig["unannotated"] = int(m.group(1))
    if "notar_sta: done" not in sta_log:
        raise FlowReportError("the timing script did not finish")
    missing = [k for k in ("corner", "period_ps", "setup_ps", "hold_ps", "unannotated") if k not in fig]
    if missing:
        raise FlowReportError("the timing log lacks " + ", ".join(missing))
    if fig["period_ps"] <= 0:
        raise FlowReportError("the clock period is %g ps" % fig["period_ps"])
    return fig


def derate_pct(sdc_text):
    """Least derate, in %, over early/late x cell/net delay x clock/data x rise/fall, from the
    set_timing_derate lines of STA's write_sdc (lines naming objects are instance derates and
    do not count). An early derate above 1 or a late one below 1 gives a negative figure."""
    seen = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = [w for w in words[1:] if w.startswith("-") and not re.fullmatch(NUMBER, w)]
        rest = [w for w in words[1:] if w not in flags]
        if len(rest) != 1:
            continue  # names objects: an instance or cell derate
        value = _number(rest[0], "derate")
        unknown = set(flags) - {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check",
                                "-clock", "-data", "-rise", "-fall"}
        if unknown:
            raise FlowReportError("set_timing_derate with unknown flags %s" % sorted(unknown))
        sides = [s for s in ("early", "late") if "-" + s in flags] or ["early", "late"]
        kinds = [k for k in ("cell_delay", "net_delay", "cell_check") if "-" + k in flags] \
            or ["cell_delay", "net_delay"]
        paths = [p for p in ("clock", "data") if "-" + p in flags] or ["clock", "data"]
        edges = [e for e in ("rise", "fall") if "-" + e in flags] or ["rise", "fall"]
        for side in sides:
            for kind in kinds:
                for path in paths:
                    for edge in edges:
                        seen[(side, kind, path, edge)] = value
    need = [(s, k, p, e) for s in ("early", "late") for k in ("cell_delay", "net_delay")
            for p in ("clock", "data") for e in ("rise", "fall")]
    missing = [n for n in need if n not in seen]
    if missing:
        raise FlowReportError("no derate for %s" % ", ".join(" ".join(n) for n in missing[:4]))
    pcts = [100.0 * ((1.0 - seen[n]) if n[0] == "early" else (seen[n] - 1.0)) for n in need]
    return round(min(pcts), 6)


def _read(path, what):
    if not os.path.isfile(path):
        raise FlowReportError("%s is missing: %s" % (what, path))
    with open(path, errors="replace") as f:
        return f.read()


def collect(work, design="notar_core"):
    """The bench's figures (ns, %, counts) from a flow work folder (the flow's WORK_HOME)."""
    logs = os.path.join(work, "logs", "asap7", design, "base")
    reports = os.path.join(work, "reports", "asap7", design, "base")
    drc_path = os.path.join(reports, "5_route_drc.rpt")
    fig = {"route_violations": route_violations(
        _read(os.path.join(logs, "5_2_route.log"), "the detailed route log"),
        _read(drc_path, "the DRC report") if os.path.isfile(drc_path) else None)}
    sdc = {}
    for corner in ("slow", "fast"):
        t = sta_figures(_read(os.path.join(logs, "notar_sta_%s.log" % corner), "the %s timing log" % corner))
        if t["corner"] != corner:
            raise FlowReportError("the %s timing log is of corner %s" % (corner, t["corner"]))
        if t["unannotated"] != 0:
            raise FlowReportError("%d loaded drivers without parasitics at %s" % (t["unannotated"], corner))
        fig["setup_slack_%s_ns" % corner] = t["setup_ps"] / 1000.0
        fig["hold_slack_%s_ns" % corner] = t["hold_ps"] / 1000.0
        fig["period_%s_ns" % corner] = t["period_ps"] / 1000.0
        sdc[corner] = derate_pct(_read(os.path.join(reports, "notar_sta_%s.sdc" % corner),
                                       "STA's constraints at %s" % corner))
    fig["derate_pct"] = min(sdc.values())
    fig["period_ns"] = max(fig.pop("period_slow_ns"), fig.pop("period_fast_ns"))
    return fig
