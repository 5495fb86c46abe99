import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure.errors import MeasurementError  # noqa: E402
from model import fit  # noqa: E402

VDD = 0.7
PS = 1e-12


def square(time, edges, period, vdd=VDD, ramp=10 * PS, fall_shift=0.0):
    """Square wave with rising mid-supply crossings at edges and falling ones half a period
    later plus fall_shift."""
    value = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / ramp + 0.5, 0, 1)
        fall = np.clip((time - edge - period / 2 - fall_shift) / ramp + 0.5, 0, 1)
        value += vdd * (rise - fall)
    return value


def test_steady_period_reads_the_settled_window():
    early = np.cumsum(np.full(10, 210 * PS))
    late = early[-1] + np.cumsum(np.full(30, 200 * PS))
    edges = np.concatenate([early, late])
    period = fit.steady_period(edges, early[-1] + 1 * PS, 1e-9, 4)
    assert period == pytest.approx(200 * PS, rel=1e-9)


def test_steady_period_needs_enough_edges():
    edges = np.arange(5) * 200 * PS
    with pytest.raises(MeasurementError):
        fit.steady_period(edges, 0.0, 1e-9, 4)
    with pytest.raises(MeasurementError):
        fit.steady_period(np.array([0, 200, 400, 800, 1000, 1200]) * PS, 0.0, 0.5e-9, 4)


def test_start_cycles_counts_from_the_enable():
    time = np.arange(0, 3e-9, 1 * PS)
    period = 200 * PS
    enable = 150 * PS
    # a small wobble before the first full swing must not count
    edges = enable + 3.25 * period + np.arange(8) * period
    value = square(time, edges, period)
    value += 0.3 * VDD * np.exp(-((time - enable - period) / (30 * PS)) ** 2)
    cycles = fit.start_cycles(time, value, enable, VDD, period)
    assert cycles == pytest.approx(3.25, abs=0.01)


def test_start_cycles_without_a_full_swing_fails():
    time = np.arange(0, 2e-9, 1 * PS)
    value = 0.4 * VDD * (1 + np.sin(2 * np.pi * time / (200 * PS)))
    with pytest.raises(MeasurementError):
        fit.start_cycles(time, value, 100 * PS, VDD, 200 * PS)


@pytest.mark.parametrize("rise, fall", [(20, 30), (30, 20)])
def test_buffer_delay_keeps_both_edges(rise, fall):
    time = np.arange(0, 3e-9, 0.25 * PS)
    period = 200 * PS
    edges = 100 * PS + np.arange(14) * period
    source = square(time, edges, period)
    load = square(time, edges + rise * PS, period, fall_shift=(fall - rise) * PS)
    delay, measured_rise, measured_fall = fit.buffer_delay(time, source, load, VDD, 0.5e-9, 2.5e-9,
                                                           0.8 * period)
    assert measured_rise == pytest.approx(rise * PS, abs=0.5 * PS)
    assert measured_fall == pytest.approx(fall * PS, abs=0.5 * PS)
    assert delay == pytest.approx(0.5 * (rise + fall) * PS, abs=0.5 * PS)


def test_buffer_delay_without_output_fails():
    time = np.arange(0, 2e-9, 1 * PS)
    source = square(time, 100 * PS + np.arange(8) * 200 * PS, 200 * PS)
    with pytest.raises(MeasurementError):
        fit.buffer_delay(time, source, np.zeros_like(time), VDD, 0.2e-9, 1.5e-9, 160 * PS)


@pytest.mark.parametrize("order", [1, -1])
def test_relative_slope(order):
    supplies = np.array([0.679, 0.70, 0.721])[::order]
    periods = 200 * PS * (1 - 1.3 * (supplies - 0.70))
    assert fit.relative_slope(supplies, periods) == pytest.approx(-1.3, rel=1e-6)


def test_relative_slope_refuses_bad_points():
    with pytest.raises(MeasurementError):
        fit.relative_slope([25.0], [200 * PS])
    with pytest.raises(MeasurementError):
        fit.relative_slope([25.0, 25.0], [200 * PS, 201 * PS])
    with pytest.raises(MeasurementError):
        fit.relative_slope([25.0, 45.0], [200 * PS, -201 * PS])


