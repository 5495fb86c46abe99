import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim_bench  # noqa: E402
from model.params import read_params  # noqa: E402


def status_run(trim_cycles, reported_after, trim_g=967, kp=357, ki=346, error=False):
    records = []
    time_ns = 1.0
    states = [1] + [5] * trim_cycles + [6] * 17 + [8] * 40
    for index, state in enumerate(states):
        if error and index == 5:
            state = 15
        done = index >= 1 + trim_cycles + reported_after
        records.append({"time_ns": time_ns, "state": state, "locked": 0, "lock_lost": 0,
                        "error_code": 4 if state == 15 else 0, "band": 9,
                        "kp": kp if state == 8 else 512, "ki": ki if state == 8 else 1966,
                        "trim_g": trim_g if done else 0, "band_step": 72})
        time_ns += 4.0
    return records


def test_trim_result_reads_the_last_record():
    result = trim_bench.trim_result(status_run(114, 30))
    assert result["trim_g"] == pytest.approx(967 / 2048)
    assert result["trim_kp"] == pytest.approx(357 / 1024)
    assert result["trim_ki"] == pytest.approx(346 / 65536)
    assert result["trim_cycles"] == 114 + 17
    assert result["trim_band_step"] == 72


def test_trim_result_fails_without_g_or_on_the_error_state():
    with pytest.raises(RuntimeError, match="no g"):
        trim_bench.trim_result(status_run(114, 100))
    with pytest.raises(RuntimeError, match="error state"):
        trim_bench.trim_result(status_run(114, 30, error=True))
    with pytest.raises(RuntimeError, match="never entered"):
        trim_bench.trim_result([dict(record, state=8) for record in status_run(0, 0)])


def test_model_g_from_fitted_periods_and_thresholds():
    params = read_params(ROOT / "tests" / "cases" / "model_params_test.txt")
    # 0.2 ps a code over the 200 ps period, 4 ns a cycle, 8 ps a code
    assert trim_bench.model_g(params, 10) == pytest.approx(0.2 / 200 * 4000 / 8, rel=1e-6)
    # twice the slope at the band is twice the g
    params["dco_period_fine127_ps"][10] = params["dco_period_fine0_ps"][10] + 50.8
    assert trim_bench.model_g(params, 10) == pytest.approx(2 * 0.2 / 200 * 4000 / 8, rel=1e-6)


def test_model_g_refuses_a_rising_frequency():
    params = read_params(ROOT / "tests" / "cases" / "model_params_test.txt")
    params["dco_period_fine127_ps"] = list(params["dco_period_fine0_ps"])
    with pytest.raises(RuntimeError, match="not positive"):
        trim_bench.model_g(params, 10)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_HEADER"):
        trim_bench.main([])


def test_missing_model_parameters_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    with pytest.raises(OSError):
        trim_bench.main(["--model-params", str(tmp_path / "absent.txt")])
    assert not (tmp_path / "run").exists()
