import json

import pytest

from gisod_measure.flow import FlowReportError, flow_figures, main

BASE = ("sky130hd", "gisod_seq", "base")


def write_flow(work, setup=13.2, hold=0.11, drc_errors=0, antenna=0, slew=0, markers=0,
               corners=("slow", "fast"), derate=(0.95, 1.05)):
    logs = work.joinpath("logs", *BASE)
    reports = work.joinpath("reports", *BASE)
    results = work.joinpath("results", *BASE)
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    finish = {"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold,
              "finish__timing__drv__max_slew": slew, "finish__timing__drv__max_cap": 0,
              "finish__timing__drv__max_fanout": 0}
    route = {"detailedroute__route__drc_errors": drc_errors,
             "detailedroute__antenna__violating__nets": antenna}
    (logs / "6_report.json").write_text(json.dumps(finish))
    (logs / "5_2_route.json").write_text(json.dumps(route))
    (logs / "6_report.log").write_text("".join(
        f"read_liberty -corner {corner} /lib/{corner}.lib\n" for corner in corners))
    (results / "6_final.sdc").write_text(
        f"set_timing_derate -early {derate[0]:.4f}\nset_timing_derate -late {derate[1]:.4f}\n")
    items = "".join("<item><category>'m1.1'</category><value>box</value></item>"
                    for _ in range(markers))
    (reports / "6_drc.lyrdb").write_text(
        "<?xml version='1.0' encoding='utf-8'?><report-database><categories>"
        f"<category><name>m1.1</name></category></categories><cells/><items>{items}</items>"
        "</report-database>")
    return work


def test_known_answer(tmp_path):
    work = write_flow(tmp_path, setup=-0.25, hold=0.04, drc_errors=2, antenna=1, slew=3,
                      markers=4)
    assert flow_figures(work) == {"setup_slack_ns": -0.25, "hold_slack_ns": 0.04,
                                  "violations": 10}


def test_clean_run_prints_three_figures(tmp_path, capsys):
    assert main([str(write_flow(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 13.2000", "hold_slack_ns = 0.1100", "violations = 0"]


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_key", "text_value"])
def test_damaged_metrics_fail(tmp_path, damage):
    work = write_flow(tmp_path)
    path = work.joinpath("logs", *BASE, "6_report.json")
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text()[:30])
    elif damage == "no_key":
        path.write_text(json.dumps({"finish__timing__setup__ws": 1.0}))
    else:
        path.write_text(json.dumps({"finish__timing__setup__ws": "n/a"}))
    with pytest.raises(FlowReportError):
        flow_figures(work)


def test_garbled_drc_report_fails(tmp_path, capsys):
    work = write_flow(tmp_path, markers=2)
    path = work.joinpath("reports", *BASE, "6_drc.lyrdb")
    path.write_text(path.read_text()[:-40])
    assert main([str(work)]) == 1
    assert " = " not in capsys.readouterr().out


def test_missing_route_report_fails(tmp_path):
    work = write_flow(tmp_path)
    work.joinpath("logs", *BASE, "5_2_route.json").unlink()
    with pytest.raises(FlowReportError, match="5_2_route.json is missing"):
        flow_figures(work)


def test_one_corner_fails(tmp_path):
    with pytest.raises(FlowReportError, match="fast corner"):
        flow_figures(write_flow(tmp_path, corners=("slow",)))


def test_missing_derate_fails(tmp_path):
    with pytest.raises(FlowReportError, match="late"):
        flow_figures(write_flow(tmp_path, derate=(0.95, 1.0)))
