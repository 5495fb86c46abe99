import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from model import analysis, params  # noqa: E402

TEST_PARAMS = ROOT / "tests" / "cases" / "model_params_test.txt"


def test_testbench_locks_and_records_two_offsets(tmp_path):
    values = params.read_params(TEST_PARAMS)
    returncode, log, trace, transfer, amplitude, _ = model_bench.run_model(
        tmp_path, TEST_PARAMS, values, tones=(125, 25), settle=100, measure=250)
    assert returncode == 0, log[-2000:]
    assert amplitude == pytest.approx(3.0 * 8.0)
    status = analysis.parse_status(log)
    assert status["model_errors"] == 0 and status["locked"] == 1
    release, records = analysis.read_trace(trace)
    assert 0.5 < analysis.lock_time_us(release, records) < 10
    tones = analysis.read_transfer(transfer)
    assert sorted(tones) == [25, 125]
    assert tones[125]["measure"] == 250 and tones[25]["measure"] == 250
    assert tones[125]["amplitude_ps"] == pytest.approx(24.0)
    low, high = analysis.responses(tones)
    assert low[0] == pytest.approx(2e6) and high[0] == pytest.approx(10e6)
    assert 0.7 < abs(low[1]) < 1.4 and low[1].real > 0
    assert abs(high[1]) < abs(low[1])


def test_testbench_without_its_parameters_fails(tmp_path):
    values = params.read_params(TEST_PARAMS)
    returncode, log, trace, transfer, _, _ = model_bench.run_model(
        tmp_path, tmp_path / "absent.txt", values, tones=(25,), settle=10, measure=50)
    assert returncode != 0
    with pytest.raises(MeasurementError):
        model_bench.report_model(returncode, log, trace, transfer)
