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


def test_thresholds_from_a_refined_sweep():
    samples = tdc_samples(np.arange(-90, 90, 6) * PS)
    for _ in range(4):
        targets = fit.refine_targets(samples, 0.8 * PS)
        if not targets:
            break
        samples += tdc_samples(targets)
    assert not fit.refine_targets(samples, 0.8 * PS)
    levels, early = fit.thresholds(samples, 0.8 * PS)
    assert np.allclose(levels, TRUE_THRESHOLDS, atol=0.4 * PS)
    assert early == pytest.approx(TRUE_EARLY, abs=0.4 * PS)


def test_thresholds_refuse_wide_brackets_and_short_sweeps():
    with pytest.raises(MeasurementError):
        fit.thresholds(tdc_samples(np.arange(-90, 90, 6) * PS), 0.8 * PS)
    with pytest.raises(MeasurementError):
        fit.thresholds(tdc_samples(np.arange(-20, 20, 0.5) * PS), 0.8 * PS)
    with pytest.raises(MeasurementError):
        fit.thresholds([], 0.8 * PS)


def test_thresholds_refuse_a_code_that_falls_with_dt():
    points = np.arange(-90, 90, 0.5) * PS
    samples = [(dt, 16 - ones, early) for dt, ones, early in tdc_samples(points)]
    with pytest.raises(MeasurementError):
        fit.thresholds(samples, 0.8 * PS)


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


def test_retime_delay_from_the_falling_clock():
    period = 250 * PS
    time = np.arange(0, 2e-9, 0.5 * PS)
    clock = square(time, 100 * PS + np.arange(7) * period, period)
    falls = 100 * PS + np.arange(7) * period + period / 2
    vectors = {"ref_clk": clock}
    for k in range(17):
        toggles = [fall + 31 * PS for n, fall in enumerate(falls) if (n + k) % 2 == 0]
        level = np.zeros_like(time)
        for n, t in enumerate(toggles):
            level[time >= t] = VDD * ((n + 1) % 2)
        vectors[f"q{k}"] = level
    assert fit.retime_delay(time, vectors, VDD, 0.0) == pytest.approx(31 * PS, abs=0.5 * PS)
    vectors["q3"] = np.zeros_like(time)
    vectors["q3"][time > 1.9e-9 - 5 * PS] = VDD
    vectors["ref_clk"] = np.where(time > 1.6e-9, 0.0, clock)
    with pytest.raises(MeasurementError):
        fit.retime_delay(time, vectors, VDD, 0.0)
