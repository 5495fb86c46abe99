import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from model import analysis  # noqa: E402

PERIOD_PS = 4000.0
LSB_PS = 7.0


def pi_loop(g_kp, g_ki, tone, cycles, amplitude=2.5):
    """Reference and divider phase in TDC codes of a linear PI loop with one cycle of latency.

    The integrator takes e before fine is formed, and fine set at one reference edge moves the
    divider phase between the next two edges. A positive e (divider early) raises fine, which
    delays the divider edge.
    """
    reference = amplitude * np.sin(2 * math.pi * np.arange(cycles) / tone)
    divider = np.zeros(cycles + 1)
    integrator = 0.0
    fine = np.zeros(cycles)
    for k in range(cycles):
        error = reference[k] - divider[k]
        integrator += g_ki * error
        fine[k] = integrator + g_kp * error
        divider[k + 1] = divider[k] + (fine[k - 1] if k else 0.0)
    return reference, divider[:cycles]


def record(g_kp, g_ki, tones=model_bench.TONES, settle=model_bench.SETTLE_CYCLES,
           measure=model_bench.MEASURE_CYCLES, sign=1.0):
    """The transfer file that the testbench writes, for a simulated loop."""
    lines, edges = [], []
    for tone in tones:
        periods = max(2, -(-measure // tone))
        cycles = settle + periods * tone
        reference, divider = pi_loop(g_kp, g_ki, tone, cycles)
        lines.append(f"tone {tone} {2.5 * LSB_PS:.4f} {settle} {periods * tone}")
        for k in range(cycles):
            t_ref = 1e6 + k * PERIOD_PS + LSB_PS * reference[k]
            t_div = 1e6 + k * PERIOD_PS + 3.0 + sign * LSB_PS * divider[k]
            edges.append(f"edge {tone} {k} {t_ref:.4f} {t_div:.4f}")
    return lines + edges


def measured(lines):
    tones = analysis.parse_transfer(lines)
    return analysis.bandwidth_peaking(analysis.responses(tones))


def test_r1_first_gains_give_twice_the_bandwidth():
    first, _, peaking = measured(record(0.25, 0.01125))
    assert first / 1e6 == pytest.approx(20.8, abs=0.6)
    assert peaking == pytest.approx(1.28, abs=0.25)


def test_r1_trimmed_gains_give_10_mhz():
    first, last, peaking = measured(record(0.165, 0.0025))
    assert first / 1e6 == pytest.approx(10.0, abs=0.3)
    assert last == first
    assert peaking == pytest.approx(0.62, abs=0.1)


def test_first_order_response_known_answer():
    corner = 8e6
    lines, edges = [], []
    for tone in model_bench.TONES:
        response = 1 / (1 + 1j * (250e6 / tone) / corner)
        cycles = 2 * tone + 10
        lines.append(f"tone {tone} 20.0 10 {2 * tone}")
        for k in range(cycles):
            angle = 2 * math.pi * k / tone
            t_ref = k * PERIOD_PS + 20 * math.sin(angle)
            t_div = k * PERIOD_PS + 20 * abs(response) * math.sin(angle + np.angle(response))
            edges.append(f"edge {tone} {k} {t_ref:.5f} {t_div:.5f}")
    first, last, peaking = measured(lines + edges)
    assert first == pytest.approx(corner, rel=0.02)
    assert last == first
    assert peaking == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_peaking_and_both_crossings(order):
    frequencies = [1e6, 2e6, 4e6, 8e6, 16e6, 32e6]
    gains_db = [0.2, 1.1, -3.5, -2.0, -6.0, -9.0]
    if order < 0:
        gains_db = [0.9, 0.3, -1.0, -4.0, -2.5, -8.0]
    points = [(f, 10 ** (g / 20) + 0j) for f, g in zip(frequencies, gains_db)]
    first, last, peaking = analysis.bandwidth_peaking(points)
    if order > 0:
        assert first / 1e6 == pytest.approx(2 * 2 ** ((1.1 + 3) / 4.6), rel=1e-6)
        assert 8e6 < last < 16e6
        assert peaking == pytest.approx(1.1)
    else:
        assert 4e6 < first < 8e6 and 16e6 < last < 32e6
        assert peaking == pytest.approx(0.9)


def test_inverted_divider_phase_fails():
    with pytest.raises(MeasurementError):
        measured(record(0.165, 0.0025, sign=-1.0))


def test_swapped_reference_and_divider_change_the_answer():
    lines = record(0.165, 0.0025)
    swapped = [line if not line.startswith("edge") else
               " ".join(line.split()[:3] + line.split()[3:][::-1]) for line in lines]
    with pytest.raises(MeasurementError):
        measured(swapped)


def test_missing_or_garbled_records_fail():
    lines = record(0.165, 0.0025, tones=(25, 8))
    with pytest.raises(MeasurementError):
        measured([line for line in lines if line != "edge 25 350 " + lines[2 + 350].split(" ", 3)[3]])
    with pytest.raises(MeasurementError):
        measured([line.replace("edge 8 400 ", "edge 8 4OO ") for line in lines])
    with pytest.raises(MeasurementError):
        measured([line for line in lines if not line.startswith("tone 8")])
    with pytest.raises(MeasurementError):
        measured([])
    with pytest.raises(MeasurementError):
        measured(lines[:1] + lines[2:])
    slipped = [line if not line.startswith("edge 8 500 ") else
               line.rsplit(" ", 1)[0] + f" {float(line.rsplit(' ', 1)[1]) + 4000:.4f}" for line in lines]
    with pytest.raises(MeasurementError):
        measured(slipped)
