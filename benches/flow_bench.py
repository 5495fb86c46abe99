#!/usr/bin/env python3
"""Flow bench: the logic top through the kit's stock OpenROAD flow, judged from the flow's own reports."""

import argparse
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW_SCRIPT = ROOT / "flow" / "run_flow.sh"

PLATFORM = "asap7"
NICKNAME = "akita"
VARIANT = "base"
CORNERS = ("slow", "fast")

# logic power is quoted at the fast corner, the highest supply of the kit's corners
POWER_CORNER = "fast"

# the loop bench adds this recorded figure to the analog supply in the power row
POWER_RECORD = ROOT / "flow" / "logic_power.txt"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{what}: cannot read '{text}' as a number")
    return float(text)


def route_violations(text):
    """Violations listed in the detailed router's DRC report; an empty report is a clean route."""
    count = 0
    for line in text.splitlines():
        if line.strip().startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t")) and not line.startswith("violation"):
            raise FlowError(f"route DRC report: unexpected line '{line.strip()}'")
    return count


def route_violations_metric(metrics):
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"route metrics: no {key}")
    value = metrics[key]
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"route metrics: {key} = {value!r}")
    return value


def corner_sections(text):
    """Split the corner report into its 'corner NAME' sections."""
    sections = {}
    name = None
    for line in text.splitlines():
        match = re.fullmatch(r"corner (\S+)", line.strip())
        if match:
            name = match.group(1)
            if name in sections:
                raise FlowError(f"corner report: corner {name} twice")
            sections[name] = []
        elif name is not None:
            sections[name].append(line)
    missing = [corner for corner in CORNERS if corner not in sections]
    if missing:
        raise FlowError(f"corner report: no section for corner {', '.join(missing)}")
    return {corner: "\n".join(lines) for corner, lines in sections.items()}


def corner_slack(section, check, corner):
    found = re.findall(rf"^{check}_slack_ns (\S+)\s*$", section, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"corner report: {len(found)} lines of {check} slack at {corner}")
    return number(found[0], f"{check} slack at {corner}")


def total_power_w(section, corner):
    """Total of OpenSTA's report_power table, in W."""
    if "(Watts)" not in section:
        raise FlowError(f"power report at {corner}: no table in Watts")
    rows = [line for line in section.splitlines() if line.strip().startswith("Total")]
    if len(rows) != 1:
        raise FlowError(f"power report at {corner}: {len(rows)} Total rows")
    fields = rows[0].split()
    if len(fields) != 6 or fields[5] != "100.0%":
        raise FlowError(f"power report at {corner}: cannot read '{rows[0].strip()}'")
    internal, switching, leakage, total = (number(field, f"power at {corner}") for field in fields[1:5])
    if total <= 0:
        raise FlowError(f"power report at {corner}: total {fields[4]} W")
    if abs(internal + switching + leakage - total) > 0.02 * total:
        raise FlowError(f"power report at {corner}: parts do not add up to {fields[4]}")
    return total


def read_corners(text):
    sections = corner_sections(text)
    figures = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            figures[f"{check}_slack_{corner}_ns"] = corner_slack(sections[corner], check, corner)
        figures[f"power_{corner}_mw"] = total_power_w(sections[corner], corner) * 1e3
    return figures


def worst(figures, check):
    return min(figures[f"{check}_slack_{corner}_ns"] for corner in CORNERS)


def cell_count(metrics):
    key = "finish__design__instance__count__stdcell"
    if key not in metrics:
        raise FlowError(f"final metrics: no {key}")
    value = metrics[key]
    if not isinstance(value, int) or value <= 0:
        raise FlowError(f"final metrics: {key} = {value!r}")
    return value


def read_metrics(path):
    try:
        return json.loads(read_report(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None


def judge(run):
    reports = run / "reports" / PLATFORM / NICKNAME / VARIANT
    logs = run / "logs" / PLATFORM / NICKNAME / VARIANT

    violations = route_violations(read_report(reports / "5_route_drc.rpt"))
    listed = route_violations_metric(read_metrics(logs / "5_2_route.json"))
    if violations != listed:
        raise FlowError(f"route DRC report lists {violations} violations, the router's metrics {listed}")

    corners = read_corners(read_report(reports / "6_corners.rpt"))
    figures = {
        "route_violations": violations,
        "setup_slack_ns": worst(corners, "setup"),
        "hold_slack_ns": worst(corners, "hold"),
        "logic_power_mw": corners[f"power_{POWER_CORNER}_mw"],
    }
    figures.update(corners)
    figures["cell_count"] = cell_count(read_metrics(logs / "6_report.json"))
    return figures


def source_state():
    """The commit of the sources, and whether the RTL or the flow differ from it."""
    commit = subprocess.run(["git", "-C", str(ROOT), "log", "-1", "--format=%h"], capture_output=True, text=True)
    if commit.returncode != 0:
        raise FlowError(f"git: {commit.stderr.strip()}")
    changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", "rtl", "flow", "mk/logic.mk"],
                             capture_output=True, text=True)
    if changed.returncode != 0:
        raise FlowError(f"git: {changed.stderr.strip()}")
    state = f"commit {commit.stdout.strip()}"
    return state + (" with uncommitted changes to the RTL or the flow" if changed.stdout.strip() else "")


def record_power(figures, path=POWER_RECORD):
    """Write the logic power of a judged run for the loop bench's power row."""
    power = figures["logic_power_mw"]
    path.write_text(f"# generated by benches/flow_bench.py --record from a flow run of akita_top at {source_state()}, "
                    "do not edit\n"
                    f"# logic of akita_top at 250 MHz, {POWER_CORNER} corner, toggle density 0.1 a reference cycle\n"
                    f"logic_power_mw = {power:.3f}\n")


def run_flow(run):
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    with open(run / "flow.log", "w") as log:
        result = subprocess.run(["bash", str(FLOW_SCRIPT), str(run)], stdout=log, stderr=subprocess.STDOUT,
                                cwd=ROOT)
    if result.returncode != 0:
        tail = (run / "flow.log").read_text().splitlines()[-20:]
        raise FlowError(f"flow exited with {result.returncode}:\n" + "\n".join(tail))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=pathlib.Path,
                        help="run folder (default: $SIGNOFF_DIR/orfs, else build/flow)")
    parser.add_argument("--reports-only", action="store_true", help="judge an existing run without running the flow")
    parser.add_argument("--record", action="store_true", help=f"write the logic power to {POWER_RECORD.name}")
    arguments = parser.parse_args()

    if arguments.run is not None:
        run = arguments.run.resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        run = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        run = ROOT / "build" / "flow"

    started = time.time()
    try:
        if not arguments.reports_only:
            run_flow(run)
        figures = judge(run)
        if arguments.record:
            record_power(figures)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        elif name.endswith("_mw"):
            print(f"{name} = {value:.3f}")
        else:
            print(f"{name} = {value:.4f}")
    if not arguments.reports_only:
        print(f"flow_wall_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