def band_table(fine0=None):
    fine0 = fine0 if fine0 is not None else 100 * PS * 1.03 ** np.arange(32)
    table = {}
    for band in range(32):
        table[(band, 0)] = fine0[band]
        table[(band, 127)] = fine0[band] * 1.06
    return table


def test_band_periods_and_nearest_band():
    fine0, fine127 = fit.band_periods(band_table())
    assert fine127[3] == pytest.approx(1.06 * fine0[3])
    band = fit.nearest_band(fine0, fine127, 5.0e9)
    middle = fine0 + (fine127 - fine0) * 64 / 127
    errors = np.abs(1 / middle - 5.0e9)
    assert band == int(np.argmin(errors))
    assert 1 / middle[band] == pytest.approx(5.0e9, rel=0.02)


def test_band_periods_refuse_a_missing_or_swapped_point():
    table = band_table()
    del table[(7, 127)]
    with pytest.raises(MeasurementError):
        fit.band_periods(table)
    table = band_table()
    table[(7, 0)], table[(7, 127)] = table[(7, 127)], table[(7, 0)]
    with pytest.raises(MeasurementError):
        fit.band_periods(table)
    table = band_table()
    table[(8, 0)] = table[(6, 0)]
    with pytest.raises(MeasurementError):
        fit.band_periods(table)


TRUE_THRESHOLDS = (np.arange(1, 17) - 8.5) * 7.1 * PS + 3.3 * PS
TRUE_EARLY = -0.7 * PS


def tdc_samples(points):
    return [(dt, int(np.sum(TRUE_THRESHOLDS < dt)), int(dt > TRUE_EARLY)) for dt in points]


def test_with_history_carries_the_word_before():
    samples = [(0.0, 0, 0), (1.0, 3, 0), (2.0, 9, 1), (3.0, 5, 0)]
    assert fit.with_history(samples) == [(1.0, 3, 0, 0, 0), (2.0, 9, 1, 3, 0), (3.0, 5, 0, 9, 1)]
    assert fit.with_history(samples[:1]) == []


# review finding U11: the thresholds' mean step against the line's stage delay

def test_line_check_known_ratio():
    step, ratio = fit.line_check(TRUE_THRESHOLDS, 7.1 * PS, 0.05)
    assert step == pytest.approx(7.1 * PS)
    assert ratio == pytest.approx(1.0)
    assert fit.line_check(TRUE_THRESHOLDS, 7.3 * PS, 0.05)[1] == pytest.approx(7.1 / 7.3)


def test_line_check_leaves_out_the_first_bin():
    wide_first = TRUE_THRESHOLDS - np.where(np.arange(16) == 0, 5 * PS, 0.0)
    assert fit.line_check(wide_first, 7.1 * PS, 0.05)[1] == pytest.approx(1.0)


@pytest.mark.parametrize("line", [7.1 * PS / 0.84, 7.1 * PS * 2, 7.1 * PS / 2])
def test_line_check_refuses_a_narrow_or_wide_fit(line):
    with pytest.raises(MeasurementError):
        fit.line_check(TRUE_THRESHOLDS, line, 0.05)


def test_line_check_refuses_missing_or_garbled_input():
    with pytest.raises(MeasurementError):
        fit.line_check(TRUE_THRESHOLDS[:15], 7.1 * PS, 0.05)
    with pytest.raises(MeasurementError):
        fit.line_check(np.where(np.arange(16) == 3, np.nan, TRUE_THRESHOLDS), 7.1 * PS, 0.05)
    for line in (0.0, -7.1 * PS, float("nan")):
        with pytest.raises(MeasurementError):
            fit.line_check(TRUE_THRESHOLDS, line, 0.05)


def divider_runs(delay, causal="rising", ratio=16, periods=(200 * PS, 250 * PS), skew=0.0):
    runs = []
    for period in periods:
        rising = 50 * PS + np.arange(100) * period
        falling = rising + period / 2
        ends = (rising if causal == "rising" else falling)[20::ratio][:4]
        runs.append((period, rising, falling, ends + delay + skew * period))
    return runs


def test_divider_delay_longer_than_an_input_period():
    delay, kind, gate = fit.divider_delay(divider_runs(230 * PS), 16)
    assert (kind, delay, gate) == ("rising", pytest.approx(230 * PS), pytest.approx(230 * PS))


