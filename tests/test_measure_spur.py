import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure.errors import MeasurementError
from measure.spur import (CYCLES, F_OUT, F_REF, band_rms, largest_spur, parse_phase_record,
                          read_phase_record)

BIN = F_REF / CYCLES


def tone(level_dbc, offset_hz, phase=0.3, cycles=CYCLES):
    """Time error of a phase modulation whose sidebands lie at level_dbc."""
    beta = 2 * 10 ** (level_dbc / 20)
    k = np.arange(cycles)
    return beta / (2 * math.pi * F_OUT) * np.sin(2 * math.pi * offset_hz * k / F_REF + phase)


def record_lines(errors_s, first=100):
    return [f"edge {first + k} {4000.0 * k:.4f} {4000.0 * k + error * 1e12:.6f}\n"
            for k, error in enumerate(errors_s)]


# known modulation

@pytest.mark.parametrize("offset_bins", [37, 200, 900])
def test_tone_on_a_bin(offset_bins):
    offset, level = largest_spur(tone(-45.0, offset_bins * BIN))
    assert offset == pytest.approx(offset_bins * BIN)
    assert level == pytest.approx(-45.0, abs=0.5)


@pytest.mark.parametrize("fraction", [0.25, 0.5, 0.75])
def test_tone_between_bins(fraction):
    offset, level = largest_spur(tone(-38.0, (123 + fraction) * BIN, phase=1.1))
    assert abs(offset - (123 + fraction) * BIN) <= BIN
    assert level == pytest.approx(-38.0, abs=0.5)


def test_factor_of_two_in_amplitude_is_seen():
    _, low = largest_spur(tone(-50.0, 60.4 * BIN))
    _, high = largest_spur(2 * tone(-50.0, 60.4 * BIN))
    assert high - low == pytest.approx(6.02, abs=0.1)


def test_drift_and_offset_do_not_count():
    k = np.arange(CYCLES)
    errors = tone(-60.0, 333.3 * BIN) + 3e-12 + 1e-15 * k
    _, level = largest_spur(errors)
    assert level == pytest.approx(-60.0, abs=0.5)


@pytest.mark.parametrize("phase", [0.0, 0.8, 1.6, 2.4])
def test_offset_of_400_khz_read_within_half_a_db(phase):
    offset, level = largest_spur(tone(-42.0, 400e3, phase=phase))
    assert abs(offset - 400e3) <= BIN
    assert level == pytest.approx(-42.0, abs=0.5)


def test_offset_under_five_bins_is_found_but_read_loosely():
    # 2048 cycles hold about one period of 150 kHz, so its level is known only to a few dB
    offset, level = largest_spur(tone(-42.0, 150e3))
    assert offset < 400e3
    assert level == pytest.approx(-42.0, abs=6.0)


@pytest.mark.parametrize("order", [0, 1])
def test_larger_of_two_tones_wins_in_both_orders(order):
    low, high = (10.3 * BIN, -52.0), (700.6 * BIN, -44.0)
    first, second = (low, high) if order == 0 else (high, low)
    errors = tone(first[1], first[0]) + tone(second[1], second[0], phase=2.0)
    offset, level = largest_spur(errors)
    assert abs(offset - 700.6 * BIN) <= BIN
    assert level == pytest.approx(-44.0, abs=0.5)


@pytest.mark.parametrize("levels", [(-40.0, -47.0), (-47.0, -40.0)])
def test_larger_tone_at_either_end_wins(levels):
    errors = tone(levels[0], 20.5 * BIN) + tone(levels[1], 980.2 * BIN, phase=0.7)
    offset, level = largest_spur(errors)
    expected = 20.5 * BIN if levels[0] > levels[1] else 980.2 * BIN
    assert abs(offset - expected) <= BIN
    assert level == pytest.approx(max(levels), abs=0.5)


def test_tone_outside_the_band_is_left_out():
    errors = tone(-55.0, 100.2 * BIN) + tone(-35.0, 900.4 * BIN)
    offset, level = largest_spur(errors, band=(100e3, 50e6))
    assert abs(offset - 100.2 * BIN) <= BIN
    assert level == pytest.approx(-55.0, abs=0.5)


def test_last_cycles_are_taken():
    errors = np.concatenate([tone(-20.0, 50 * BIN, cycles=500), tone(-50.0, 80.5 * BIN)])
    _, level = largest_spur(errors)
    assert level == pytest.approx(-50.0, abs=0.5)


# deterministic time error in the band

def test_rms_of_a_tone():
    amplitude = 2e-12
    k = np.arange(CYCLES)
    errors = amplitude * np.sin(2 * math.pi * 77.3 * BIN * k / F_REF)
    assert band_rms(errors) == pytest.approx(amplitude / math.sqrt(2), rel=0.02)


def test_rms_leaves_out_tones_outside_the_band():
    k = np.arange(CYCLES)
    inside = 1e-12 * np.sin(2 * math.pi * 30.2 * BIN * k / F_REF)
    outside = 3e-12 * np.sin(2 * math.pi * 1000.4 * BIN * k / F_REF)
    assert band_rms(inside + outside) == pytest.approx(1e-12 / math.sqrt(2), rel=0.03)


def test_rms_of_white_noise():
    rng = np.random.default_rng(5)
    errors = 1e-12 * rng.standard_normal(CYCLES)
    share = (100e6 - 100e3) / (F_REF / 2)
    assert band_rms(errors) == pytest.approx(1e-12 * math.sqrt(share), rel=0.08)


# records

def test_record_round_trip(tmp_path):
    errors = tone(-45.0, 91.5 * BIN) + 5e-12
    path = tmp_path / "phase.txt"
    path.write_text("# settled\n" + "".join(record_lines(errors)))
    read = read_phase_record(path)
    assert np.allclose(read, errors, atol=2e-18)
    _, level = largest_spur(read)
    assert level == pytest.approx(-45.0, abs=0.5)


def test_divider_less_reference_sign():
    read = parse_phase_record(["edge 1 4000.0 4003.0\n", "edge 2 8000.0 7999.0\n"])
    assert read[0] == pytest.approx(3e-12)
    assert read[1] == pytest.approx(-1e-12)


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        read_phase_record(tmp_path / "absent.txt")
    with pytest.raises(MeasurementError):
        parse_phase_record(["# nothing\n"])


def test_short_record_fails():
    errors = tone(-45.0, 91.5 * BIN)[:CYCLES - 1]
    with pytest.raises(MeasurementError, match="2047 cycles"):
        largest_spur(parse_phase_record(record_lines(errors)))
    with pytest.raises(MeasurementError):
        band_rms(errors)


@pytest.mark.parametrize("bad", ["edge 5 4000.0 4x01.0\n", "edge 5 4000.0\n", "cycle 5 4000.0 4001.0\n",
                                 "edge 5 nan 4001.0\n", "edge 7 4000.0 4001.0\n",
                                 "edge 5 4000.0 6000.0\n"])
def test_garbled_record_fails(bad):
    lines = ["edge 3 0.0 1.0\n", "edge 4 2000.0 2001.0\n", bad]
    with pytest.raises(MeasurementError):
        parse_phase_record(lines)


def test_non_finite_error_fails():
    errors = tone(-45.0, 91.5 * BIN)
    errors[100] = math.nan
    with pytest.raises(MeasurementError):
        largest_spur(errors)
