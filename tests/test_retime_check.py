import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import retime_check  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402


def test_falling_edge_and_one_cycle_pass():
    assert retime_check.judge("falling", 1) == []


def test_rising_edge_and_two_cycles_fail():
    problems = retime_check.judge("rising", 2)
    assert problems == ["retime: capture on the rising edge of ref_clk, the falling edge expected",
                        "retime: 2 cycles of latency, 1 expected"]


@pytest.mark.parametrize("edge, latency", [("falling", 2), ("falling", 0), ("rising", 1)])
def test_either_wrong_figure_fails(edge, latency):
    assert len(retime_check.judge(edge, latency)) == 1


def test_the_expected_latency_follows_the_edge():
    assert retime_check.judge("rising", 2, expected_edge="rising") == []
    assert retime_check.judge("falling", 1, expected_edge="rising") != []


@pytest.mark.parametrize("edge, latency", [("both", 1), (None, 1), ("falling", -1), ("falling", 1.0),
                                           ("falling", "1"), ("falling", None)])
def test_garbled_figures_fail(edge, latency):
    with pytest.raises(MeasurementError):
        retime_check.judge(edge, latency)


def test_offsets_give_a_new_word_every_cycle():
    # codes of the committed tt fit at the ports, about 10 ps after the source offsets
    thresholds = []
    for line in (ROOT / "tests" / "cases" / "model_fit_tt.txt").read_text().splitlines():
        if line.startswith("tdc_thresholds_ps "):
            thresholds = [float(value) for value in line.split()[1:]]
    assert len(thresholds) == 16
    codes = [sum(offset + 10 >= level for level in thresholds)
             for offset in (retime_check.WARMUP_PS, *retime_check.OFFSETS_PS)]
    assert all(before != after for before, after in zip(codes, codes[1:]))
    assert min(codes) == 0 and max(codes) == 16
