import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from measure.errors import MeasurementError
from noise import bench


def test_unit_is_the_span_over_fifteen_steps():
    weights = [0.15, 0.31, 0.62, 1.22]
    assert bench.sub_unit({"dco_sub_weights": weights}) == pytest.approx(2.30 / 15)


def test_nominal_bank_gives_a_sixth_and_a_half_of_a_code():
    weights = [1 / 6.5, 2 / 6.5, 4 / 6.5, 8 / 6.5]
    assert bench.sub_unit({"dco_sub_weights": weights}) == pytest.approx(1 / 6.5)


@pytest.mark.parametrize("weights", [None, [0.15, 0.31, 0.62], [0.15, 0.0, 0.62, 1.2], [0.15, -0.3, 0.62, 1.2]])
def test_missing_or_dead_bit_fails(weights):
    values = {} if weights is None else {"dco_sub_weights": weights}
    with pytest.raises(MeasurementError):
        bench.sub_unit(values)
