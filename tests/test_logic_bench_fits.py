import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic_bench  # noqa: E402
from logic import fits  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402

# band b at 100 + 10 b ps at fine 0 and 0.2 ps a code slower, an 8 ps TDC with 8 ones at dt = 0
FIT = {
    "corner": "tt",
    "vdd": 0.7,
    "temp": 25.0,
    "dco_period_fine0_ps": [100.0 + 10 * band for band in range(32)],
    "dco_period_fine127_ps": [125.4 + 10 * band for band in range(32)],
    "dco_fine_weights": [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0],
    "dco_fine_curvature": 0.0,
    "dco_sub_weights": [1 / 6.5, 2 / 6.5, 4 / 6.5, 8 / 6.5],
    "dco_supply_slope": -1.8,
    "dco_temp_slope": 3e-4,
    "dco_start_cycles": 2.0,
    "divider_delay_ps": 40.0,
    "refbuf_delay_ps": 20.0,
    "tdc_thresholds_ps": [(k - 7.5) * 8.0 for k in range(16)],
    "tdc_early_ps": 0.0,
    "tdc_splits_ps": [0.0] * 16,
    "tdc_early_split_ps": 0.0,
    "retime_edge": "falling",
    "retime_delay_ps": 30.0,
    "outdrv_delay_ps": 25.0,
    "fit_fmin_hz": 2.0e9,
    "fit_fmax_hz": 11.0e9,
}


def test_g_known_answer():
    # 0.2 ps a code at 200 ps is 0.1% a code, 4 ps a reference cycle, half an 8 ps LSB
    assert fits.g_codes(FIT, 9, 20) == pytest.approx(0.5)
    assert fits.g_codes(FIT, 9, 16) == pytest.approx(0.4)


def test_code_centres_are_signed():
    assert fits.code_centre_ps(FIT, 0) == pytest.approx(0.0)
    assert fits.code_centre_ps(FIT, 3) == pytest.approx(24.0)
    assert fits.code_centre_ps(FIT, -3) == pytest.approx(-24.0)
    with pytest.raises(MeasurementError):
        fits.code_centre_ps(FIT, 8)


def test_nearest_and_lock_band():
    # 200 ps: band 9 at fine 64 is 202.8 ps, band 8 is 192.8 ps; band 10 reaches it at fine 0
    assert fits.nearest_band(FIT, 20) == 9
    band, code = fits.lock_band(FIT, 20)
    assert (band, code) == (9, pytest.approx(50.0))


@pytest.mark.parametrize("wanted", [0.108, 0.25, 0.671])
def test_forced_g_keeps_the_target_code(wanted):
    variant = fits.with_g(FIT, 20, 9, 50.0, wanted)
    assert fits.g_codes(variant, 9, 20) == pytest.approx(wanted, rel=1e-3)
    assert fits.period_ps(variant, 9, 50.0) == pytest.approx(200.0, abs=2e-3)
    low, high = fits.frequency_range(variant)
    assert variant["fit_fmin_hz"] < low and variant["fit_fmax_hz"] > high


def test_scaled_periods_leave_the_ratio_out_of_reach():
    runs = logic_bench.error_runs(FIT)
    slow = dict((label, variant) for label, variant, _ in runs)["unreachable_slow"]
    fast = dict((label, variant) for label, variant, _ in runs)["unreachable_fast"]
    assert fits.frequency_range(slow)[1] < 24 * fits.F_REF
    assert fits.frequency_range(fast)[0] > 16 * fits.F_REF
    assert fits.frequency_range(fast)[0] < 18 * fits.F_REF


def test_refused_ratios_lie_out_of_range_after_a_good_one():
    cases = logic_bench.refused_cases()
    assert len(cases) == len(logic_bench.BAD_RATIOS) == 3
    assert [case.line for case in cases] == [
        "refused refused_ratio_p6_s1 18 6 1",
        "refused refused_ratio_p3_s3 18 3 3",
        "refused refused_ratio_p7_s0 18 7 0",
    ]
    for p_value, s_value in logic_bench.BAD_RATIOS:
        assert not 16 <= 4 * p_value + s_value <= 24
    assert 16 <= logic_bench.KEPT_RATIO <= 24 and logic_bench.KEPT_RATIO != 20


def test_hops_follow_the_drift_direction():
    # 10% slower needs about 100 codes less fine from code 50, so the loop hops to faster bands
    hops, band = fits.hops_on_the_way(FIT, 20, 9, 1.0, 1.1)
    assert hops >= 1 and band < 9
    hops, band = fits.hops_on_the_way(FIT, 20, 9, 1.0, 0.9)
    assert hops >= 1 and band > 9
    assert fits.hops_on_the_way(FIT, 20, 9, 1.0, 1.0) == (0, 9)


