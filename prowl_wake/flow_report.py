"""Flow report reader"""

import json
import xml.etree.ElementTree as ElementTree
import math
import sys
from pathlib import Path

STAGE = Path("sky130hd") / "wake_corr" / "base"
PERIOD_NS = 590.0
TIME_KEYS = (
    "period_ns",
    "setup_slack_ns",
    "hold_slack_ns",
    "max_slew_violations",
    "max_capacitance_violations",
    "max_fanout_violations",
)
ROUTE_KEYS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
)
FINISH_KEYS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
    "finish__design__instance__count__stdcell",
    "finish__design__instance__area__stdcell",
    "finish__design__instance__count__class:tap_cell",
    "finish__design__core__area",
)


class FlowReportError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value) or abs(value) >= 1e29:
        raise FlowReportError(f"{where}: {text} is no figure (no constrained path?)")
    return value


def count(value, where):
    if value != int(value) or value < 0:
        raise FlowReportError(f"{where}: {value} is not a count")
    return int(value)


def read_time(path, corner):
    """One corner's report as the flow's time.tcl writes it: a key and a value on each line."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such file")
    fields = {}
    for number_of_line, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise FlowReportError(f"{path}:{number_of_line}: expected a key and a value, got '{line}'")
        fields[words[0]] = words[1]
    if fields.get("corner") != corner:
        raise FlowReportError(f"{path}: timed at corner '{fields.get('corner')}', expected '{corner}'")
    figures = {}
    for key in TIME_KEYS:
        if key not in fields:
            raise FlowReportError(f"{path}: no {key}")
        figures[key] = number(fields[key], f"{path}: {key}")
    if abs(figures["period_ns"] - PERIOD_NS) > 1e-3:
        raise FlowReportError(f"{path}: clk period {figures['period_ns']} ns, expected {PERIOD_NS} ns")
    for key in TIME_KEYS[3:]:
        figures[key] = count(figures[key], f"{path}: {key}")
    return figures


def read_metrics(path, keys):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such file")
    try:
        metrics = json.loads(path.read_text(errors="replace"))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path}: not a table of metrics")
    found = {}
    for key in keys:
        if key not in metrics:
            raise FlowReportError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowReportError(f"{path}: {key} is '{value}', not a number")
        found[key] = value
    return found


def drc_markers(path):
    """Markers in the detailed router's DRC report, which is empty when the route is clean."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such file")
    return sum(1 for line in path.read_text(errors="replace").splitlines() if line.startswith("violation type:"))


def klayout_markers(path):
    """Markers in KLayout's report database of the final GDS."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such file")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowReportError(f"{path}: not a report database ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        raise FlowReportError(f"{path}: not a report database with categories and items")
    if not len(root.find("categories")):
        raise FlowReportError(f"{path}: the DRC deck checked no rule")
    return len(items.findall("item"))


def figures(build):
    """The flow's figures from its build folder (WORK_HOME)."""
    build = Path(build)
    reports = build / "reports" / STAGE
    logs = build / "logs" / STAGE

    # read the routing, the final report and both corners
    route = read_metrics(logs / "5_2_route.json", ROUTE_KEYS)
    finish = read_metrics(logs / "6_report.json", FINISH_KEYS)
    slow = read_time(reports / "time_slow.rpt", "slow")
    fast = read_time(reports / "time_fast.rpt", "fast")

    # check the DRC report against the router's count
    drc = count(route["detailedroute__route__drc_errors"], "detailed route DRC errors")
    markers = drc_markers(reports / "5_route_drc.rpt")
    if markers != drc:
        raise FlowReportError(f"{reports / '5_route_drc.rpt'}: {markers} markers, but the router counted {drc}")
    if not (reports / "drt_antennas.log").is_file():
        raise FlowReportError(f"{reports / 'drt_antennas.log'}: no such file")

    # add up the violations
    parts = {
        "detailed route DRC": drc,
        "KLayout DRC": klayout_markers(reports / "6_drc.lyrdb"),
        "antenna nets": count(route["detailedroute__antenna__violating__nets"], "antenna nets"),
        "flow max slew": count(finish["finish__timing__drv__max_slew"], "flow max slew"),
        "flow max capacitance": count(finish["finish__timing__drv__max_cap"], "flow max capacitance"),
        "flow max fanout": count(finish["finish__timing__drv__max_fanout"], "flow max fanout"),
    }
    for name, corner in (("slow", slow), ("fast", fast)):
        parts[f"{name} max slew"] = corner["max_slew_violations"]
        parts[f"{name} max capacitance"] = corner["max_capacitance_violations"]
        parts[f"{name} max fanout"] = corner["max_fanout_violations"]

    cells = count(finish["finish__design__instance__count__stdcell"], "cell count")
    taps = count(finish["finish__design__instance__count__class:tap_cell"], "tap cells")
    return {
        "setup_slack_ns": slow["setup_slack_ns"],
        "hold_slack_ns": fast["hold_slack_ns"],
        "violations": sum(parts.values()),
        "parts": parts,
        "slow_hold_slack_ns": slow["hold_slack_ns"],
        "fast_setup_slack_ns": fast["setup_slack_ns"],
        "cell_area_um2": finish["finish__design__instance__area__stdcell"],
        "core_area_um2": finish["finish__design__core__area"],
        "cells": cells - taps,
        "tap_cells": taps,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m prowl_wake.flow_report BUILD", file=sys.stderr)
        return 2
    try:
        result = figures(argv[0])
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    # print the breakdown, then the figures
    for name, value in result["parts"].items():
        print(f"flow: {name}: {value}")
    print(f"flow: hold slack at the slow corner {result['slow_hold_slack_ns']:.3f} ns, "
          f"setup slack at the fast corner {result['fast_setup_slack_ns']:.3f} ns")
    print(f"flow: {result['cells']} cells and {result['tap_cells']} tap cells, "
          f"{result['cell_area_um2']:.0f} um2 of cells in a core of {result['core_area_um2']:.0f} um2")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.3f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
