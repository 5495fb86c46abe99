import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "benches"))

import flow_bench  # noqa: E402
from flow_bench import FlowError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_worst_slack_is_the_slow_setup_and_the_fast_hold():
    figures = flow_bench.read_corners(case("corners_slow_worse.rpt"))
    assert flow_bench.worst(figures, "setup") == pytest.approx(-0.7291)
    assert flow_bench.worst(figures, "hold") == pytest.approx(0.0198)


def test_worst_slack_is_the_fast_setup_and_the_slow_hold():
    figures = flow_bench.read_corners(case("corners_fast_worse.rpt"))
    assert flow_bench.worst(figures, "setup") == pytest.approx(0.1042)
    assert flow_bench.worst(figures, "hold") == pytest.approx(-0.0125)


def test_power_is_the_total_in_mw():
    figures = flow_bench.read_corners(case("corners_slow_worse.rpt"))
    assert figures["power_fast_mw"] == pytest.approx(1.10)
    assert figures["power_slow_mw"] == pytest.approx(0.785)


@pytest.mark.parametrize("name", ["corners_no_fast.rpt", "corners_no_hold.rpt", "corners_no_power.rpt",
                                  "corners_garbled_slack.rpt", "corners_zero_power.rpt"])
def test_incomplete_corner_report_fails(name):
    with pytest.raises(FlowError):
        flow_bench.read_corners(case(name))


def test_route_violations_are_counted():
    assert flow_bench.route_violations(case("route_drc_clean.rpt")) == 0
    assert flow_bench.route_violations(case("route_drc_two.rpt")) == 2


def test_garbled_route_report_fails():
    with pytest.raises(FlowError):
        flow_bench.route_violations(case("route_drc_garbled.rpt"))


def make_run(folder, drc, route, corners):
    reports = folder / "reports" / "asap7" / "akita" / "base"
    logs = folder / "logs" / "asap7" / "akita" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / corners, reports / "6_corners.rpt")
    shutil.copy(CASES / route, logs / "5_2_route.json")
    shutil.copy(CASES / "report.json", logs / "6_report.json")
    return folder


def test_run_is_judged(tmp_path):
    figures = flow_bench.judge(make_run(tmp_path, "route_drc_two.rpt", "route_two.json", "corners_fast_worse.rpt"))
    assert figures["route_violations"] == 2
    assert figures["setup_slack_ns"] == pytest.approx(0.1042)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0125)
    assert figures["logic_power_mw"] == pytest.approx(1.10)
    assert figures["cell_count"] == 17115


def test_router_metrics_must_agree_with_its_report(tmp_path):
    with pytest.raises(FlowError):
        flow_bench.judge(make_run(tmp_path, "route_drc_clean.rpt", "route_two.json", "corners_slow_worse.rpt"))


def test_missing_report_fails(tmp_path):
    run = make_run(tmp_path, "route_drc_clean.rpt", "route_clean.json", "corners_slow_worse.rpt")
    (run / "reports" / "asap7" / "akita" / "base" / "6_corners.rpt").unlink()
    with pytest.raises(FlowError):
        flow_bench.judge(run)


def test_crashed_flow_fails(tmp_path, monkeypatch):
    script = tmp_path / "crash.sh"
    script.write_text("echo routing stopped\nexit 3\n")
    monkeypatch.setattr(flow_bench, "FLOW_SCRIPT", script)
    with pytest.raises(FlowError, match="exited with 3"):
        flow_bench.run_flow(tmp_path / "run")