def test_drift_covers_both_ends_of_supply_and_temperature():
    legs = logic_bench.drift_legs(FIT, 20)
    ends = [(vdd, temp) for vdd, temp, _, _, _ in legs]
    assert set(ends) == {(0.735, -40.0), (0.665, 125.0)}
    # from tt the faster end is nearer; there the DCO is fast, so fine rises towards the upper hop
    assert ends[0] == (0.735, -40.0)
    assert [toward for _, _, _, toward, _ in legs] == [1, -1]
    assert all(cycles > 1000 for _, _, cycles, _, _ in legs)


def test_drift_ramp_leaves_the_steady_error_asked_for():
    # rate in fine codes a cycle over Ki = 0.0025/g is the steady phase error of the type-2 loop
    legs = logic_bench.drift_legs(FIT, 20)
    vdd, temp, cycles, _, _ = legs[-1]
    previous = legs[0][:2]
    travel = abs(fits.relative_period(FIT, vdd, temp) - fits.relative_period(FIT, *previous)) * 200.0 / 0.2
    error = travel / cycles / (0.0025 / 0.5)
    assert error == pytest.approx(logic_bench.DRIFT_FAST_ERROR, rel=0.01)


def test_trim_presets_span_a_code():
    runs = logic_bench.trim_runs(FIT)
    assert len(runs) == 15
    label, variant, cases = runs[0]
    presets = [int(case.line.split()[4]) / 65536 for case in cases]
    assert presets == [50.0, 50.25, 50.5, 50.75]
    for case in cases:
        period = float(case.line.split()[5])
        code = int(case.line.split()[4]) / 65536
        assert period / 20 == pytest.approx(fits.period_ps(variant, 9, code), abs=1e-5)
    wanted = sorted(round(case.g_true, 3) for _, _, group in runs for case in group[:1])
    assert wanted[0] == pytest.approx(0.108, abs=1e-3)
    assert wanted[-1] == pytest.approx(0.671, abs=1e-3)


def test_case_count():
    cases = logic_bench.lock_cases("tt", FIT) + logic_bench.loop_cases("tt", FIT)
    assert len(logic_bench.lock_cases("tt", FIT)) == 72
    assert len({case.name for case in cases}) == len(cases)
    assert math.isclose(len(cases), 72 + 7 + 2 + 1 + 2 + 1)


def test_codes_at_count_thresholds_below_dt():
    assert fits.codes_at(FIT, 0.0) == 0
    assert fits.codes_at(FIT, 5.0) == 1
    assert fits.codes_at(FIT, -5.0) == -1
    assert fits.codes_at(FIT, 100.0) == 8
    assert fits.codes_at(FIT, -100.0) == -8


def test_hold_offsets_are_whole_lsb_around_the_reference_edge():
    holds = [case for case in logic_bench.loop_cases("tt", FIT) if case.kind == "hold"]
    targets = [float(case.line.split()[3]) for case in holds]
    assert targets == pytest.approx([-24.0, -16.0, -8.0, 0.0, 8.0, 16.0, 24.0])
    # 0.5 ps either side of dt = 0 crosses no threshold of this TDC, so one code is expected there
    middle = holds[3].line.split()
    assert middle[5:] == ["0", "0"]


def test_window_count_known_answer():
    # band 9 at fine 64 is 200 ps plus 0.2 ps a code times the share of fine 64 (64/127): 1/20 of 4000 ps
    # gives exactly 128 edges at N = 20 when the fine law is linear
    period = 190.0 + 25.4 * 64 / 127
    assert fits.window_count(FIT, 9, 64, 20) == pytest.approx(128 * 200.0 / period)
    assert fits.window_count(FIT, 9, 0, 20) == pytest.approx(128 * 200.0 / 190.0)


