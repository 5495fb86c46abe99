import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure.errors import MeasurementError
from measure.spur import (CYCLES, DRIFT_LIMIT_PS, F_OUT, F_REF, band_rms, fitted_drift, largest_spur,
                          parse_phase_record, read_phase_record, spur_spectrum)

BIN = F_REF / CYCLES


def tone(level_dbc, offset_hz, phase=0.3, cycles=CYCLES):
    """Time error of a phase modulation whose sidebands lie at level_dbc."""
    beta = 2 * 10 ** (level_dbc / 20)
    k = np.arange(cycles)
    return beta / (2 * math.pi * F_OUT) * np.sin(2 * math.pi * offset_hz * k / F_REF + phase)


def drift(span_s, cycles=CYCLES):
    """A line rising by span_s from the first sample to the last."""
    return span_s * np.arange(cycles) / (cycles - 1)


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


def test_known_tone_reads_to_a_tenth_of_a_db():
    offset, level = largest_spur(tone(-35.0, 1.25e6, phase=0.9))
    assert abs(offset - 1.25e6) <= BIN
    assert level == pytest.approx(-35.0, abs=0.1)


def test_offset_does_not_count():
    _, level = largest_spur(tone(-60.0, 333.3 * BIN) + 3e-12)
    assert level == pytest.approx(-60.0, abs=0.5)


@pytest.mark.parametrize("offset_hz", [120e3, 300e3])
@pytest.mark.parametrize("phase", [0.0, 0.8, 1.6, 2.4])
@pytest.mark.parametrize("sign", [1, -1])
def test_low_offset_tone_on_a_drift_reads_within_a_db(offset_hz, phase, sign):
    errors = tone(-35.0, offset_hz, phase=phase) + drift(sign * 0.9 * DRIFT_LIMIT_PS * 1e-12) + 4e-12
    offset, level = largest_spur(errors)
    assert abs(offset - offset_hz) <= BIN
    assert level == pytest.approx(-35.0, abs=1.0)


@pytest.mark.parametrize("phase", [0.0, 1.1, 2.2])
def test_tone_at_the_band_edge_reads_within_a_db(phase):
    _, level = largest_spur(tone(-35.0, 100e3, phase=phase))
    assert level == pytest.approx(-35.0, abs=1.0)


def test_drift_is_the_rise_of_the_fitted_line():
    assert fitted_drift(drift(7e-12) + tone(-50.0, 333.3 * BIN)) == pytest.approx(7e-12, rel=0.01)
    assert fitted_drift(-drift(7e-12)) == pytest.approx(-7e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_over_the_bound_fails(sign):
    errors = tone(-50.0, 300e3) + drift(sign * 1.1 * DRIFT_LIMIT_PS * 1e-12)
    with pytest.raises(MeasurementError, match="drifts"):
        largest_spur(errors)
    with pytest.raises(MeasurementError, match="drifts"):
        band_rms(errors)


def test_drift_at_the_bound_leaks_far_under_the_limit():
    offsets, levels = spur_spectrum(drift(DRIFT_LIMIT_PS * 1e-12))
    assert levels[offsets >= 100e3].max() < -100.0


def test_drift_is_judged_over_the_last_cycles_alone():
    errors = np.concatenate([drift(1e-9, 500), tone(-50.0, 300e3)])
    _, level = largest_spur(errors)
    assert level == pytest.approx(-50.0, abs=0.5)


@pytest.mark.parametrize("phase", [0.0, 0.8, 1.6, 2.4])
def test_offset_of_400_khz_read_within_half_a_db(phase):
    offset, level = largest_spur(tone(-42.0, 400e3, phase=phase))
    assert abs(offset - 400e3) <= BIN
    assert level == pytest.approx(-42.0, abs=0.5)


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


@pytest.mark.parametrize("order", [0, 1])
def test_larger_low_offset_tone_wins_in_both_orders(order):
    tones = [(120e3, -36.0), (2.1e6, -38.0)]
    if order:
        tones.reverse()
    errors = tone(tones[0][1], tones[0][0]) + tone(tones[1][1], tones[1][0], phase=1.7)
    offset, level = largest_spur(errors)
    assert abs(offset - 120e3) <= BIN
    assert level == pytest.approx(-36.0, abs=0.5)


def test_tone_outside_the_band_is_left_out():
    errors = tone(-55.0, 1.53e6) + tone(-35.0, 80e6)
    offset, level = largest_spur(errors, band=(100e3, 50e6))
    assert abs(offset - 1.53e6) <= BIN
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
    inside = 1e-12 * np.sin(2 * math.pi * 3.69e6 * k / F_REF)
    outside = 3e-12 * np.sin(2 * math.pi * 112.3e6 * k / F_REF)
    assert band_rms(inside + outside) == pytest.approx(1e-12 / math.sqrt(2), rel=0.03)


@pytest.mark.parametrize("amplitude", [1e-12, 2e-12])
def test_rms_of_a_low_offset_tone(amplitude):
    k = np.arange(CYCLES)
    errors = amplitude * np.sin(2 * math.pi * 300e3 * k / F_REF + 0.5)
    assert band_rms(errors) == pytest.approx(amplitude / math.sqrt(2), rel=0.02)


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
    with pytest.raises(MeasurementError, match=f"{CYCLES - 1} cycles"):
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
