import json

import pytest

from sundew.reports import ReportError, corner_slacks, flow_figures, one_count, route_violations

CORNERS = """corner slow
worst slack max 297.6981
worst slack min 0.2706
corner fast
worst slack max 299.2449
worst slack min -0.1296
"""

DRC_TWO = """violation type: Short
	srcs: net12 net40
	bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: EOL
	srcs: net7
	bbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met2
"""

SDC = """create_clock -name clk -period 1000.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""

ROUTE = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
FINAL = {
    "finish__design__instance__count__stdcell": 123,
    "finish__design__instance__area__stdcell": 1019.73,
    "finish__design__die__area": 2918.7,
}


def test_count_read_once():
    assert one_count("D* 1: code 3\nfailures = 17\n", "failures") == 17


@pytest.mark.parametrize("text", ["", "failures = 1\nfailures = 0\n", "failures = x\n", "failures = -2\n"])
def test_count_missing_doubled_or_garbled_fails(text):
    with pytest.raises(ReportError):
        one_count(text, "failures")


def test_corner_slacks_kept_apart():
    slacks = corner_slacks(CORNERS)
    assert slacks["slow", "max"] == 297.6981
    assert slacks["fast", "min"] == -0.1296
    assert slacks["slow", "min"] == 0.2706


@pytest.mark.parametrize("text", ["worst slack max 1.0\n", "corner slow\nworst slack max 1.0 ns\n", "corner slow\nslack 2\n"])
def test_corner_report_garbled_fails(text):
    with pytest.raises(ReportError):
        corner_slacks(text)


def test_route_violations_add_drc_and_antenna():
    assert route_violations(ROUTE, "") == 0
    metrics = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}
    assert route_violations(metrics, DRC_TWO) == 3


def test_route_count_against_report():
    with pytest.raises(ReportError):
        route_violations(ROUTE, DRC_TWO)
    with pytest.raises(ReportError):
        route_violations({"detailedroute__route__drc_errors": 0}, "")


def write_run(root, corners=CORNERS, sdc=SDC, route=ROUTE, final=FINAL):
    reports, logs, results = root / "reports", root / "logs", root / "results"
    for folder in (reports, logs, results):
        folder.mkdir()
    (reports / "6_corners.rpt").write_text(corners)
    (reports / "5_route_drc.rpt").write_text("")
    (results / "6_final.sdc").write_text(sdc)
    (logs / "5_2_route.json").write_text(json.dumps(route))
    (logs / "6_report.json").write_text(json.dumps(final))
    return reports, logs, results


def test_flow_figures_from_a_run(tmp_path):
    figures = flow_figures(*write_run(tmp_path))
    assert figures["route_violations"] == 0
    assert figures["setup_slack_ns"] == 297.6981
    assert figures["hold_slack_ns"] == -0.1296
    assert figures["cell_count"] == 123
    assert figures["cell_area_um2"] == 1019.73


def test_flow_without_derate_fails(tmp_path):
    with pytest.raises(ReportError):
        flow_figures(*write_run(tmp_path, sdc=SDC.replace("-late 1.0500", "-late 1.0000")))


def test_flow_without_fast_corner_fails(tmp_path):
    with pytest.raises(ReportError):
        flow_figures(*write_run(tmp_path, corners=CORNERS.split("corner fast")[0]))


def test_flow_missing_or_garbled_report_fails(tmp_path):
    reports, logs, results = write_run(tmp_path)
    (reports / "5_route_drc.rpt").unlink()
    with pytest.raises(ReportError):
        flow_figures(reports, logs, results)
    (reports / "5_route_drc.rpt").write_text("")
    (logs / "6_report.json").write_text("{not json")
    with pytest.raises(ReportError):
        flow_figures(reports, logs, results)
