import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure.errors import MeasurementError  # noqa: E402
from model import params  # noqa: E402


def fitted():
    return {
        "corner": "tt", "vdd": 0.7, "temp": 25.0,
        "dco_period_fine0_ps": 96.0 * 1.06 ** np.arange(32),
        "dco_period_fine127_ps": 103.0 * 1.06 ** np.arange(32),
        "dco_fine_weights": [0.92, 2.01, 3.98, 8.0, 16.05, 32.0, 64.04], "dco_fine_curvature": 0.012,
        "dco_sub_weights": [0.15, 0.31, 0.62, 1.23],
        "dco_supply_slope": -1.31, "dco_temp_slope": 6.7e-4, "dco_start_cycles": 2.4,
        "divider_delay_ps": 167.2, "refbuf_delay_ps": 24.9,
        "tdc_thresholds_ps": list(np.arange(1, 17) * 6.9 - 51.0), "tdc_early_ps": -0.6,
        "tdc_splits_ps": list(4.2 + 0.1 * np.sin(np.arange(16))), "tdc_early_split_ps": 6.7,
        "retime_edge": "falling", "retime_delay_ps": 31.0, "outdrv_delay_ps": 28.0,
        "fit_fmin_hz": 2.2e9, "fit_fmax_hz": 10.4e9,
    }


def test_written_file_reads_back():
    text = params.format_params(fitted(), ["fitted at tt"])
    assert text.startswith("# fitted at tt\n")
    values = params.parse_params(text.splitlines())
    assert values["corner"] == "tt"
    assert values["dco_period_fine127_ps"][31] == pytest.approx(103.0 * 1.06 ** 31, abs=1e-3)
    assert values["tdc_thresholds_ps"][0] == pytest.approx(-44.1)
    assert params.tdc_lsb_ps(values) == pytest.approx(6.9)
    assert values["fit_fmax_hz"] == pytest.approx(10.4e9)
    assert values["dco_fine_weights"][6] == pytest.approx(64.04)
    assert values["dco_fine_curvature"] == pytest.approx(0.012)
    assert values["retime_edge"] == "falling"


def test_every_key_is_written_in_order():
    lines = [line.split()[0] for line in params.format_params(fitted()).splitlines()]
    assert lines == [key for key, _, _ in params.KEYS]


def test_the_models_test_file_reads():
    values = params.read_params(ROOT / "tests" / "cases" / "model_params_test.txt")
    assert params.tdc_lsb_ps(values) == pytest.approx(8.0)


def test_writer_refuses_missing_short_or_unknown_values():
    values = fitted()
    del values["retime_delay_ps"]
    with pytest.raises(MeasurementError):
        params.format_params(values)
    values = fitted()
    values["tdc_thresholds_ps"] = values["tdc_thresholds_ps"][:15]
    with pytest.raises(MeasurementError):
        params.format_params(values)
    values = fitted()
    values["dco_gain"] = 1.0
    with pytest.raises(MeasurementError):
        params.format_params(values)
    values = fitted()
    values["outdrv_delay_ps"] = float("nan")
    with pytest.raises(MeasurementError):
        params.format_params(values)
    values = fitted()
    values["retime_edge"] = "both"
    with pytest.raises(MeasurementError):
        params.format_params(values)


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if not line.startswith("tdc_early_ps")],
    lambda lines: lines + ["vdd 0.7"],
    lambda lines: lines + ["dco_gain 3"],
    lambda lines: [line.replace("retime_delay_ps 31.00", "retime_delay_ps 31.O0") for line in lines],
    lambda lines: [line.rsplit(" ", 1)[0] if line.startswith("tdc_thresholds_ps") else line for line in lines],
    lambda lines: [line.rsplit(" ", 1)[0] if line.startswith("dco_fine_weights") else line for line in lines],
    lambda lines: [line for line in lines if not line.startswith("dco_fine_curvature")],
    lambda lines: [line.replace("retime_edge falling", "retime_edge rise") for line in lines],
    lambda lines: [line.replace("retime_edge falling", "retime_edge 1") for line in lines],
    lambda lines: [],
])
def test_reader_refuses_a_garbled_file(change):
    lines = params.format_params(fitted()).splitlines()
    with pytest.raises(MeasurementError):
        params.parse_params(change(lines))


def law(weights, curvature):
    values = fitted()
    values["dco_period_fine0_ps"] = [200.0] * 32
    values["dco_period_fine127_ps"] = [225.4] * 32
    values["dco_fine_weights"] = weights
    values["dco_fine_curvature"] = curvature
    return values


def test_binary_weights_without_bend_give_a_linear_period():
    values = law([1, 2, 4, 8, 16, 32, 64], 0.0)
    for fine in (0, 1, 63, 64, 87, 88, 127):
        assert params.dco_period_ps(values, 5, fine) == pytest.approx(200.0 + 0.2 * fine, abs=1e-9)


def test_period_of_a_curved_law_with_a_light_lowest_bit():
    values = law([0.9, 2.0, 4.0, 8.0, 16.0, 32.0, 64.1], 0.03)
    # fine 88 switches in bits 3, 4 and 6
    share = 88.1 / 127
    assert params.fine_share(values, 88) == pytest.approx(share)
    assert params.dco_period_ps(values, 5, 88) == pytest.approx(200.0 + 25.4 * (share + 0.03 * share * (1 - share)))
    assert params.dco_period_ps(values, 5, 88) == pytest.approx(217.7819, abs=1e-4)
    assert params.dco_period_ps(values, 5, 0) == pytest.approx(200.0)
    assert params.dco_period_ps(values, 5, 127) == pytest.approx(225.4)
    step_in = params.dco_period_ps(values, 5, 88) - params.dco_period_ps(values, 5, 87)
    step_out = params.dco_period_ps(values, 5, 89) - params.dco_period_ps(values, 5, 88)
    assert step_in / step_out == pytest.approx(1.1 / 0.9, rel=0.02)


@pytest.mark.parametrize("fine", [-1, 128, 3.5, True])
def test_law_refuses_a_code_outside_the_bank(fine):
    with pytest.raises(MeasurementError):
        params.dco_period_ps(law([1, 2, 4, 8, 16, 32, 64], 0.0), 5, fine)


def test_sub_bits_add_their_weights_to_the_fine_code():
    values = law([1, 2, 4, 8, 16, 32, 64], 0.0)
    values["dco_sub_weights"] = [0.15, 0.3, 0.6, 1.2]
    assert params.dco_period_ps(values, 5, 64, 0) == pytest.approx(200.0 + 0.2 * 64)
    assert params.dco_period_ps(values, 5, 64, 1) == pytest.approx(200.0 + 0.2 * 64.15)
    assert params.dco_period_ps(values, 5, 64, 8) == pytest.approx(200.0 + 0.2 * 65.2)
    assert params.dco_period_ps(values, 5, 64, 15) == pytest.approx(200.0 + 0.2 * 66.25)


@pytest.mark.parametrize("fine_sub", [-1, 16, 0.5, True])
def test_law_refuses_a_sub_code_outside_the_bank(fine_sub):
    values = law([1, 2, 4, 8, 16, 32, 64], 0.0)
    values["dco_sub_weights"] = [0.15, 0.3, 0.6, 1.2]
    with pytest.raises(MeasurementError):
        params.dco_period_ps(values, 5, 64, fine_sub)
