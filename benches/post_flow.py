import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DESIGN = "sky130hd/jesquad_ctl/base"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"post_flow: missing report {path}")
    return path.read_text()


def last_count(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        raise SystemExit(f"post_flow: no {what} in the report")
    return int(found[-1])


def route_violations(route_log, drc_report):
    from_log = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", "routing count")
    from_report = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    return max(from_log, from_report)


def antenna_violations(route_log):
    nets = last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations", "antenna net count")
    pins = last_count(route_log, r"\[INFO ANT-0001\] Found (\d+) pin violations", "antenna pin count")
    return nets + pins


def synthesis_problems(check_report):
    return last_count(check_report, r"Found and reported (\d+) problems", "synthesis check count")


def klayout_violations(lyrdb):
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise SystemExit(f"post_flow: unreadable DRC database: {error}")
    if root.tag != "report-database" or root.find("categories") is None:
        raise SystemExit("post_flow: DRC database without categories")
    items = root.find("items")
    if items is None:
        raise SystemExit("post_flow: DRC database without items")
    return len(items.findall("item"))


# Design-rule, setup and hold counts that the flow's final report states.
FINAL_CHECKS = [
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
    "finish__timing__drv__setup_violation_count",
    "finish__timing__drv__hold_violation_count",
]


def final_check_violations(metrics_text):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise SystemExit(f"post_flow: unreadable final metrics: {error}")
    missing = [key for key in FINAL_CHECKS if not isinstance(metrics.get(key), (int, float))]
    if missing:
        raise SystemExit(f"post_flow: final metrics lack {', '.join(missing)}")
    return int(sum(metrics[key] for key in FINAL_CHECKS))


def worst_slack(sta_report):
    setup = re.findall(r"^worst slack max (-?[0-9.]+(?:e[-+]?\d+)?)\s*$", sta_report, re.MULTILINE)
    hold = re.findall(r"^worst slack min (-?[0-9.]+(?:e[-+]?\d+)?)\s*$", sta_report, re.MULTILINE)
    if len(setup) != 1 or len(hold) != 1:
        raise SystemExit("post_flow: the timing report has no single setup and hold slack")
    if re.search(r"^\[ERROR", sta_report, re.MULTILINE):
        raise SystemExit("post_flow: the timing session reported an error")
    return min(float(setup[0]), float(hold[0]))


def main(work):
    work = Path(work)
    logs = work / "orfs/logs" / DESIGN
    reports = work / "orfs/reports" / DESIGN
    route_log = read(logs / "5_2_route.log")

    synthesis = synthesis_problems(read(reports / "synth_check.txt"))
    route = route_violations(route_log, read(reports / "5_route_drc.rpt"))
    antenna = antenna_violations(route_log)
    klayout = klayout_violations(read(reports / "6_drc.lyrdb"))
    final = final_check_violations(read(logs / "6_report.json"))
    slow = worst_slack(read(work / "sta_slow.rpt"))
    fast = worst_slack(read(work / "sta_fast.rpt"))

    print(f"synth_check = {synthesis}")
    print(f"route_drc = {route}")
    print(f"antenna = {antenna}")
    print(f"klayout_drc = {klayout}")
    print(f"final_checks = {final}")
    print(f"violations = {synthesis + route + antenna + klayout + final}")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: post_flow.py WORK")
    main(sys.argv[1])