def test_divider_delay_from_a_falling_edge_is_given_from_the_rising_edge():
    delay, kind, gate = fit.divider_delay(divider_runs(70 * PS, "falling"), 16)
    assert kind == "falling"
    assert gate == pytest.approx(70 * PS)
    assert delay == pytest.approx(170 * PS)


def test_divider_delay_refuses_a_wrong_ratio_one_run_or_a_drifting_delay():
    with pytest.raises(MeasurementError):
        fit.divider_delay(divider_runs(70 * PS, ratio=17), 16)
    with pytest.raises(MeasurementError):
        fit.divider_delay(divider_runs(70 * PS)[:1], 16)
    with pytest.raises(MeasurementError):
        fit.divider_delay(divider_runs(70 * PS, skew=0.3), 16)


def tdc_waves(dts, period=250 * PS, first=300 * PS, refbuf=25 * PS):
    time = np.arange(0, first + (len(dts) + 1.5) * period, 1 * PS)
    reference = first + np.arange(len(dts)) * period
    vectors = {"ref_clk": square(time, reference + refbuf, period),
               "start": square(time, reference + refbuf - np.array(dts), period)}
    samples = tdc_samples(dts)
    for k in range(16):
        level = np.zeros_like(time)
        for n, (_, ones, _) in enumerate(samples):
            level[time >= reference[n] + refbuf + 80 * PS] = VDD * (ones > k)
        vectors[f"therm{k}"] = level
    early = np.zeros_like(time)
    for n, (_, _, bit) in enumerate(samples):
        early[time >= reference[n] + refbuf + 40 * PS] = VDD * bit
    vectors["early"] = early
    return time, vectors, reference


def test_cycle_samples_read_each_cycle():
    dts = [-30 * PS, 12.5 * PS, 41 * PS]
    time, vectors, reference = tdc_waves(dts)
    samples = fit.cycle_samples(time, vectors, VDD, reference, 250 * PS)
    assert [round(dt / PS, 2) for dt, _, _ in samples] == [-30.0, 12.5, 41.0]
    assert [ones for _, ones, _ in samples] == [int(np.sum(TRUE_THRESHOLDS < dt)) for dt in dts]
    assert [early for _, _, early in samples] == [0, 1, 1]


def test_cycle_samples_refuse_a_missing_edge_or_a_bubble():
    time, vectors, reference = tdc_waves([-30 * PS, 12.5 * PS, 41 * PS])
    missing = dict(vectors, start=np.where(time > 700 * PS, 0.0, vectors["start"]))
    with pytest.raises(MeasurementError):
        fit.cycle_samples(time, missing, VDD, reference, 250 * PS)
    bubble = dict(vectors, therm0=np.zeros_like(time))
    with pytest.raises(MeasurementError):
        fit.cycle_samples(time, bubble, VDD, reference, 250 * PS)


RETIME_PERIOD = 320 * PS
RETIME_HIGH = 180 * PS
RETIME_CLOCK = 25 * PS
RETIME_DELAY = 22 * PS


def retime_waves(capture, cycles=12, delay=RETIME_DELAY):
    """ref_clk from reference source edges, and q taking each cycle's TDC word on one clock edge.

    A falling capture hands the word of cycle n to q in cycle n, a rising one at the rising edge
    of cycle n + 1.
    """
    time = np.arange(0, (cycles + 2) * RETIME_PERIOD, 0.5 * PS)
    reference = 300 * PS + np.arange(cycles) * RETIME_PERIOD
    rises = reference + RETIME_CLOCK
    clock = np.zeros_like(time)
    for rise in np.append(rises, rises[-1] + RETIME_PERIOD):
        clock += VDD * (np.clip((time - rise) / (10 * PS) + 0.5, 0, 1)
                        - np.clip((time - rise - RETIME_HIGH) / (10 * PS) + 0.5, 0, 1))
    samples = [(0.0, (5 * n) % 17, n % 2) for n in range(cycles)]
    loads = rises + (RETIME_HIGH if capture == "falling" else RETIME_PERIOD) + delay
    vectors = {"ref_clk": clock}
    for k in range(17):
        level = np.zeros_like(time)
        for load, (_, ones, early) in zip(loads, samples):
            bit = early if k == 16 else int(ones > k)
            level[time >= load] = VDD * bit
        vectors[f"q{k}"] = level
    return time, vectors, reference, samples


