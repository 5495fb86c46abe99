import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from logic import transfer  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402


def test_trimmed_gains_give_10_mhz():
    bandwidth, peaking = transfer.closed_loop(0.165 / 0.25, 0.0025 / 0.25, 0.25)
    assert bandwidth / 1e6 == pytest.approx(10.0, abs=0.1)
    assert peaking == pytest.approx(0.62, abs=0.05)


def test_first_loop_gains_give_21_mhz():
    bandwidth, peaking = transfer.closed_loop(1.0, 0.045, 0.25)
    assert bandwidth / 1e6 == pytest.approx(20.8, abs=0.3)
    assert peaking == pytest.approx(1.28, abs=0.05)


def test_g_error_moves_the_bandwidth_both_ways():
    # about 1.4% of bandwidth for each 1% of g, so +-10% of g gives roughly 8.7 to 11.4 MHz
    low, _ = transfer.closed_loop(0.66, 0.01, 0.25 * 0.9)
    high, _ = transfer.closed_loop(0.66, 0.01, 0.25 * 1.1)
    assert 8.4e6 < low < 9.0e6
    assert 11.1e6 < high < 11.7e6


def test_doubled_g_or_a_missing_integrator_is_far_off():
    doubled, _ = transfer.closed_loop(0.66, 0.01, 0.5)
    assert doubled > 18e6
    _, peaking = transfer.closed_loop(0.66, 0.0, 0.25)
    assert peaking < 0.01


@pytest.mark.parametrize("kp, ki", [(-0.66, -0.01), (8.0, 0.01)])
def test_inverted_or_unstable_loop_fails(kp, ki):
    with pytest.raises(MeasurementError, match="unstable"):
        transfer.closed_loop(kp, ki, 0.25)
