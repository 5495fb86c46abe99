#!/usr/bin/env python3
"""Flow bench: the logic top through the kit's stock OpenROAD flow, judged from the flow's own reports."""

import argparse
import json
import os
import pathlib
import re
import resource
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

# the logic's power row is read at the kit's typical library, the others are only printed
POWER_CORNER = "typical"
POWER_CORNERS = CORNERS + (POWER_CORNER,)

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
    missing = [corner for corner in POWER_CORNERS if corner not in sections]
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


def toggles_per_cycle(section, corner):
    """The toggle rate that the power report assumed, in transitions a net a ref_clk cycle."""
    found = re.findall(r"^toggles_per_ref_cycle (\S+)\s*$", section, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"corner report: {len(found)} lines of the toggle rate at {corner}")
    rate = number(found[0], f"toggle rate at {corner}")
    if rate <= 0:
        raise FlowError(f"corner report: toggle rate {found[0]} at {corner}")
    return rate


def read_corners(text):
    sections = corner_sections(text)
    figures = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            figures[f"{check}_slack_{corner}_ns"] = corner_slack(sections[corner], check, corner)
    for corner in POWER_CORNERS:
        figures[f"power_{corner}_mw"] = total_power_w(sections[corner], corner) * 1e3
    rates = {toggles_per_cycle(sections[corner], corner) for corner in POWER_CORNERS}
    if len(rates) != 1:
        raise FlowError(f"corner report: the corners assumed different toggle rates {sorted(rates)}")
    figures["power_toggles_per_ref_cycle"] = rates.pop()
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


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_flow(run, targets=()):
    """Run the whole flow, or only the given ORFS targets, in run and return its CPU time (user and
    system of every process) in s."""
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    before = children_cpu_s()
    with open(run / "flow.log", "w") as log:
        result = subprocess.run(["bash", str(FLOW_SCRIPT), str(run), *targets], stdout=log,
                                stderr=subprocess.STDOUT, cwd=ROOT)
    if result.returncode != 0:
        tail = (run / "flow.log").read_text().splitlines()[-20:]
        raise FlowError(f"flow exited with {result.returncode}:\n" + "\n".join(tail))
    return children_cpu_s() - before


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=pathlib.Path,
                        help="run folder (default: $SIGNOFF_DIR/orfs, else build/flow)")
    parser.add_argument("--reports-only", action="store_true", help="judge an existing run without running the flow")
    arguments = parser.parse_args()

    if arguments.run is not None:
        run = arguments.run.resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        run = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        run = ROOT / "build" / "flow"

    started = time.time()
    cpu = None
    try:
        if not arguments.reports_only:
            cpu = run_flow(run)
        figures = judge(run)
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
    if cpu is not None:
        print(f"flow_cpu_s = {cpu:.0f}")
        print(f"flow_wall_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
