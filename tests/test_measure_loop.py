import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
from measure import (
    MeasurementError,
    lock_verdict,
    measure_loop,
    phase_deviation,
    read_trace,
    read_wrdata,
    spur_dbc,
    supply_power_mw,
    time_average,
    worst_code,
)
from measure.cli import EXIT_INPUT, EXIT_PRESET, main
from measure_signals import F_REF, VDD, closed_loop_run, pm_edges

N = 20
WANDER = [0, 1, -1, 0, 1, 1, 0, -1, -1, 0, 1, 0, -1, 0, 1, -1]


def settled_codes(judged=WANDER, before=8):
    return np.array([8] * before + list(judged))


def figures_of(wrdata, trace, preset_fine=64.0, n=N):
    return measure_loop(read_wrdata(wrdata), read_trace(trace), n=n, vdd=VDD, preset_fine=preset_fine)


def cli(wrdata, trace, preset_fine=64.0, n=N):
    return main(["--wrdata", str(wrdata), "--trace", str(trace), "--n", str(n),
                 "--vdd", str(VDD), "--preset-fine", str(preset_fine)])


def printed(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# lock

def test_exact_clock_with_wander_is_locked(tmp_path):
    wrdata, trace, _, _ = closed_loop_run(tmp_path, n=N, codes=settled_codes())
    figures, verdict = figures_of(wrdata, trace)
    assert figures["locked"] == 1
    assert verdict.output_cycles == 16 * N
    assert verdict.worst_code in (1, -1)


def test_dropped_cycle_is_unlocked(tmp_path):
    wrdata, trace, _, out_rising = closed_loop_run(tmp_path, n=N, codes=settled_codes(), drop_edge=250)
    assert 33e-9 < out_rising[249] < 97e-9
    figures, verdict = figures_of(wrdata, trace)
    assert figures["locked"] == 0
    assert verdict.output_cycles == 16 * N - 1


def test_dropped_cycle_before_window_is_locked(tmp_path):
    wrdata, trace, _, _ = closed_loop_run(tmp_path, n=N, codes=settled_codes(), drop_edge=50)
    assert figures_of(wrdata, trace)[0]["locked"] == 1


def test_output_threshold_is_half_supply(tmp_path):
    wrdata, trace, _, _ = closed_loop_run(tmp_path, n=N, codes=settled_codes(), out_high=0.55 * VDD)
    assert figures_of(wrdata, trace)[0]["locked"] == 1
    wrdata, trace, _, _ = closed_loop_run(tmp_path, n=N, codes=settled_codes(), out_high=0.45 * VDD)
    with pytest.raises(MeasurementError, match="output edges"):
        figures_of(wrdata, trace)


def test_wrong_ratio_is_unlocked(tmp_path):
    wrdata, trace, _, _ = closed_loop_run(tmp_path, n=N, codes=settled_codes())
    assert figures_of(wrdata, trace, n=N + 1)[0]["locked"] == 0
    assert figures_of(wrdata, trace, n=N - 1)[0]["locked"] == 0


@pytest.mark.parametrize(
    "position, code, locked",
    [(0, 3, 0), (15, 3, 0), (0, -3, 0), (15, -3, 0), (7, 2, 1), (7, -2, 1)],
)
def test_code_limit_in_judged_cycles(tmp_path, position, code, locked):
    judged = list(WANDER)
    judged[position] = code
    wrdata, trace, _, _ = closed_loop_run(tmp_path, n=N, codes=settled_codes(judged))
    figures, verdict = figures_of(wrdata, trace)
    assert figures["locked"] == locked
    assert verdict.worst_code == code


def test_codes_before_window_are_not_judged(tmp_path):
    codes = settled_codes(before=8)
    codes[7] = -8
    wrdata, trace, _, _ = closed_loop_run(tmp_path, n=N, codes=codes)
    assert figures_of(wrdata, trace)[0]["locked"] == 1


def test_garbled_record_fails(tmp_path, capsys):
    wrdata, trace, _, _ = closed_loop_run(tmp_path, n=N, codes=settled_codes())
    lines = trace.read_text().splitlines()
    lines[12] = lines[12].split()[0] + " 0 0 6x4 64.0"
    trace.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        read_trace(trace)
    assert cli(wrdata, trace) == EXIT_INPUT
    output = capsys.readouterr()
    assert output.out == ""
    assert str(trace) in output.err


def test_worst_code_in_both_orders():
    assert worst_code([3, -1]) == 3
    assert worst_code([-1, 3]) == 3
    assert worst_code([-3, 1]) == -3
    assert worst_code([1, -3]) == -3
    with pytest.raises(MeasurementError):
        worst_code([])


def test_lock_verdict_needs_judged_edges():
    ref_edges = 1e-9 + np.arange(10) / F_REF
    with pytest.raises(MeasurementError, match="reference edges"):
        lock_verdict(ref_edges, ref_edges, np.zeros(16, dtype=int), N)


def test_trace_from_another_run_fails(tmp_path):
    wrdata, trace, _, _ = closed_loop_run(tmp_path, n=N, codes=settled_codes())
    lines = trace.read_text().splitlines()
    trace.write_text("\n".join(lines[:-4]) + "\n")
    with pytest.raises(MeasurementError, match="trace ends"):
        figures_of(wrdata, trace)


def test_short_run_fails(tmp_path):
    wrdata, trace, _, _ = closed_loop_run(tmp_path, n=N, cycles=12)
    with pytest.raises(MeasurementError):
        figures_of(wrdata, trace)


# spur

def judged_edges(beta, f_mod=F_REF, phase=0.7, f_out=N * F_REF, count=16 * N):
    return pm_edges(count, f_out, beta=beta, f_mod=f_mod, phase=phase, start=33.1e-9)


@pytest.mark.parametrize("beta, expected", [(0.01, -46.02), (0.02, -40.00), (0.001, -66.02)])
def test_spur_of_known_modulation(beta, expected):
    assert phase_deviation(judged_edges(beta)) == pytest.approx(beta, rel=2e-3)
    assert spur_dbc(judged_edges(beta)) == pytest.approx(expected, abs=0.05)


def test_spur_with_frequency_offset_and_partial_window():
    edges = judged_edges(0.01, f_out=N * F_REF * (1 + 2e-4), count=301)
    assert spur_dbc(edges) == pytest.approx(-46.02, abs=0.1)


def test_spur_ignores_other_offsets():
    assert spur_dbc(judged_edges(0.01, f_mod=2 * F_REF)) < -100
    assert spur_dbc(judged_edges(0.01, f_mod=F_REF / 2)) < -100
    assert spur_dbc(judged_edges(0.0)) < -150


def test_spur_from_waveform(tmp_path):
    wrdata, trace, _, _ = closed_loop_run(tmp_path, n=N, codes=settled_codes(), beta=0.01)
    figures, _ = figures_of(wrdata, trace)
    assert figures["spur_dbc"] == pytest.approx(-46.02, abs=0.1)
    assert figures["locked"] == 1


def test_spur_needs_edges():
    with pytest.raises(MeasurementError):
        spur_dbc([1e-9, 2e-9, 3e-9])


# power

def test_power_from_known_current(tmp_path):
    wrdata, trace, _, _ = closed_loop_run(tmp_path, n=N, codes=settled_codes(), current=-5e-3)
    assert figures_of(wrdata, trace)[0]["power_mw"] == pytest.approx(3.5, rel=1e-9)


def test_power_adds_the_dco_supply(tmp_path):
    wrdata, trace, _, _ = closed_loop_run(tmp_path, n=N, codes=settled_codes(), current=-5e-3, dco_current=-2e-3)
    assert figures_of(wrdata, trace)[0]["power_mw"] == pytest.approx(4.9, rel=1e-9)


def test_power_sign():
    time = np.array([0.0, 10e-9])
    assert supply_power_mw(time, np.array([-5e-3, -5e-3]), VDD, 1e-9, 9e-9) == pytest.approx(3.5)
    assert supply_power_mw(time, np.array([5e-3, 5e-3]), VDD, 1e-9, 9e-9) == pytest.approx(-3.5)


def test_power_is_time_weighted_over_window():
    time = np.concatenate([[0.0, 1.999e-9], np.linspace(2e-9, 4e-9, 201), [4.001e-9, 6e-9, 6.001e-9, 8e-9]])
    current = np.where(time < 2e-9, -50e-3, np.where(time <= 4e-9, -4e-3, -6e-3))
    current[time > 6e-9] = -50e-3
    assert time_average(time, current, 2e-9, 6e-9) == pytest.approx(-5e-3, rel=1e-3)
    assert supply_power_mw(time, current, VDD, 2e-9, 6e-9) == pytest.approx(3.5, rel=1e-3)


def test_power_window_outside_data():
    with pytest.raises(MeasurementError):
        time_average(np.array([0.0, 1e-9]), np.array([1.0, 1.0]), 0.5e-9, 2e-9)


@pytest.mark.parametrize("vector", ["i(vsupply)", "i(vsupply_dco)"])
def test_power_needs_both_supply_currents(tmp_path, capsys, vector):
    wrdata, trace, _, _ = closed_loop_run(tmp_path, n=N, codes=settled_codes())
    lines = wrdata.read_text().splitlines()
    column = lines[0].split().index(vector)
    wrdata.write_text("\n".join(" ".join(line.split()[:column] + line.split()[column + 1:]) for line in lines) + "\n")
    with pytest.raises(MeasurementError, match=re.escape(vector)):
        figures_of(wrdata, trace)
    assert cli(wrdata, trace) == EXIT_INPUT
    assert capsys.readouterr().out == ""


# fine offset and the command line

def test_cli_prints_figures(tmp_path, capsys):
    fines = [64] * 8 + [64, 65] * 8
    wrdata, trace, _, _ = closed_loop_run(tmp_path, n=N, codes=settled_codes(), fines=fines)
    assert cli(wrdata, trace, preset_fine=64.2) == 0
    figures = printed(capsys.readouterr().out)
    assert list(figures) == [
        "locked", "spur_dbc", "power_mw",
        "preset_fine", "settled_fine", "settled_fine_register", "settled_fine_sub", "fine_offset_codes",
    ]
    assert figures["locked"] == 1
    assert figures["power_mw"] == pytest.approx(3.5)
    assert figures["settled_fine"] == pytest.approx(64.5)
    assert figures["fine_offset_codes"] == pytest.approx(0.3)


@pytest.mark.parametrize("preset, offset, status", [(63.0, 1.5, EXIT_PRESET), (66.0, -1.5, EXIT_PRESET), (65.5, -1.0, 0)])
def test_cli_preset_offset(tmp_path, capsys, preset, offset, status):
    fines = [64] * 8 + [64, 65] * 8
    wrdata, trace, _, _ = closed_loop_run(tmp_path, n=N, codes=settled_codes(), fines=fines)
    assert cli(wrdata, trace, preset_fine=preset) == status
    output = capsys.readouterr()
    figures = printed(output.out)
    assert figures["locked"] == 1
    assert figures["fine_offset_codes"] == pytest.approx(offset)
    assert ("bench failure" in output.err) == (status == EXIT_PRESET)


# in lock fine sits a code under the filter's target and the bank carries the rest, 11 units on average here
BANK_FINES = [70] * 8 + [63] * 16
BANK_SUBS = [0] * 8 + [10, 12, 9, 13, 11, 11, 12, 10] * 2
BANK_CODE = 63 + 11 / 6.5


def test_settled_code_counts_the_bank(tmp_path, capsys):
    wrdata, trace, _, _ = closed_loop_run(tmp_path, n=N, codes=settled_codes(), fines=BANK_FINES,
                                          fine_subs=BANK_SUBS)
    assert cli(wrdata, trace, preset_fine=64.7) == 0
    output = capsys.readouterr()
    figures = printed(output.out)
    assert figures["settled_fine"] == pytest.approx(BANK_CODE, abs=1e-5)
    assert figures["settled_fine_register"] == pytest.approx(63.0)
    assert figures["settled_fine_sub"] == pytest.approx(11.0)
    assert figures["fine_offset_codes"] == pytest.approx(BANK_CODE - 64.7, abs=1e-5)
    assert "bench failure" not in output.err


@pytest.mark.parametrize("preset", [62.3, 66.7])
def test_settled_code_with_the_bank_far_from_preset(tmp_path, capsys, preset):
    wrdata, trace, _, _ = closed_loop_run(tmp_path, n=N, codes=settled_codes(), fines=BANK_FINES,
                                          fine_subs=BANK_SUBS)
    assert cli(wrdata, trace, preset_fine=preset) == EXIT_PRESET
    assert "bench failure" in capsys.readouterr().err


def test_full_bank_moves_the_code_past_the_limit(tmp_path, capsys):
    # fine alone lies on the preset, but 15 units put the DCO 2.3 codes above it
    wrdata, trace, _, _ = closed_loop_run(tmp_path, n=N, codes=settled_codes(), fines=[64] * 24,
                                          fine_subs=[15] * 24)
    assert cli(wrdata, trace, preset_fine=64.0) == EXIT_PRESET
    output = capsys.readouterr()
    assert printed(output.out)["fine_offset_codes"] == pytest.approx(15 / 6.5)
    assert "bench failure" in output.err


def test_cli_unlocked_keeps_exit_zero(tmp_path, capsys):
    wrdata, trace, _, _ = closed_loop_run(tmp_path, n=N, codes=settled_codes(), drop_edge=250)
    assert cli(wrdata, trace) == 0
    output = capsys.readouterr()
    assert printed(output.out)["locked"] == 0
    assert f"{16 * N - 1} output cycles" in output.err


def test_cli_missing_file(tmp_path, capsys):
    wrdata, trace, _, _ = closed_loop_run(tmp_path, n=N, codes=settled_codes())
    assert cli(tmp_path / "absent.txt", trace) == EXIT_INPUT
    assert cli(wrdata, tmp_path / "absent.txt") == EXIT_INPUT
    assert capsys.readouterr().out == ""


def test_cli_as_a_command(tmp_path):
    wrdata, trace, _, _ = closed_loop_run(tmp_path, n=N, codes=settled_codes())
    command = [sys.executable, str(BENCHES / "measure"), "--wrdata", str(wrdata), "--trace", str(trace),
               "--n", str(N), "--vdd", str(VDD), "--preset-fine", "64"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "locked = 1" in result.stdout.splitlines()
    trace.write_text("5.0 0 0 64\n")
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert result.returncode == EXIT_INPUT
    assert result.stdout == ""
