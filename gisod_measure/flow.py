import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "gisod_seq"
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}

# metric files of the flow and the keys read from each
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_KEYS = ("finish__timing__setup__ws", "finish__timing__hold__ws",
               "finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
               "finish__timing__drv__max_fanout")


class FlowReportError(RuntimeError):
    pass


def _metrics(path, keys):
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowReportError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise FlowReportError(f"{path} holds no metric table")
    values = {}
    for key in keys:
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowReportError(f"{path} has no number for {key}")
        values[key] = float(value)
    return values


def _drc_markers(path):
    """Markers in a KLayout report database; a category with no marker is clean."""
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise FlowReportError(f"{path} is missing") from None
    except ElementTree.ParseError as error:
        raise FlowReportError(f"{path} is not a report database: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise FlowReportError(f"{path} has no categories or items section")
    return len(items.findall("item"))


def _check_corners(log_path):
    try:
        text = Path(log_path).read_text()
    except FileNotFoundError:
        raise FlowReportError(f"{log_path} is missing") from None
    for corner in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} \S+", text, re.MULTILINE):
            raise FlowReportError(f"{log_path} shows no Liberty read for the {corner} corner")


def _check_derate(sdc_path):
    try:
        text = Path(sdc_path).read_text()
    except FileNotFoundError:
        raise FlowReportError(f"{sdc_path} is missing") from None
    for edge, factor in DERATE.items():
        found = re.findall(rf"^set_timing_derate -{edge} ([0-9.]+)\s*$", text, re.MULTILINE)
        if not found or any(abs(float(value) - factor) > 1e-6 for value in found):
            raise FlowReportError(f"{sdc_path} does not derate {edge} paths by {factor}")


def flow_figures(work):
    """Worst setup and hold slack over both corners, and the violations left after routing."""
    work = Path(work)
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"

    _check_corners(logs / "6_report.log")
    _check_derate(results / "6_final.sdc")
    finish = _metrics(logs / "6_report.json", FINISH_KEYS)
    route = _metrics(logs / "5_2_route.json", ROUTE_KEYS)
    markers = _drc_markers(reports / "6_drc.lyrdb")

    counts = [route[key] for key in ROUTE_KEYS] + [finish[key] for key in FINISH_KEYS[2:]]
    if any(count < 0 or count != int(count) for count in counts):
        raise FlowReportError(f"a violation count in {logs} is not a whole number")
    return {
        "setup_slack_ns": finish["finish__timing__setup__ws"],
        "hold_slack_ns": finish["finish__timing__hold__ws"],
        "violations": int(sum(counts)) + markers,
    }


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m gisod_measure.flow WORK_HOME", file=sys.stderr)
        return 2
    try:
        figures = flow_figures(argv[0])
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
