import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures" / "cts_hold"
sys.path.insert(0, str(ROOT / "benches"))

import cts_hold_check  # noqa: E402
from cts_hold_check import FlowError  # noqa: E402

RULE = "=" * 74
DASH = "-" * 74


def section(title, body):
    return f"{RULE}\n{title}\n{DASH}\n{body}\n\n"


def path(corner, slack, group="ref_clk", kind="min"):
    state = "VIOLATED" if slack < 0 else "MET"
    return (f"Startpoint: a_reg (rising edge-triggered flip-flop clocked by {group})\n"
            f"Endpoint: b_reg (rising edge-triggered flip-flop clocked by {group})\n"
            f"Path Group: {group}\nPath Type: {kind}\nCorner: {corner}\n\n"
            f"Fanout     Cap    Slew   Delay    Time   Description\n"
            f"{'-' * 77}\n"
            f"                                 {slack:.2f}   slack ({state})\n\n")


def report(paths, count):
    text = section("cts final report_worst_slack", "worst slack max 48.36")
    text += section("cts final report_checks -path_delay min", "".join(path(*entry) for entry in paths))
    text += section("cts final report_checks -path_delay max", path("slow", 48.36, kind="max"))
    return text + section("cts final hold_violation_count", f"hold violation count {count}")


def metrics(value):
    return json.dumps({"cts__timing__setup__ws": 48.3569, "cts__timing__hold__ws": value})


# worst of each corner, in both orders

def test_worst_is_the_slow_corner():
    text = report([("fast", 28.06, "asynchronous"), ("slow", 12.5, "bus_clk"), ("fast", 20.24, "div_clk")], 0)
    slack, corners, problems = cts_hold_check.judge(text, metrics(12.5031))
    assert slack == pytest.approx(12.5031)
    assert corners == {"fast": pytest.approx(20.24), "slow": pytest.approx(12.5)}
    assert problems == []


def test_worst_is_the_fast_corner():
    text = report([("slow", 28.06, "asynchronous"), ("fast", 12.5, "bus_clk"), ("slow", 20.24, "div_clk")], 0)
    slack, corners, problems = cts_hold_check.judge(text, metrics(12.4962))
    assert slack == pytest.approx(12.4962)
    assert corners == {"slow": pytest.approx(20.24), "fast": pytest.approx(12.5)}
    assert problems == []


def test_negative_slack_fails():
    text = report([("fast", 21.78, "asynchronous"), ("fast", -7.31, "bus_clk"), ("slow", 3.02, "div_clk")], 3)
    slack, corners, problems = cts_hold_check.judge(text, metrics(-7.3112))
    assert slack == pytest.approx(-7.3112)
    assert corners["fast"] == pytest.approx(-7.31)
    assert len(problems) == 1 and "the hold slack after CTS is negative, -7.31 ps" in problems[0]


def test_zero_slack_passes():
    _, _, problems = cts_hold_check.judge(report([("fast", 0.0)], 0), metrics(0.0))
    assert problems == []


# the flow's own report and metrics

@pytest.mark.parametrize("name, slack, corners, violations", [
    ("clean", 20.2424, {"fast": 20.24}, 0),
    ("margin_sign", -19.5381, {"fast": 16.99, "slow": -19.54}, 48),
])
def test_flow_reports(name, slack, corners, violations):
    text = (FIXTURES / f"4_cts_final_{name}.rpt").read_text()
    measured, found, problems = cts_hold_check.judge(text, (FIXTURES / f"4_1_cts_{name}.json").read_text())
    assert measured == pytest.approx(slack, abs=1e-4)
    assert found == pytest.approx(corners)
    assert bool(problems) == (slack < 0)
    assert cts_hold_check.read_report(text)[1] == violations


# missing or garbled input

GOOD = [("fast", 28.06), ("slow", 12.5)]


@pytest.mark.parametrize("text", [
    report(GOOD, 0).replace("12.50   slack", "12.5O   slack"),
    report(GOOD, 0).replace("Corner: slow\n", ""),
    report(GOOD, 0).replace("report_checks -path_delay min", "report_checks -path_delay mid"),
    report([], 0),
    report(GOOD, 0).replace("hold violation count 0", ""),
    report(GOOD, 0).replace("hold violation count 0", "hold violation count none"),
    report(GOOD, 2),
    report(GOOD, 0).replace("12.50   slack (MET)", "-12.50   slack (MET)"),
    report(GOOD, 0).replace("                                 12.50   slack (MET)\n", ""),
    report(GOOD, 0) + section("cts final hold_violation_count", "hold violation count 0"),
    "",
])
def test_garbled_report_fails(text):
    with pytest.raises(FlowError):
        cts_hold_check.judge(text, metrics(12.5))


@pytest.mark.parametrize("text", ["", "{", json.dumps({"cts__timing__setup__ws": 48.3}),
                                  json.dumps({"cts__timing__hold__ws": "12.5"}),
                                  json.dumps({"cts__timing__hold__ws": None}), "[12.5]"])
def test_garbled_metrics_fail(text):
    with pytest.raises(FlowError):
        cts_hold_check.judge(report(GOOD, 0), text)


def test_report_and_metrics_must_agree():
    with pytest.raises(FlowError):
        cts_hold_check.judge(report(GOOD, 0), metrics(12.53))


def test_missing_run_fails(tmp_path, capsys):
    assert cts_hold_check.main(["--reports-only", "--run", str(tmp_path)]) == 1
    assert "missing report" in capsys.readouterr().err


def test_run_folder_is_judged(tmp_path, capsys):
    reports = tmp_path / "reports" / "asap7" / "akita" / "base"
    logs = tmp_path / "logs" / "asap7" / "akita" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "4_cts_final.rpt").write_text(report([("fast", -3.0)], 1))
    (logs / "4_1_cts.json").write_text(metrics(-3.0))
    assert cts_hold_check.main(["--reports-only", "--run", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "cts hold: the hold slack after CTS is negative, -3.00 ps" in out
    assert out.splitlines()[-1] == "cts hold check: FAIL"