@pytest.mark.parametrize("capture, latency", [("falling", 1), ("rising", 2)])
def test_retime_edge_delay_and_latency(capture, latency):
    time, vectors, reference, samples = retime_waves(capture)
    edge, delay = fit.retime_capture(time, vectors, VDD, reference[0], RETIME_PERIOD / 4)
    assert edge == capture
    assert delay == pytest.approx(RETIME_DELAY, abs=0.5 * PS)
    assert fit.retime_latency(time, vectors, VDD, reference, RETIME_PERIOD, samples) == latency


def test_retime_capture_refuses_an_output_without_its_clock():
    time, vectors, reference, _ = retime_waves("falling")
    stopped = dict(vectors, ref_clk=np.where(time > 2.0e-9, 0.0, vectors["ref_clk"]))
    with pytest.raises(MeasurementError):
        fit.retime_capture(time, stopped, VDD, reference[0], RETIME_PERIOD / 4)
    silent = dict(vectors, **{f"q{k}": np.zeros_like(time) for k in range(17)})
    with pytest.raises(MeasurementError):
        fit.retime_capture(time, silent, VDD, reference[0], RETIME_PERIOD / 4)


def test_retime_capture_refuses_outputs_after_both_edges():
    time, vectors, reference, _ = retime_waves("falling")
    _, rising, _, _ = retime_waves("rising")
    mixed = dict(vectors, q3=rising["q3"])
    with pytest.raises(MeasurementError):
        fit.retime_capture(time, mixed, VDD, reference[0], RETIME_PERIOD / 4)


def test_retime_latency_refuses_missing_or_unreadable_words():
    time, vectors, reference, samples = retime_waves("falling")
    with pytest.raises(MeasurementError):
        fit.retime_latency(time, vectors, VDD, reference, RETIME_PERIOD, samples[:-1])
    with pytest.raises(MeasurementError):
        fit.retime_latency(time, dict(vectors, q16=np.zeros_like(time)), VDD, reference, RETIME_PERIOD, samples)
    same = [(0.0, 8, 1)] * len(samples)
    with pytest.raises(MeasurementError):
        fit.retime_latency(time, vectors, VDD, reference, RETIME_PERIOD, same)
    with pytest.raises(KeyError):
        fit.retime_latency(time, {"ref_clk": vectors["ref_clk"]}, VDD, reference, RETIME_PERIOD, samples)


def test_latency_leaves_out_a_word_still_moving_at_the_capture():
    time, vectors, reference, samples = retime_waves("falling")
    # cycle 4's word reaches q only a cycle late, as when a TDC flop resolves after the capture
    late = 300 * PS + 4 * RETIME_PERIOD + RETIME_CLOCK + RETIME_HIGH + RETIME_DELAY
    previous = samples[3]
    for k in range(17):
        bit = previous[2] if k == 16 else int(previous[1] > k)
        vectors[f"q{k}"] = np.where((time >= late) & (time < late + RETIME_PERIOD), VDD * bit, vectors[f"q{k}"])
    with pytest.raises(MeasurementError):
        fit.retime_latency(time, vectors, VDD, reference, RETIME_PERIOD, samples)
    settled = [n != 4 for n in range(len(samples))]
    assert fit.retime_latency(time, vectors, VDD, reference, RETIME_PERIOD, samples, settled=settled) == 1
    with pytest.raises(MeasurementError):
        fit.retime_latency(time, vectors, VDD, reference, RETIME_PERIOD, samples, settled=settled[:-1])
    with pytest.raises(MeasurementError):
        fit.retime_latency(time, vectors, VDD, reference, RETIME_PERIOD, samples,
                           settled=[n < 5 for n in range(len(samples))])


