"""Figures read from the logic benches' logs and from the stock flow's reports."""

import json
import re
from pathlib import Path

DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")


class ReportError(ValueError):
    pass


def one_count(text, name):
    found = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one line '{name} = N', found {len(found)}")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise ReportError(f"unparsed value of {name}: {found[0]}")
    return int(found[0])


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def read_json(path):
    try:
        return json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"unreadable {path}: {error}") from error


def metric(metrics, key):
    if key not in metrics:
        raise ReportError(f"metric {key} missing")
    try:
        return float(metrics[key])
    except (TypeError, ValueError) as error:
        raise ReportError(f"metric {key} is not a number: {metrics[key]!r}") from error


def corner_slacks(text):
    slacks = {}
    corner = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if match := re.fullmatch(r"corner (\w+)", line):
            corner = match.group(1)
        elif match := re.fullmatch(r"worst slack (max|min) (-?\d+(?:\.\d+)?)", line):
            if corner is None:
                raise ReportError(f"slack before any corner: {line}")
            slacks[corner, match.group(1)] = float(match.group(2))
        else:
            raise ReportError(f"unparsed line in the corner report: {line}")
    return slacks


def route_violations(route_metrics, drc_report):
    drc = int(metric(route_metrics, "detailedroute__route__drc_errors"))
    antenna = int(metric(route_metrics, "detailedroute__antenna__violating__nets"))
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != drc:
        raise ReportError(f"the router counts {drc} violations but its report lists {listed}")
    return drc + antenna


def flow_figures(reports, logs, results):
    reports, logs, results = Path(reports), Path(logs), Path(results)
    sdc = read(results / "6_final.sdc")
    for line in DERATES:
        if line not in sdc:
            raise ReportError(f"the final constraints lack '{line}'")

    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    for key in (("slow", "max"), ("fast", "min")):
        if key not in slacks:
            raise ReportError(f"the corner report lacks the {key[1]} slack of corner {key[0]}")

    violations = route_violations(read_json(logs / "5_2_route.json"), read(reports / "5_route_drc.rpt"))
    final = read_json(logs / "6_report.json")
    return {
        "route_violations": violations,
        "setup_slack_ns": slacks["slow", "max"],
        "hold_slack_ns": slacks["fast", "min"],
        "cell_count": int(metric(final, "finish__design__instance__count__stdcell")),
        "cell_area_um2": metric(final, "finish__design__instance__area__stdcell"),
        "die_area_um2": metric(final, "finish__design__die__area"),
    }