def test_edge_variants_miss_at_fine_64_and_reach_at_the_end():
    fit_set = {"ss_wire2": fits.holding_table_ends(FIT), "ff": fits.holding_table_ends(FIT)}
    runs = {label: (fit, cases) for label, fit, cases, _ in logic_bench.edge_runs(fit_set)}
    assert sorted(runs) == ["edge_fast", "edge_fast_short", "edge_slow", "edge_slow_short"]

    slow, cases = runs["edge_slow"]
    assert fits.window_count(slow, 0, 64, 24) == pytest.approx(126.75, abs=0.01)
    assert fits.window_count(slow, 0, 0, 24) > 129.0
    assert [case.ratio for case in cases] == [24] * 8 and all(case.kind == "lock" for case in cases)
    fast, cases = runs["edge_fast"]
    assert fits.window_count(fast, 31, 64, 16) == pytest.approx(129.25, abs=0.01)
    assert fits.window_count(fast, 31, 127, 16) < 127.0
    assert [case.ratio for case in cases] == [16] * 8

    short, cases = runs["edge_slow_short"]
    assert fits.window_count(short, 0, 0, 24) == pytest.approx(126.75, abs=0.01)
    assert cases[0].line.split()[2:] == ["6", "0", str(logic_bench.ERROR_TOO_SLOW)]
    short, cases = runs["edge_fast_short"]
    assert fits.window_count(short, 31, 127, 16) == pytest.approx(129.25, abs=0.01)
    assert cases[0].line.split()[2:] == ["4", "0", str(logic_bench.ERROR_TOO_FAST)]


def test_fit_range_holds_the_table_ends():
    tight = dict(FIT, fit_fmin_hz=1e12 / 435.4 * (1 + 1e-6), fit_fmax_hz=1e12 / 100.0 * (1 - 1e-6))
    held = fits.holding_table_ends(tight)
    assert held["fit_fmax_hz"] > 1e12 / 100.0 and held["fit_fmin_hz"] < 1e12 / 435.4
    wide = fits.holding_table_ends(FIT)
    assert wide["fit_fmax_hz"] == pytest.approx(11.0e9) and wide["fit_fmin_hz"] == pytest.approx(2.0e9)


def test_step_constant_known_answer():
    # N = 20 is nearest band 9 at fine 64 (202.8 ps); its count falls from 134.74 at fine 0 (190 ps) to
    # 118.85 at fine 127 (215.4 ps), 0.1251 a code, and band 10 at fine 64 (212.8 ps) counts 5.93 fewer
    constant, step = fits.step_constant(FIT, 20)
    per_code = (128 * 200 / 190.0 - 128 * 200 / 215.4) / 127
    assert constant == pytest.approx(20 / per_code, rel=1e-6)
    assert constant == pytest.approx(159.9, abs=0.1)
    assert step == pytest.approx((128 * 200 / 202.8 - 128 * 200 / 212.8) / per_code, rel=1e-6)
    assert step == pytest.approx(47.4, abs=0.1)


def bank_periods(fit):
    return {case.name: float(case.line.split()[-1]) for case in logic_bench.bank_cases("tt", fit)}


def test_bank_cases_set_the_reference_at_the_fraction_of_a_binary_code():
    band, pivot = fits.lock_band(FIT, logic_bench.G_RATIO)
    periods = bank_periods(FIT)
    assert sorted(periods) == ["bank_tt_f02", "bank_tt_f50", "bank_tt_f98"]
    for fraction in logic_bench.BANK_FRACTIONS:
        code = round(pivot) + fraction
        expected = logic_bench.G_RATIO * (FIT["dco_period_fine0_ps"][band] + 0.2 * code)
        assert periods[f"bank_tt_f{round(100 * fraction):02d}"] == pytest.approx(expected, abs=1e-5)


def test_bank_cases_count_the_fine_code_below_in_its_own_weights():
    # fine sits at round(code - 15/13), which carries bit 0 at 0.9 of a code when that code is odd
    band, pivot = fits.lock_band(FIT, logic_bench.G_RATIO)
    light = dict(FIT, dco_fine_weights=[0.9, 2.0, 4.0, 8.0, 16.0, 32.0, 64.1])
    below = {fraction: math.floor(round(pivot) + fraction - 15 / 13 + 0.5) for fraction in logic_bench.BANK_FRACTIONS}
    periods = bank_periods(light)
    for fraction, fine in below.items():
        code = round(pivot) + fraction
        shift = -0.1 if fine % 2 else 0.0
        expected = logic_bench.G_RATIO * (FIT["dco_period_fine0_ps"][band] + 0.2 * (code + shift))
        assert periods[f"bank_tt_f{round(100 * fraction):02d}"] == pytest.approx(expected, abs=1e-5)


def test_codes_at_take_the_side_of_each_threshold():
    fit = dict(FIT, tdc_splits_ps=[4.0] * 16, tdc_early_split_ps=6.0)
    # threshold 9 lies at +4 ps: +6 from below, +2 from above
    assert fits.codes_at(fit, 5.0) == 1
    assert fits.codes_at(fit, 5.0, "below") == 0
    assert fits.codes_at(fit, 3.0, "above") == 1
    assert fits.codes_at(fit, 3.0, "below") == 0
    with pytest.raises(MeasurementError):
        fits.codes_at(fit, 3.0, "sideways")
