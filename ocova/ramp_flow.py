"""The ramp logic's flow bench (signoff's ramp_flow, `python3 -m ocova.ramp_flow`): runs
flow/run.sh (the kit's stock OpenROAD flow, rtl/tgc_ramp.sv to GDS) into the run's folder
and prints the figures of the locked ramp rows, each read from the flow's own logs and
reports. A missing or unreadable log or report, or a failed flow, prints no figure.

    setup_slack_slow_ns, hold_slack_slow_ns,     the worst slack at each corner after the
    setup_slack_fast_ns, hold_slack_fast_ns      final report's extraction (6_report.log, the
                                                 lines of flow/report_corners.tcl), held
                                                 against the flow's own worst slack over both
                                                 corners (6_report.json)
    drc_violations                               the detailed router's last count
                                                 (5_2_route.log), held against its report
                                                 (5_route_drc.rpt)
    antenna_violations                           check_antennas on the routed wires
                                                 (5_2_route.log, after drt_antennas.log)

`python3 -m ocova.ramp_flow --parse RUN` reads a finished run without running the flow.
"""

from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN_SH = ROOT / "flow" / "run.sh"
SUB = Path("ihp-sg13g2") / "tgc_ramp" / "base"
CORNERS = ("slow", "fast")
AGREE_NS = 0.001                        # corner slack against the flow's own, 1 ps


class FlowError(RuntimeError):
    """The flow failed, or a log or report is missing or unreadable."""


def _read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as exc:
        raise FlowError(f"cannot read {path}: {exc}") from exc


def _last_int(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no {what} in the log")
    return int(found[-1])


def slacks(run):
    """{(corner, 'setup'|'hold'): ns} from 6_report.log, checked against 6_report.json."""
    log = _read(Path(run) / "logs" / SUB / "6_report.log")
    out = {}
    for corner, check, value in re.findall(
            r"(?m)^ocova corner (\w+) (setup|hold) worst slack (\S+) ns$", log):
        try:
            out[(corner, check)] = float(value)
        except ValueError as exc:
            raise FlowError(f"unreadable slack {value!r} at {corner} {check}") from exc
    want = {(c, k) for c in CORNERS for k in ("setup", "hold")}
    if set(out) != want:
        raise FlowError(f"6_report.log: corner slacks {sorted(out)} instead of {sorted(want)}")
    try:
        metrics = json.loads(_read(Path(run) / "logs" / SUB / "6_report.json"))
        flow_ws = {k: float(metrics[f"finish__timing__{k}__ws"]) for k in ("setup", "hold")}
    except (ValueError, KeyError, TypeError) as exc:
        raise FlowError(f"6_report.json: no worst slack ({exc})") from exc
    for k, ws in flow_ws.items():
        mine = min(out[(c, k)] for c in CORNERS)
        if abs(mine - ws) > AGREE_NS:
            raise FlowError(f"{k}: worst corner slack {mine} ns against the flow's {ws} ns")
    return out


def drc(run):
    log = _read(Path(run) / "logs" / SUB / "5_2_route.log")
    n = _last_int(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                  "detailed router violation count (DRT-0199)")
    rpt = _read(Path(run) / "reports" / SUB / "5_route_drc.rpt")
    listed = len(re.findall(r"(?m)^\s*violation type:", rpt))
    if listed != n:
        raise FlowError(f"5_route_drc.rpt lists {listed} violations, the log counts {n}")
    return n


def antenna(run):
    _read(Path(run) / "reports" / SUB / "drt_antennas.log")
    log = _read(Path(run) / "logs" / SUB / "5_2_route.log")
    tail = log[log.rfind("check_antennas"):] if "check_antennas" in log else log
    nets = _last_int(tail, r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                     "antenna net count (ANT-0002)")
    pins = _last_int(tail, r"\[INFO ANT-0001\] Found (\d+) pin violations\.",
                     "antenna pin count (ANT-0001)")
    if (nets == 0) != (pins == 0):
        raise FlowError(f"antenna counts disagree: {nets} nets, {pins} pins")
    return pins


def area(run):
    log = _read(Path(run) / "logs" / SUB / "6_report.log")
    m = re.findall(r"Design area ([\d.]+) um\^2 ([\d.]+)% utilization", log)
    if not m:
        raise FlowError("6_report.log: no design area")
    return float(m[-1][0]), float(m[-1][1])


def figures(run):
    """Every figure of a finished run, or FlowError."""
    run = Path(run)
    gds = run / "results" / SUB / "6_final.gds"
    if not gds.is_file() or gds.stat().st_size == 0:
        raise FlowError(f"no GDS: {gds}")
    s = slacks(run)
    return {
        "setup_slack_slow_ns": s[("slow", "setup")],
        "hold_slack_slow_ns": s[("slow", "hold")],
        "setup_slack_fast_ns": s[("fast", "setup")],
        "hold_slack_fast_ns": s[("fast", "hold")],
        "drc_violations": drc(run),
        "antenna_violations": antenna(run),
    }


def run_flow(run):
    Path(run).mkdir(parents=True, exist_ok=True)
    log = Path(run) / "flow.log"
    with open(log, "w") as fh:
        p = subprocess.run([str(RUN_SH), str(run)], stdout=fh, stderr=subprocess.STDOUT)
    if p.returncode != 0:
        tail = _read(log).strip().splitlines()[-15:]
        raise FlowError(f"flow/run.sh exited {p.returncode}:\n" + "\n".join(tail))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m ocova.ramp_flow",
                                 description="the ramp logic's OpenROAD flow and its figures")
    ap.add_argument("--parse", metavar="RUN", help="read a finished run; run no flow")
    args = ap.parse_args(argv)
    try:
        if args.parse:
            run = Path(args.parse)
        else:
            d = os.environ.get("SIGNOFF_DIR")
            if not d:
                raise FlowError("SIGNOFF_DIR is not set (run it through signoff, or "
                                "flow/run.sh and --parse)")
            run = Path(d) / "flow"
            run_flow(run)
        figs = figures(run)
        a, util = area(run)
    except FlowError as exc:
        print(f"ramp_flow: error: {exc}", file=sys.stderr)
        return 1
    print(f"ramp_flow: {run}: routed, GDS written; design area {a:.0f} um^2, "
          f"{util:.0f} % utilisation")
    for k, v in figs.items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
