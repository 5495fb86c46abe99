import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import divider_ratio_check as check  # noqa: E402
from divider_ratio_check import CheckError  # noqa: E402


def log(lines, errors=0, run=2, aborted=0, done=True):
    text = "\n".join(lines) + f"\nratio_errors = {errors}\nratios_run = {run}\nratio_aborted_runs = {aborted}\n"
    return text + ("ratio_sweep_done = 1\n" if done else "")


def test_exact_ratios_pass():
    periods, totals = check.read_ratios(log(["ratio n=17 p=4 s=1 periods=17,17.0001",
                                             "ratio n=18 p=4 s=2 periods=17.9998,18"]))
    assert periods == {17: (17.0, 17.0001), 18: (17.9998, 18.0)}
    assert check.judge(periods, totals) == []


def test_crossed_loads_fail():
    periods, totals = check.read_ratios(log(["ratio n=17 p=4 s=1 periods=18,18",
                                             "ratio n=18 p=4 s=2 periods=17,17"], errors=2))
    assert check.judge(periods, totals) == ["N = 17 divides by 18.00 and 18.00", "N = 18 divides by 17.00 and 17.00"]


def test_one_wrong_ratio_fails_in_either_place():
    for first, second, wrong in ((18, 18, 17), (17, 17, 18)):
        periods, totals = check.read_ratios(log([f"ratio n=17 p=4 s=1 periods={first},{first}",
                                                 f"ratio n=18 p=4 s=2 periods={second},{second}"], errors=1))
        problems = check.judge(periods, totals)
        assert len(problems) == 1
        assert problems[0].startswith(f"N = {wrong} divides by")


def test_half_and_double_ratio_fail():
    for wrong in (8.5, 34):
        periods, totals = check.read_ratios(log([f"ratio n=17 p=4 s=1 periods={wrong},{wrong}",
                                                 "ratio n=18 p=4 s=2 periods=18,18"]))
        assert check.judge(periods, totals)


def test_miscount_after_periods_counts():
    periods, totals = check.read_ratios(log(["ratio n=17 p=4 s=1 periods=18,18", "ratio n=17 p=4 s=1 miscounts",
                                             "ratio n=18 p=4 s=2 periods=18,18"], errors=1))
    assert check.judge(periods, totals) == ["N = 17 miscounts"]


def test_missing_ratio_and_short_sweep_fail():
    periods, totals = check.read_ratios(log(["ratio n=18 p=4 s=2 periods=18,18"], run=1))
    problems = check.judge(periods, totals)
    assert "1 ratios run, not 2" in problems
    assert "N = 17 printed no result" in problems


def test_aborted_run_fails():
    periods, totals = check.read_ratios(log(["ratio n=17 p=4 s=1 periods=17,17",
                                             "ratio n=18 p=4 s=2 periods=18,18"], aborted=1))
    assert check.judge(periods, totals) == ["1 runs aborted"]


def test_unfinished_or_garbled_log_fails():
    with pytest.raises(CheckError):
        check.read_ratios(log(["ratio n=17 p=4 s=1 periods=17,17"], done=False))
    with pytest.raises(CheckError):
        check.read_ratios("ratio_sweep_done = 1\nratio_errors = 0\nratios_run = 2\n")
    with pytest.raises(CheckError):
        check.read_ratios(log(["ratio n=17 p=4 s=1 periods=x,17"]))


def test_deck_narrowed_to_the_two_ratios():
    text = check.narrowed_deck((ROOT / "benches" / "divider_ratio.sp").read_text(), 17, 18)
    assert "let n = 17\n" in text and "while n < 18.5\n" in text
    assert "let n = 16\n" not in text


def test_deck_without_its_sweep_lines_fails():
    with pytest.raises(CheckError):
        check.narrowed_deck("title\nlet n = 16\n", 17, 18)
