import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from measure import spur
from measure.errors import MeasurementError
from model import params, spurs

FIT = ROOT / "tests" / "cases" / "model_fit_tt.txt"
LOG = ("spur_tb: status band 8 fine 72 state 9 locked 1 lock_lost 0 error_code 0\n"
       "spur_tb: gains trim_g 1134 kp 305 ki 296 band_step 54\n"
       "spur_tb: model_errors 0\n")


@pytest.fixture(scope="module")
def values():
    return params.read_params(FIT)


def test_operating_point_is_nearest_five_gigahertz(values):
    band, code = spurs.operating_point(values)
    periods = [params.dco_period_ps(values, band, fine) for fine in range(128)]
    assert abs(periods[code] - 200.0) == pytest.approx(min(abs(period - 200.0) for period in periods))


@pytest.mark.parametrize("fraction", [0.02, 0.5, 0.98])
def test_scaled_dco_needs_the_fraction(values, fraction):
    band, code = spurs.operating_point(values)
    scale = spurs.frequency_scale(values, band, code, fraction)
    shifted = spurs.offset_values(values, scale, fraction)
    low = spurs.weighted_load(values, code)
    high = spurs.weighted_load(values, code + 1)
    needed = low + fraction * (high - low)
    assert spurs.load_period_ps(shifted, band, needed) == pytest.approx(200.0, abs=1e-9)
    # the neighbouring whole codes lie either side of 5.0 GHz
    assert params.dco_period_ps(shifted, band, code) < 200.0 < params.dco_period_ps(shifted, band, code + 1)


def test_larger_fraction_needs_a_faster_dco(values):
    band, code = spurs.operating_point(values)
    assert spurs.frequency_scale(values, band, code, 0.9) < spurs.frequency_scale(values, band, code, 0.1)


def test_offset_values_keep_the_file_whole(values):
    shifted = spurs.offset_values(values, 0.999, 0.5)
    text = params.format_params(shifted)
    read = params.parse_params(text.splitlines())
    assert read["dco_period_fine0_ps"][3] == pytest.approx(values["dco_period_fine0_ps"][3] * 0.999, abs=1e-3)
    assert read["fit_fmax_hz"] == pytest.approx(values["fit_fmax_hz"] / 0.999, rel=1e-6)
    assert values["dco_period_fine0_ps"][3] != read["dco_period_fine0_ps"][3]


@pytest.mark.parametrize("fraction", [0.0, 1.0, -0.1])
def test_fraction_outside_a_code_fails(values, fraction):
    with pytest.raises(MeasurementError):
        spurs.frequency_scale(values, 8, 70, fraction)


def test_scale_beyond_ten_percent_fails(values):
    with pytest.raises(MeasurementError):
        spurs.offset_values(values, 1.2, 0.5)


def test_gain_codes_round_trip():
    assert spurs.gain_codes(LOG) == (305, 296)


def test_clean_log_has_no_problem():
    assert spurs.check_log(0, LOG) == []


@pytest.mark.parametrize("change", [("locked 1", "locked 0"), ("lock_lost 0", "lock_lost 1"),
                                    ("model_errors 0", "model_errors 2")])
def test_bad_status_is_a_problem(change):
    assert spurs.check_log(0, LOG.replace(*change))


def test_error_line_and_exit_code_are_problems():
    assert spurs.check_log(1, LOG)
    assert spurs.check_log(0, LOG + "ERROR: dco: something\n")


def test_log_without_status_fails():
    with pytest.raises(MeasurementError):
        spurs.check_log(0, "spur_tb: locked at 1.0 ns\n")


def trace_lines(integrators, locked=1):
    lines = ["release 20.300\n"]
    for k, value in enumerate(integrators):
        lines.append(f"cycle {22.0 + 4 * k:.3f} 9 8 72 0 {value:.5f} {locked} 0\n")
    return lines


def test_settled_fraction(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("".join(trace_lines([70.0] * 5 + [72.2, 72.4] * 4)))
    settled, locked = spurs.settled_fraction(path, 72, 8)
    assert settled == pytest.approx(0.3)
    assert locked


def test_unlocked_cycle_is_seen(tmp_path):
    lines = trace_lines([72.3] * 8)
    lines[5] = lines[5].replace(" 1 0\n", " 0 0\n")
    path = tmp_path / "trace.txt"
    path.write_text("".join(lines))
    assert not spurs.settled_fraction(path, 72, 6)[1]


def test_short_trace_fails(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("".join(trace_lines([72.3] * 4)))
    with pytest.raises(MeasurementError):
        spurs.settled_fraction(path, 72, 8)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_fraction_in_both_orders(order):
    results = {0.02: {"level_dbc": -50.0, "rms_s": 3e-13}, 0.5: {"level_dbc": -41.0, "rms_s": 2e-13},
               0.98: {"level_dbc": -47.0, "rms_s": 4e-13}}
    if order:
        results = dict(reversed(list(results.items())))
    assert spurs.worst(results) == (0.5, 0.98)


def test_no_fraction_fails():
    with pytest.raises(MeasurementError):
        spurs.worst({})


def test_spur_testbench_settles_at_the_fraction(tmp_path, values):
    import model_bench

    image = spurs.compile_bench(tmp_path, model_bench.spur_sources(), ROOT / "rtl")
    results, problems = spurs.measure(image, tmp_path, values, 305, 296, fractions=(0.5,), cycles=256)
    assert problems == []
    result = results[0.5]
    assert result["settled"] == pytest.approx(0.5, abs=0.1)
    assert -80 < result["level_dbc"] < -10
    assert 0 < result["rms_s"] < 10e-12


def test_spur_testbench_out_of_reach_fails(tmp_path, values):
    import model_bench

    image = spurs.compile_bench(tmp_path, model_bench.spur_sources(), ROOT / "rtl")
    # band 0 runs near 9.7 GHz at every fine code, so the loop can't lock
    returncode, log, trace, phase, _ = spurs.run_fraction(image, tmp_path / "far", values, 0, 305, 296, 256)
    assert spurs.check_log(returncode, log)
    assert not spurs.settled_fraction(trace, 72, 256)[1]
    with pytest.raises(MeasurementError, match="no edges"):
        spur.read_phase_record(phase)
