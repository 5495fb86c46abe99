#!/usr/bin/env python3
"""Worst hold slack after clock tree synthesis and its hold repair, from the stock flow run as far as
CTS and judged from the flow's own report and metrics."""

import argparse
import json
import math
import pathlib
import re
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import flow_bench  # noqa: E402
from flow_bench import NICKNAME, NUMBER, PLATFORM, VARIANT, FlowError  # noqa: E402
from flow_bench import read_report as read_text  # noqa: E402

METRIC = "cts__timing__hold__ws"
MIN_PATHS = "cts final report_checks -path_delay min"
VIOLATIONS = "cts final hold_violation_count"
# the report prints slack to 0.01 ps, the metrics to 0.0001 ps
AGREEMENT_PS = 0.011

def report_sections(text):
    """Sections of an ORFS report by their title, the line between two ruled lines."""
    lines = text.splitlines()
    sections = {}
    starts = [k for k in range(len(lines) - 2)
              if set(lines[k].strip()) == {"="} and set(lines[k + 2].strip()) == {"-"}]
    for number, start in enumerate(starts):
        title = lines[start + 1].strip()
        end = starts[number + 1] if number + 1 < len(starts) else len(lines)
        if title in sections:
            raise FlowError(f"CTS report: section '{title}' twice")
        sections[title] = lines[start + 3:end]
    return sections


def path_slacks(lines):
    """(corner, slack in ps) of every path in a report_checks section."""
    paths = []
    corner = None
    for line in lines:
        stripped = line.strip()
        if stripped.startswith("Startpoint:"):
            if corner is not None:
                raise FlowError("CTS report: a path without a slack line")
            corner = ""
        elif stripped.startswith("Corner:"):
            fields = stripped.split()
            if corner != "" or len(fields) != 2:
                raise FlowError(f"CTS report: unexpected line '{stripped}'")
            corner = fields[1]
        elif stripped.endswith(("slack (MET)", "slack (VIOLATED)")):
            value = stripped.split()[0]
            if not corner:
                raise FlowError(f"CTS report: slack line '{stripped}' outside a path with a corner")
            if not re.fullmatch(NUMBER, value):
                raise FlowError(f"CTS report: cannot read '{stripped}'")
            slack = float(value)
            if (slack < 0) != stripped.endswith("(VIOLATED)"):
                raise FlowError(f"CTS report: slack line '{stripped}' contradicts itself")
            paths.append((corner, slack))
            corner = None
        elif "slack" in stripped and not stripped.startswith(("Fanout", "Delay")):
            raise FlowError(f"CTS report: unexpected line '{stripped}'")
    if corner is not None:
        raise FlowError("CTS report: the last path has no slack line")
    if not paths:
        raise FlowError("CTS report: no paths in the min-delay section")
    return paths


def violation_count(lines):
    found = [line.strip() for line in lines if line.strip().startswith("hold violation count")]
    if len(found) != 1:
        raise FlowError(f"CTS report: {len(found)} lines of the hold violation count")
    value = found[0].split()[-1]
    if not value.isdigit():
        raise FlowError(f"CTS report: cannot read '{found[0]}'")
    return int(value)


def read_report(text):
    """Worst hold slack in ps of each corner that the report names, and the hold violation count."""
    sections = report_sections(text)
    for title in (MIN_PATHS, VIOLATIONS):
        if title not in sections:
            raise FlowError(f"CTS report: no section '{title}'")
    worst = {}
    for corner, slack in path_slacks(sections[MIN_PATHS]):
        worst[corner] = min(slack, worst.get(corner, math.inf))
    return worst, violation_count(sections[VIOLATIONS])


def read_metric(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"CTS metrics: {error}") from None
    if not isinstance(metrics, dict) or METRIC not in metrics:
        raise FlowError(f"CTS metrics: no {METRIC}")
    value = metrics[METRIC]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"CTS metrics: {METRIC} = {value!r}")
    return float(value)


def judge(report_text, metrics_text):
    """Worst hold slack in ps after CTS, the worst of each corner in the report, and what is wrong."""
    corners, violations = read_report(report_text)
    metric = read_metric(metrics_text)
    worst = min(corners.values())
    if abs(worst - metric) > AGREEMENT_PS:
        raise FlowError(f"CTS report gives a worst hold slack of {worst:.2f} ps, its metrics {metric:.4f} ps")
    if (violations > 0) != (metric < 0):
        raise FlowError(f"CTS report counts {violations} hold violations at a worst slack of {metric:.4f} ps")
    problems = []
    if metric < 0:
        problems.append(f"cts hold: the hold slack after CTS is negative, {metric:.2f} ps "
                        f"({violations} violations)")
    return metric, corners, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=pathlib.Path, default=ROOT / "build" / "cts_hold", help="run folder")
    parser.add_argument("--reports-only", action="store_true", help="judge an existing run without running the flow")
    args = parser.parse_args(argv)
    run = args.run.resolve()

    started = time.time()
    cpu = None
    try:
        if not args.reports_only:
            cpu = flow_bench.run_flow(run, ("cts",))
        report = read_text(run / "reports" / PLATFORM / NICKNAME / VARIANT / "4_cts_final.rpt")
        metrics = read_text(run / "logs" / PLATFORM / NICKNAME / VARIANT / "4_1_cts.json")
        slack, corners, problems = judge(report, metrics)
    except FlowError as error:
        print(f"cts hold: {error}", file=sys.stderr)
        return 1

    for corner, value in sorted(corners.items()):
        print(f"cts_hold_slack_{corner}_ps = {value:.2f}")
    print(f"cts hold: the report's min-delay paths name the corners {', '.join(sorted(corners))}")
    print(f"cts_hold_slack_ps = {slack:.4f}")
    if cpu is not None:
        print(f"cts_flow_cpu_s = {cpu:.0f}")
        print(f"cts_flow_wall_s = {time.time() - started:.0f}")
    for problem in problems:
        print(problem)
    print("cts hold check: " + ("FAIL" if problems else "PASS"))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