def test_words_settled_flags_a_word_that_moves_after_the_falling_edge():
    dts = [-30 * PS, 12.5 * PS, 41 * PS, -10 * PS]
    time, vectors, reference = tdc_waves(dts)
    samples = fit.cycle_samples(time, vectors, VDD, reference, 250 * PS)
    assert fit.words_settled(time, vectors, VDD, reference, 250 * PS, samples, 25 * PS) == [True] * 4
    # therm bits of cycle 2 resolve 130 ps after ref_clk, after its fall at 125 ps
    slow = dict(vectors)
    t2 = reference[2] + 25 * PS
    for k in range(16):
        level = vectors[f"therm{k}"].copy()
        window = (time >= t2 + 80 * PS) & (time < t2 + 130 * PS)
        level[window] = vectors[f"therm{k}"][np.searchsorted(time, t2)]
        slow[f"therm{k}"] = level
    assert fit.words_settled(time, slow, VDD, reference, 250 * PS, samples, 0.0) == [True, True, False, True]
    late_early = dict(vectors, early=np.where((time >= t2) & (time < t2 + 130 * PS), 0.0, vectors["early"]))
    assert fit.words_settled(time, late_early, VDD, reference, 250 * PS, samples, 0.0) == [True, True, False, True]
    # a word settled 15 ps before the fall is kept with no setup time and left out with 25 ps
    early_enough = dict(vectors, early=np.where((time >= t2) & (time < t2 + 110 * PS), 0.0, vectors["early"]))
    assert fit.words_settled(time, early_enough, VDD, reference, 250 * PS, samples, 0.0) == [True] * 4
    assert fit.words_settled(time, early_enough, VDD, reference, 250 * PS, samples, 25 * PS) == [
        True, True, False, True]
    with pytest.raises(MeasurementError):
        fit.words_settled(time, vectors, VDD, reference, 250 * PS, samples[:-1], 25 * PS)
    with pytest.raises(MeasurementError):
        fit.words_settled(time, dict(vectors, ref_clk=np.zeros_like(time)), VDD, reference, 250 * PS, samples,
                          25 * PS)


# fine law

FINS = np.array([5, 11, 22, 44, 88, 176, 352])


def bent_periods(shares, curvature, low=185.0 * PS, span=20.7 * PS):
    """Periods at fine 0, each single bit and 127 of a bank whose bits switch in the given shares."""
    def period(share):
        return low + span * (share + curvature * share * (1 - share))
    periods = {0: period(0.0), 127: period(1.0)}
    for bit, share in enumerate(shares):
        periods[1 << bit] = period(share)
    return periods


@pytest.mark.parametrize("curvature", [0.012, -0.05, 0.0])
def test_fine_shape_recovers_a_known_bent_law(curvature):
    shares = FINS / FINS.sum()
    weights, found = fit.fine_shape(bent_periods(shares, curvature))
    assert found == pytest.approx(curvature, abs=1e-6)
    assert np.allclose(weights, shares * 127, atol=1e-5)
    assert weights[0] == pytest.approx(5 / 698 * 127, abs=1e-5)
    assert np.sum(weights) == pytest.approx(127.0)


def test_fine_shape_refuses_missing_or_bad_runs():
    shares = FINS / FINS.sum()
    periods = bent_periods(shares, 0.01)
    del periods[8]
    with pytest.raises(MeasurementError):
        fit.fine_shape(periods)
    periods = bent_periods(shares, 0.01)
    periods[0], periods[127] = periods[127], periods[0]
    with pytest.raises(MeasurementError):
        fit.fine_shape(periods)
    periods = bent_periods(shares, 0.01)
    periods[4] = periods[0] - 0.01 * PS
    with pytest.raises(MeasurementError):
        fit.fine_shape(periods)


def test_fine_shape_refuses_a_bank_that_is_not_monotonic():
    fins = np.array([5, 11, 22, 30, 102, 176, 352])
    with pytest.raises(MeasurementError):
        fit.fine_shape(bent_periods(fins / fins.sum(), 0.01))


def test_fine_shape_refuses_bits_that_do_not_add_up():
    periods = bent_periods(FINS / FINS.sum(), 0.0)
    periods[64] += 3 * PS
    with pytest.raises(MeasurementError):
        fit.fine_shape(periods)


