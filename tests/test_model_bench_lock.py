import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure.errors import MeasurementError  # noqa: E402
from model import analysis  # noqa: E402


def trace(release_ns=20.3, lock_cycle=900, cycles=1000, lost_at=None):
    lines = ["release %.3f" % release_ns]
    for k in range(cycles):
        time = 2.025 + 4.0 * k
        locked = int(k >= lock_cycle and (lost_at is None or k < lost_at))
        state = 9 if locked else 3
        lines.append(f"cycle {time:.3f} {state} 9 {60 + k % 3} {k % 5 - 2} 61.25 {locked} "
                     f"{int(lost_at is not None and k >= lost_at)}")
    return lines


def test_lock_time_known_answer():
    release, records = analysis.parse_trace(trace())
    # cycle 900 is at 3602.025 ns, 3581.725 ns after the release
    assert analysis.lock_time_us(release, records) == pytest.approx(3.581725, abs=1e-6)


def test_lock_time_is_the_first_rise():
    release, records = analysis.parse_trace(trace(lock_cycle=400, lost_at=600))
    assert analysis.lock_time_us(release, records) == pytest.approx((2.025 + 1600 - 20.3) / 1000)


def test_no_lock_or_lock_before_release_fails():
    release, records = analysis.parse_trace(trace(lock_cycle=2000))
    with pytest.raises(MeasurementError):
        analysis.lock_time_us(release, records)
    release, records = analysis.parse_trace(trace(release_ns=100.0, lock_cycle=10))
    with pytest.raises(MeasurementError):
        analysis.lock_time_us(release, records)


def test_lock_time_bound_without_lock_is_the_run_after_release():
    release, records = analysis.parse_trace(trace(lock_cycle=2000))
    # the last cycle is at 3998.025 ns, 3977.725 ns after the release
    assert analysis.lock_time_bound_us(release, records) == (pytest.approx(3.977725, abs=1e-6), False)
    release, records = analysis.parse_trace(trace())
    assert analysis.lock_time_bound_us(release, records) == (pytest.approx(3.581725, abs=1e-6), True)
    release, records = analysis.parse_trace(trace(release_ns=100.0, lock_cycle=10))
    with pytest.raises(MeasurementError):
        analysis.lock_time_bound_us(release, records)


@pytest.mark.parametrize("change", [
    lambda lines: lines[1:],
    lambda lines: lines + ["release 30.0"],
    lambda lines: lines[:50] + [lines[50].replace(" 9 ", " nine ", 1)] + lines[51:],
    lambda lines: lines[:50] + lines[52:51:-1] + lines[51:52] + lines[53:],
    lambda lines: lines[:50] + [lines[50].rsplit(" ", 1)[0]] + lines[51:],
    lambda lines: lines[:50] + [lines[50].rsplit(" ", 2)[0] + " 2 0"] + lines[51:],
    lambda lines: lines[:1],
])
def test_garbled_trace_fails(change):
    with pytest.raises(MeasurementError):
        analysis.parse_trace(change(trace()))


def test_status_of_the_testbench_log():
    log = ("model_tb: locked at 3774.025 ns\n"
           "model_tb: status band 9 fine 50 state 9 locked 1 lock_lost 0 error_code 0\n"
           "model_tb: gains trim_g 963 kp 351 ki 341 band_step 73\n"
           "model_tb: model_errors 0\n")
    status = analysis.parse_status(log)
    assert status["trim_g"] == pytest.approx(963 / 2048)
    assert status["kp"] == pytest.approx(351 / 1024)
    assert status["ki"] == pytest.approx(341 / 65536)
    assert (status["band"], status["band_step"], status["model_errors"]) == (9, 73, 0)
    with pytest.raises(MeasurementError):
        analysis.parse_status(log.replace("model_errors 0", "model_errors"))
    with pytest.raises(MeasurementError):
        analysis.parse_status(log + log)
