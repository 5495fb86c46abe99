import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import tdc_stair  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from tdc_stair_fake import LeaningTdc, line  # noqa: E402


def measured(lsb, split_lsb, early_split=None):
    below, above = line(lsb, split_lsb, early_split=split_lsb * lsb if early_split is None else early_split)
    tdc = LeaningTdc(below, above)
    return tdc_stair.Staircase(tdc, lsb * 1.03).measure(), below, above, tdc


@pytest.mark.parametrize("lsb, split_lsb", [(5.2e-12, 0.6), (6.9e-12, 0.6), (11.5e-12, 1.0)])
def test_known_split_read_back(lsb, split_lsb):
    found, below, above, _ = measured(lsb, split_lsb)
    resolution = tdc_stair.RESOLUTION_LSB * lsb * 1.03
    assert np.abs(found["below"] - below).max() <= resolution
    assert np.abs(found["above"] - above).max() <= resolution
    truth = tdc_stair.figures(below, above)
    assert found["hysteresis_lsb"] == pytest.approx(truth["hysteresis_lsb"], abs=2 * tdc_stair.RESOLUTION_LSB)


def test_no_split_reads_near_zero():
    found, *_ = measured(6.9e-12, 0.0, early_split=0.0)
    assert abs(found["hysteresis_lsb"]) < 2 * tdc_stair.RESOLUTION_LSB


def test_split_of_one_early_flop_is_the_largest():
    found, *_ = measured(6.9e-12, 0.3, early_split=10e-12)
    assert found["worst"] == "early"
    assert found["hysteresis_lsb"] == pytest.approx(10e-12 / found["lsb"], abs=0.1)


def test_twice_the_split_is_told_apart():
    once, *_ = measured(6.9e-12, 0.5)
    twice, *_ = measured(6.9e-12, 1.0)
    assert twice["hysteresis_lsb"] / once["hysteresis_lsb"] == pytest.approx(2.0, rel=0.1)


def test_cycle_count_stays_bounded():
    _, _, _, tdc = measured(6.9e-12, 0.6)
    assert tdc.cycles < 320


def record(tmp_path, lines):
    path = tmp_path / "thresholds.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def known_lines(split_ps=3.0):
    lines = []
    for side, shift in (("below", split_ps / 2), ("above", -split_ps / 2)):
        lines += [f"{side} {k} {(k - 8) * 7.0 + shift:.3f}" for k in range(1, 17)]
        lines.append(f"{side} early {-1.0 + shift:.3f}")
    return lines


def test_record_read_back(tmp_path):
    found = tdc_stair.read_record(record(tmp_path, known_lines(3.5)))
    assert found["lsb"] == pytest.approx(7e-12)
    assert found["hysteresis_lsb"] == pytest.approx(0.5)


def test_record_written_and_read(tmp_path):
    below, above = line(6.9e-12, 0.6)
    path = tmp_path / "record.txt"
    tdc_stair.write_record(path, tdc_stair.figures(below, above))
    found = tdc_stair.read_record(path)
    assert np.allclose(found["below"], below, atol=1e-16)
    assert np.allclose(found["above"], above, atol=1e-16)


def test_record_with_a_threshold_missing_fails(tmp_path):
    lines = [line for line in known_lines() if line != "above 5 -22.500"]
    assert len(lines) == 33
    with pytest.raises(MeasurementError, match="threshold 5 from above"):
        tdc_stair.read_record(record(tmp_path, lines))


def test_record_without_early_fails(tmp_path):
    lines = [line for line in known_lines() if not line.startswith("below early")]
    with pytest.raises(MeasurementError, match="early from below"):
        tdc_stair.read_record(record(tmp_path, lines))


@pytest.mark.parametrize("bad", ["below 3", "below 3 -3.5 ps", "sideways 3 1.0", "below 17 1.0", "below 3 fast"])
def test_garbled_record_fails(tmp_path, bad):
    lines = known_lines()
    lines[2] = bad
    with pytest.raises(MeasurementError):
        tdc_stair.read_record(record(tmp_path, lines))


def test_short_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no "):
        tdc_stair.read_record(record(tmp_path, known_lines()[:20]))


def test_empty_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        tdc_stair.read_record(record(tmp_path, []))


def test_sides_swapped_are_caught(tmp_path):
    lines = [line.replace("below", "x").replace("above", "below").replace("x", "above") for line in known_lines()]
    with pytest.raises(MeasurementError, match="crossed"):
        tdc_stair.read_record(record(tmp_path, lines))


def test_samples_filed_by_their_own_history():
    # one flop (threshold 1) read at -49 ps after a word of 0 and after a word of 1
    samples = [(-49e-12, 0, 0, 0, 0), (-49e-12, 1, 0, 1, 0)]
    assert tdc_stair.side_tests(samples, 0, "below") == [(-49e-12, 0)]
    assert tdc_stair.side_tests(samples, 0, "above") == [(-49e-12, 1)]


def test_unreached_side_fails():
    samples = [(dt * 1e-12, 16, 1, 16, 1) for dt in range(-60, 60, 5)]
    with pytest.raises(MeasurementError, match="from below"):
        tdc_stair.brackets(samples)


def test_schedule_presets_where_a_bit_is_in_doubt():
    bounds = {(flop, side): ((flop - 8) * 7e-12 - 1e-12, (flop - 8) * 7e-12 + 1e-12)
              for flop in range(tdc_stair.FLOPS) for side in tdc_stair.SIDES}
    targets = {(3, "below"): -35e-12, (4, "below"): -28e-12, (4, "above"): -28e-12}
    cycles, tested = tdc_stair.schedule(targets, bounds, -100e-12, 100e-12)
    assert cycles == [-100e-12, -35e-12, -28e-12, 100e-12, -28e-12]
    assert tested == [None, (3, "below"), (4, "below"), None, (4, "above")]


def test_isolated_tests_each_follow_a_preset():
    bounds = {(flop, side): ((flop - 8) * 7e-12 - 1e-12, (flop - 8) * 7e-12 + 1e-12)
              for flop in range(tdc_stair.FLOPS) for side in tdc_stair.SIDES}
    targets = {(3, "below"): -35e-12, (4, "below"): -28e-12, (4, "above"): -28e-12}
    cycles, tested = tdc_stair.schedule(targets, bounds, -100e-12, 100e-12, isolated=True)
    assert cycles == [-100e-12, -35e-12, -100e-12, -28e-12, 100e-12, -28e-12]
    assert tested == [None, (3, "below"), None, (4, "below"), None, (4, "above")]


def test_runs_begin_with_the_right_preset():
    pieces = tdc_stair.chunks([1, 2, 3, 4, 5, 4, 3, 2], 4, -9, 9)
    assert pieces == [[1, 2, 3, 4], [-9, 5, 4, 3], [9, 2]]


def test_a_port_dt_that_moves_with_the_word_before_is_followed():
    from tdc_stair_fake import HistoryTdc
    below, above = line(6.9e-12, 0.6)
    tdc = HistoryTdc(below, above)
    found = tdc_stair.Staircase(tdc, 6.9e-12).measure()
    resolution = tdc_stair.RESOLUTION_LSB * 6.9e-12
    assert np.abs(found["below"] - below).max() <= resolution
    assert np.abs(found["above"] - above).max() <= resolution