@pytest.mark.parametrize("high", [0.4, 0.6])
def test_fitted_period_from_both_edges(high):
    period = 200 * PS
    rising = 100 * PS + np.arange(40) * period
    falling = rising + high * period
    # alternating edge errors of +-0.1 ps move the span of a 20-period window by 0.01 ps a period
    wobble = 0.1 * PS * (-1) ** np.arange(40)
    found = fit.fitted_period(rising + wobble, falling - wobble, 500 * PS, 4e-9, 3)
    assert found == pytest.approx(period, abs=0.0015 * PS)
    assert fit.fitted_period(rising * 1.01, falling * 1.01, 500 * PS, 4e-9, 3) == pytest.approx(1.01 * period)


def test_fitted_period_refuses_short_or_broken_windows():
    period = 200 * PS
    rising = 100 * PS + np.arange(40) * period
    falling = rising + period / 2
    with pytest.raises(MeasurementError):
        fit.fitted_period(rising[:3], falling, 0.0, 4e-9, 3)
    with pytest.raises(MeasurementError):
        fit.fitted_period(rising, falling[:2], 0.0, 4e-9, 3)
    with pytest.raises(MeasurementError):
        fit.fitted_period(np.delete(rising, 10), falling, 0.0, 4e-9, 3)


# sub-LSB bank and supply pushing

SUB_SHARES = np.array([1, 2, 4, 8]) / 6.5 / 127


def bank_law(curvature, low=185.0 * PS, span=20.7 * PS):
    return lambda share: low + span * (share + curvature * share * (1 - share))


def sub_runs(curvature, base_code, scale=1.0):
    """Periods of the base code with the bank off and with each sub bit alone."""
    period = bank_law(curvature)
    base = FINS[[bit for bit in range(7) if base_code >> bit & 1]].sum() / FINS.sum()
    runs = {0: period(base)}
    for bit, share in enumerate(SUB_SHARES):
        runs[1 << bit] = period(base + scale * share)
    return runs


@pytest.mark.parametrize("curvature", [0.012, -0.05, 0.0])
@pytest.mark.parametrize("code", [0, 57, 100])
def test_sub_weights_recover_a_known_bank(curvature, code):
    periods = bent_periods(FINS / FINS.sum(), curvature)
    share = fit.code_share(FINS / FINS.sum() * 127, code)
    weights = fit.sub_weights(periods, sub_runs(curvature, code), curvature, share)
    assert np.allclose(weights, [1 / 6.5, 2 / 6.5, 4 / 6.5, 8 / 6.5], atol=1e-6)


def test_sub_weights_scale_with_the_bank():
    periods = bent_periods(FINS / FINS.sum(), 0.01)
    share = fit.code_share(FINS / FINS.sum() * 127, 57)
    double = fit.sub_weights(periods, sub_runs(0.01, 57, scale=2.0), 0.01, share)
    assert np.allclose(double, [2 / 6.5, 4 / 6.5, 8 / 6.5, 16 / 6.5], atol=1e-6)


def test_sub_weights_follow_the_bend_at_the_base():
    periods = bent_periods(FINS / FINS.sum(), 0.05)
    share = fit.code_share(FINS / FINS.sum() * 127, 20)
    runs = sub_runs(0.05, 20)
    # read as if at fine 0, the bits come out heavier by the bend's slope there over the base's
    at_zero = fit.sub_weights(periods, runs, 0.05)
    assert at_zero[3] == pytest.approx(8 / 6.5 * (1 + 0.05 * (1 - 2 * share)) / 1.05, rel=2e-3)
    assert fit.sub_weights(periods, runs, 0.05, share)[3] == pytest.approx(8 / 6.5, rel=1e-6)


def test_sub_weights_refuse_a_missing_run_or_a_dead_bit():
    periods = bent_periods(FINS / FINS.sum(), 0.01)
    share = fit.code_share(FINS / FINS.sum() * 127, 57)
    sub = sub_runs(0.01, 57)
    for gone in (0, 1, 8):
        partial = {code: period for code, period in sub.items() if code != gone}
        with pytest.raises(MeasurementError, match=f"fine_sub {gone}"):
            fit.sub_weights(periods, partial, 0.01, share)
    without_fine = {code: period for code, period in periods.items() if code != 127}
    with pytest.raises(MeasurementError):
        fit.sub_weights(without_fine, sub, 0.01, share)
    for bit in (0, 2):
        dead = dict(sub)
        dead[1 << bit] = sub[0]
        with pytest.raises(MeasurementError, match=f"bit {bit} does not slow"):
            fit.sub_weights(periods, dead, 0.01, share)
    faster = dict(sub)
    faster[4] = sub[0] - 0.05 * PS
    with pytest.raises(MeasurementError, match="bit 2 does not slow"):
        fit.sub_weights(periods, faster, 0.01, share)
    for bad in (-0.1, 1.0):
        with pytest.raises(MeasurementError, match="base share"):
            fit.sub_weights(periods, sub, 0.01, bad)


