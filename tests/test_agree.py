import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure.errors import MeasurementError  # noqa: E402
from model import agree  # noqa: E402

T = 4e-9
# integrator, residue, error_1, error_2, lfsr, integrator_quarter, held_before, bank_offset, bank_mode and last_sub
# of a record just after the load
STATE = "4194304 32768 0 0 19037 0 0 0 0 0"


def loop_response(g, step_lsb=8.0, period_lsb=0.0, g_trim=0.47, cycles=40, step=6, start=0.3):
    """Divider less reference edge time in TDC steps of a quantised PI loop with one cycle of latency,
    its gains trimmed for g_trim and its plant at g."""
    kp, ki = 0.165 / g_trim, 0.0025 / g_trim
    offset, integrator, code, out = start, 64.0, 0, []
    for cycle in range(cycles):
        if cycle >= step:
            offset -= period_lsb
        if cycle == step:
            offset -= step_lsb
        out.append(offset)
        fine = math.floor(integrator - kp * code + 0.5)
        integrator -= ki * code
        code = max(-8, min(7, math.floor(offset + 0.5)))
        offset += g * (fine - 64.0)
    return np.array(out)


def step_error(g_model, **step):
    measured = loop_response(0.47, **step)
    modelled = loop_response(g_model, **step)
    return agree.agreement_error_pct(measured[6:34], modelled[6:34], measured[:6].mean())


# review finding R4: a model with g 5% off passes, g doubled fails

@pytest.mark.parametrize("step", [{"step_lsb": 8.0}, {"step_lsb": 0.0, "period_lsb": 1.0}])
def test_gain_five_percent_off_passes(step):
    assert step_error(0.47 * 1.05, **step) < 20.0
    assert step_error(0.47 * 0.95, **step) < 20.0


@pytest.mark.parametrize("step", [{"step_lsb": 8.0}, {"step_lsb": 0.0, "period_lsb": 1.0}])
def test_gain_doubled_fails(step):
    assert step_error(0.47 * 2.0, **step) > 20.0
    assert step_error(0.47 * 0.5, **step) > 20.0


def test_same_model_agrees_exactly():
    assert step_error(0.47, step_lsb=8.0) == pytest.approx(0.0, abs=1e-9)


def test_garbled_record_fails():
    with pytest.raises(MeasurementError):
        agree.parse_record([f"ref 1000.0 1 0 64 0 {STATE}", "div 1010.0", f"ref 5000.0 8 x 64 0 {STATE}"])


# the figure

def test_error_known_answer():
    measured = np.array([1.0, -1.0, 1.0, -1.0])
    assert agree.agreement_error_pct(measured, measured + 0.5, 0.0) == pytest.approx(50.0)
    assert agree.agreement_error_pct(measured + 3.0, measured + 3.25, 3.0) == pytest.approx(25.0)


def test_error_is_over_the_transistor_response():
    small = np.array([0.5, -0.5, 0.5, -0.5])
    large = np.array([2.0, -2.0, 2.0, -2.0])
    assert agree.agreement_error_pct(small, large, 0.0) == pytest.approx(300.0)
    assert agree.agreement_error_pct(large, small, 0.0) == pytest.approx(75.0)


def test_error_refuses_bad_input():
    with pytest.raises(MeasurementError):
        agree.agreement_error_pct([1.0, 2.0], [1.0], 0.0)
    with pytest.raises(MeasurementError):
        agree.agreement_error_pct([1.0, 1.0], [1.0, 2.0], 1.0)
    with pytest.raises(MeasurementError):
        agree.agreement_error_pct([1.0, float("nan")], [1.0, 2.0], 0.0)
    with pytest.raises(MeasurementError):
        agree.agreement_error_pct([], [], 0.0)


# edge times

def test_edge_times_are_divider_less_reference():
    reference = [0.0, T, 2 * T]
    divider = [10e-12, T - 20e-12, 2 * T + 50e-12]
    assert agree.edge_times(reference, divider) == pytest.approx([10e-12, -20e-12, 50e-12])
    # the same edges taken the other way round change sign
    assert agree.edge_times(divider, reference) == pytest.approx([-10e-12, 20e-12, -50e-12])


def test_edge_times_take_the_nearest_divider_edge():
    divider = [-T + 5e-12, 5e-12, T + 5e-12]
    assert agree.edge_times([0.0], divider) == pytest.approx([5e-12])


def test_edge_times_need_a_divider_edge_nearby():
    with pytest.raises(MeasurementError):
        agree.edge_times([0.0, T], [0.0])
    with pytest.raises(MeasurementError):
        agree.edge_times([0.0], [])


# reference edges and the start

def test_phase_step_moves_later_edges_once():
    edges = agree.stepped_edges(1e-9, 6, 3, phase_step=56e-12)
    shifts = [edge - (1e-9 + k * T) for k, edge in enumerate(edges)]
    assert shifts == pytest.approx([0, 0, 0, 56e-12, 56e-12, 56e-12], abs=1e-18)


def test_period_step_lengthens_every_later_period():
    edges = agree.stepped_edges(0.0, 6, 3, period_step=7e-12)
    periods = np.diff(edges)
    assert periods == pytest.approx([T, T, T + 7e-12, T + 7e-12, T + 7e-12])


def test_record_is_read():
    reference, divider = agree.parse_record([f"ref 1000.0 1 0 64 0 {STATE}", "div 990.5", "",
                                             "ref 5000.0 8 -1 63 11 4190000 15360 -731 512 5307 2 0 -640 1 10",
                                             "div 4992.0"])
    assert reference == [(1000.0, 1, 0, 64, 0, 4194304, 32768, 0, 0, 19037, 0, 0, 0, 0, 0),
                         (5000.0, 8, -1, 63, 11, 4190000, 15360, -731, 512, 5307, 2, 0, -640, 1, 10)]
    assert divider == [990.5, 4992.0]


@pytest.mark.parametrize("lines", [
    [],
    [f"ref 1000.0 1 0 64 0 {STATE}"],
    ["div 990.5"],
    [f"ref 1000.0 1 0 64 0 {STATE}", "div 990.5", f"ref 900.0 1 0 64 0 {STATE}"],
    # a record without the bank's state, as the bench wrote it before the sub-LSB bank
    ["ref 1000.0 1 0 64 4194304", "div 990.5"],
    # a record without the bank's registered offset, as the bench wrote it before the offset was registered
    ["ref 1000.0 1 0 64 0 4194304 32768 0 0 19037", "div 990.5"],
    [f"ref 1000.0 1 0 64 0 {STATE} 7", "div 990.5"],
    [f"ref 1000.0 1 0 64 0 {STATE}", "dvi 990.5"],
])
def test_missing_or_garbled_record_fails(lines):
    with pytest.raises(MeasurementError):
        agree.parse_record(lines)
