"""ocova.ramp_flow: the figures read from a flow run's logs and reports, and a missing or
unreadable one failing. The run folder is written here in the flow's own formats (the lines
copied from a run of flow/run.sh, 2026-12-23)."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

from ocova import ramp_flow
from ocova.ramp_flow import SUB, FlowError

ROOT = Path(__file__).resolve().parent.parent

REPORT_LOG = """\
Design area 28718 um^2 46% utilization.
ocova corner slow setup worst slack 35.7964 ns
ocova corner slow hold worst slack 0.3853 ns
ocova corner fast setup worst slack 38.2036 ns
ocova corner fast hold worst slack 0.1258 ns
"""
ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 2.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
check_antennas -report_file drt_antennas.log
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""
DRC_ENTRY = """\
  violation type: Short
    srcs: net1 net2
    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2
"""


def make_run(tmp_path, report_log=REPORT_LOG, route_log=ROUTE_LOG, drc_rpt="",
             setup_ws=35.7964, hold_ws=0.125806, gds=True):
    logs, reports, results = (tmp_path / d / SUB for d in ("logs", "reports", "results"))
    for d in (logs, reports, results):
        d.mkdir(parents=True)
    (logs / "6_report.log").write_text(report_log)
    (logs / "6_report.json").write_text(json.dumps(
        {"finish__timing__setup__ws": setup_ws, "finish__timing__hold__ws": hold_ws}))
    (logs / "5_2_route.log").write_text(route_log)
    (reports / "5_route_drc.rpt").write_text(drc_rpt)
    (reports / "drt_antennas.log").write_text("")
    if gds:
        (results / "6_final.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58")
    return tmp_path


def test_figures(tmp_path):
    f = ramp_flow.figures(make_run(tmp_path))
    assert f == {"setup_slack_slow_ns": 35.7964, "hold_slack_slow_ns": 0.3853,
                 "setup_slack_fast_ns": 38.2036, "hold_slack_fast_ns": 0.1258,
                 "drc_violations": 0, "antenna_violations": 0}
    assert ramp_flow.area(tmp_path) == (28718.0, 46.0)


def test_router_violations_counted(tmp_path):
    log = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 2.")
    f = ramp_flow.figures(make_run(tmp_path, route_log=log, drc_rpt=DRC_ENTRY * 2))
    assert f["drc_violations"] == 2


def test_router_report_must_agree(tmp_path):
    with pytest.raises(FlowError):
        ramp_flow.figures(make_run(tmp_path, drc_rpt=DRC_ENTRY))


def test_antenna_counted_after_check_antennas(tmp_path):
    log = ROUTE_LOG + "[INFO ANT-0002] Found 1 net violations.\n" \
                      "[INFO ANT-0001] Found 3 pin violations.\n"
    assert ramp_flow.figures(make_run(tmp_path, route_log=log))["antenna_violations"] == 3


def test_missing_corner_line_fails(tmp_path):
    log = REPORT_LOG.replace("ocova corner fast hold worst slack 0.1258 ns\n", "")
    with pytest.raises(FlowError):
        ramp_flow.figures(make_run(tmp_path, report_log=log))


def test_missing_area_fails(tmp_path):
    log = REPORT_LOG.replace("Design area 28718 um^2 46% utilization.\n", "")
    with pytest.raises(FlowError):
        ramp_flow.area(make_run(tmp_path, report_log=log))


def test_unreadable_slack_fails(tmp_path):
    run = make_run(tmp_path, report_log=REPORT_LOG.replace("0.3853", "nan("))
    with pytest.raises(FlowError):
        ramp_flow.figures(run)


def test_slack_must_agree_with_the_flow(tmp_path):
    with pytest.raises(FlowError):
        ramp_flow.figures(make_run(tmp_path, hold_ws=0.2))


@pytest.mark.parametrize("missing", ["logs/6_report.log", "logs/5_2_route.log",
                                     "reports/5_route_drc.rpt", "reports/drt_antennas.log",
                                     "logs/6_report.json", "results/6_final.gds"])
def test_missing_file_fails(tmp_path, missing):
    run = make_run(tmp_path)
    top, name = missing.split("/")
    (run / top / SUB / name).unlink()
    with pytest.raises(FlowError):
        ramp_flow.figures(run)


def test_no_router_count_fails(tmp_path):
    log = "\n".join(s for s in ROUTE_LOG.splitlines() if "DRT-0199" not in s)
    with pytest.raises(FlowError):
        ramp_flow.figures(make_run(tmp_path, route_log=log))


def test_cli_prints_no_figure_on_failure(tmp_path):
    run = make_run(tmp_path, gds=False)
    p = subprocess.run([sys.executable, "-m", "ocova.ramp_flow", "--parse", str(run)],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode != 0 and "=" not in p.stdout


def test_cli_prints_figures(tmp_path):
    run = make_run(tmp_path)
    p = subprocess.run([sys.executable, "-m", "ocova.ramp_flow", "--parse", str(run)],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0
    assert "hold_slack_fast_ns = 0.1258" in p.stdout
    assert "drc_violations = 0" in p.stdout