def test_code_share_and_nearest_code():
    weights = FINS / FINS.sum() * 127
    assert fit.code_share(weights, 0) == 0.0
    assert fit.code_share(weights, 127) == pytest.approx(1.0)
    assert fit.code_share(weights, 57) == pytest.approx((5 + 44 + 88 + 176) / 698)
    for bad in (-1, 128, 2.5, True):
        with pytest.raises(MeasurementError):
            fit.code_share(weights, bad)
    with pytest.raises(MeasurementError):
        fit.code_share(weights[:6], 3)

    periods = bent_periods(FINS / FINS.sum(), 0.01)
    period = bank_law(0.01)
    for code in (0, 57, 58, 127):
        target = period(fit.code_share(weights, code))
        assert fit.nearest_code(periods, weights, 0.01, target) == code
    # a target a third of the way from 57 to 58 rounds to 57, two thirds to 58
    low, high = period(fit.code_share(weights, 57)), period(fit.code_share(weights, 58))
    assert fit.nearest_code(periods, weights, 0.01, low + (high - low) / 3) == 57
    assert fit.nearest_code(periods, weights, 0.01, low + 2 * (high - low) / 3) == 58
    assert fit.nearest_code(periods, weights, 0.01, periods[0] - 5 * PS) == 0
    assert fit.nearest_code(periods, weights, 0.01, periods[127] + 5 * PS) == 127
    with pytest.raises(MeasurementError, match="fine 127"):
        fit.nearest_code({0: periods[0]}, weights, 0.01, low)


@pytest.mark.parametrize("order", [1, -1])
def test_pushing_of_a_known_ring(order):
    # 9 GHz/V around 5.0 GHz
    offsets = np.array([-0.01, 0.01])[::order]
    periods = 1 / (5.0e9 + 9e9 * offsets)
    assert fit.pushing(offsets, periods) == pytest.approx(9e9, rel=1e-9)


def test_pushing_sign_follows_the_ring():
    offsets = np.array([-0.01, 0.0, 0.01])
    assert fit.pushing(offsets, 1 / (5.0e9 - 2e9 * offsets)) == pytest.approx(-2e9, rel=1e-9)


def test_pushing_refuses_bad_runs():
    for offsets, periods in (([0.01], [200 * PS]), ([0.01, 0.01], [199 * PS, 201 * PS]),
                             ([-0.01, 0.01], [200 * PS]), ([-0.01, 0.01], [200 * PS, math.nan]),
                             ([-0.01, 0.01], [200 * PS, -1.0])):
        with pytest.raises(MeasurementError):
            fit.pushing(offsets, periods)


def test_ripple_for_forty_dbc():
    # 9 GHz/V: A = 2 * 250 MHz * 0.01 / 9 GHz/V = 0.556 mV
    assert fit.ripple_for_spur(9e9, 250e6, -40.0) == pytest.approx(0.5556e-3, rel=1e-3)
    assert fit.ripple_for_spur(-9e9, 250e6, -40.0) == pytest.approx(0.5556e-3, rel=1e-3)
    assert fit.ripple_for_spur(4.5e9, 250e6, -40.0) == pytest.approx(2 * 0.5556e-3, rel=1e-3)
    assert fit.ripple_for_spur(9e9, 250e6, -34.0) == pytest.approx(2 * 0.5556e-3, rel=3e-3)


def test_ripple_refuses_no_pushing():
    with pytest.raises(MeasurementError):
        fit.ripple_for_spur(0.0, 250e6, -40.0)
    with pytest.raises(MeasurementError):
        fit.ripple_for_spur(math.nan, 250e6, -40.0)
