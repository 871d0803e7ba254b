import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/flow"
POST = ROOT / "benches/post_flow.py"
DESIGN = "sky130hd/jesquad_ctl/base"


def work_folder(tmp_path):
    """Lay the case's reports out as the flow script leaves them."""
    work = tmp_path / "work"
    for kind in ("logs", "reports"):
        shutil.copytree(CASE / kind, work / "orfs" / kind / DESIGN)
    for corner in ("slow", "fast"):
        shutil.copy(CASE / f"sta_{corner}.rpt", work)
    return work


def run_post(work):
    result = subprocess.run([sys.executable, str(POST), str(work)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def report(work, name):
    return work / "orfs/reports" / DESIGN / name


def log(work, name):
    return work / "orfs/logs" / DESIGN / name


# KNOWN REPORTS

def test_known_reports(tmp_path):
    status, figures, _ = run_post(work_folder(tmp_path))
    assert status == 0
    assert figures["synth_check"] == 1
    assert figures["route_drc"] == 3
    assert figures["antenna"] == 3
    assert figures["klayout_drc"] == 2
    assert figures["final_checks"] == 5
    assert figures["violations"] == 14
    assert figures["slack_slow_ns"] == pytest.approx(-0.0425)
    assert figures["slack_fast_ns"] == pytest.approx(0.1482)


def test_setup_worse_than_hold(tmp_path):
    work = work_folder(tmp_path)
    (work / "sta_fast.rpt").write_text("worst slack max -1.5000\nworst slack min 0.2000\n")
    status, figures, _ = run_post(work)
    assert status == 0
    assert figures["slack_fast_ns"] == pytest.approx(-1.5)


def test_clean_reports(tmp_path):
    work = work_folder(tmp_path)
    report(work, "5_route_drc.rpt").write_text("")
    report(work, "synth_check.txt").write_text("Found and reported 0 problems.\n")
    log(work, "5_2_route.log").write_text(
        "[INFO DRT-0199]   Number of violations = 2.\n[INFO DRT-0199]   Number of violations = 0.\n"
        "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n")
    text = report(work, "6_drc.lyrdb").read_text()
    start, end = text.index(" <items>"), text.index("</items>") + len("</items>\n")
    report(work, "6_drc.lyrdb").write_text(text[:start] + " <items>\n </items>\n" + text[end:])
    metrics = log(work, "6_report.json")
    metrics.write_text(metrics.read_text().replace('max_slew": 1', 'max_slew": 0')
                       .replace('hold_violation_count": 4', 'hold_violation_count": 0'))
    status, figures, _ = run_post(work)
    assert status == 0
    assert figures["violations"] == 0


def test_router_count_outweighs_empty_report(tmp_path):
    work = work_folder(tmp_path)
    report(work, "5_route_drc.rpt").write_text("")
    status, figures, _ = run_post(work)
    assert status == 0
    assert figures["route_drc"] == 3


# MISSING OR GARBLED REPORTS

@pytest.mark.parametrize("name", ["5_route_drc.rpt", "6_drc.lyrdb", "synth_check.txt"])
def test_missing_report_fails(tmp_path, name):
    work = work_folder(tmp_path)
    report(work, name).unlink()
    status, figures, stderr = run_post(work)
    assert status != 0 and "violations" not in figures
    assert "missing" in stderr


@pytest.mark.parametrize("name", ["5_2_route.log", "6_report.json"])
def test_missing_log_fails(tmp_path, name):
    work = work_folder(tmp_path)
    log(work, name).unlink()
    status, figures, _ = run_post(work)
    assert status != 0 and "violations" not in figures


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_missing_timing_fails(tmp_path, corner):
    work = work_folder(tmp_path)
    (work / f"sta_{corner}.rpt").unlink()
    status, figures, _ = run_post(work)
    assert status != 0 and f"slack_{corner}_ns" not in figures


def test_timing_without_hold_fails(tmp_path):
    work = work_folder(tmp_path)
    (work / "sta_slow.rpt").write_text("worst slack max 24405.1875\n")
    status, _, _ = run_post(work)
    assert status != 0


def test_timing_error_fails(tmp_path):
    work = work_folder(tmp_path)
    with open(work / "sta_slow.rpt", "a") as handle:
        handle.write("[ERROR STA-0164] spef file not found.\n")
    status, _, _ = run_post(work)
    assert status != 0


def test_route_log_without_count_fails(tmp_path):
    work = work_folder(tmp_path)
    log(work, "5_2_route.log").write_text("[INFO ANT-0002] Found 0 net violations.\n"
                                           "[INFO ANT-0001] Found 0 pin violations.\n")
    status, _, _ = run_post(work)
    assert status != 0


def test_synthesis_check_without_count_fails(tmp_path):
    work = work_folder(tmp_path)
    report(work, "synth_check.txt").write_text("Checking module jesquad_ctl...\n")
    status, _, _ = run_post(work)
    assert status != 0


def test_garbled_drc_database_fails(tmp_path):
    work = work_folder(tmp_path)
    report(work, "6_drc.lyrdb").write_text("<report-database><items><item>")
    status, _, _ = run_post(work)
    assert status != 0


def test_drc_database_without_items_fails(tmp_path):
    work = work_folder(tmp_path)
    text = report(work, "6_drc.lyrdb").read_text()
    start, end = text.index(" <items>"), text.index("</items>") + len("</items>\n")
    report(work, "6_drc.lyrdb").write_text(text[:start] + text[end:])
    status, _, stderr = run_post(work)
    assert status != 0 and "items" in stderr


def test_metrics_without_a_check_fails(tmp_path):
    work = work_folder(tmp_path)
    metrics = log(work, "6_report.json")
    metrics.write_text(metrics.read_text().replace('"finish__timing__drv__max_cap": 0,', ""))
    status, _, stderr = run_post(work)
    assert status != 0 and "max_cap" in stderr


def test_garbled_metrics_fail(tmp_path):
    work = work_folder(tmp_path)
    log(work, "6_report.json").write_text("{ finish__timing")
    status, _, _ = run_post(work)
    assert status != 0
