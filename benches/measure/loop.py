import math
from dataclasses import dataclass

import numpy as np

from .edges import edges_between, rising_edges
from .errors import MeasurementError

F_REF = 250e6
JUDGED_CYCLES = 16
CODE_LIMIT = 2
FINE_OFFSET_LIMIT = 1.0

REF_VECTOR = "v(ref_clk)"
OUT_VECTOR = "v(clk_out)"
# the shared supply and the DCO's own
SUPPLY_VECTORS = ("i(vsupply)", "i(vsupply_dco)")


@dataclass
class LockVerdict:
    locked: bool
    worst_code: int
    output_cycles: int
    expected_cycles: int


def judged_window(ref_edges, cycles=JUDGED_CYCLES):
    """First and last of the last cycles + 1 reference rising edges."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < cycles + 1:
        raise MeasurementError(
            f"{ref_edges.size} reference edges, {cycles + 1} are needed to bound {cycles} cycles"
        )
    return ref_edges[-cycles - 1], ref_edges[-1]


def worst_code(codes):
    """The signed TDC code of largest magnitude (the first one on a tie)."""
    codes = np.asarray(codes, dtype=int)
    if codes.size == 0:
        raise MeasurementError("no TDC codes")
    return int(codes[np.argmax(np.abs(codes))])


def lock_verdict(ref_edges, out_edges, codes, n, cycles=JUDGED_CYCLES, code_limit=CODE_LIMIT):
    """Locked when every judged code is within the limit and no output cycle slipped.

    Output rising edges are counted in [first, last) of the judged reference
    edges and must number exactly cycles * n.
    """
    if n < 1:
        raise MeasurementError(f"division ratio {n} is not positive")
    codes = np.asarray(codes, dtype=int)
    if codes.size != cycles:
        raise MeasurementError(f"{codes.size} TDC codes for {cycles} judged cycles")
    start, stop = judged_window(ref_edges, cycles)
    output_cycles = int(edges_between(out_edges, start, stop).size)
    worst = worst_code(codes)
    locked = abs(worst) <= code_limit and output_cycles == cycles * n
    return LockVerdict(locked, worst, output_cycles, cycles * n)


def phase_deviation(edges, f_ref=F_REF):
    """Peak phase deviation in radians of the carrier at f_ref, from its rising edges.

    The time-interval error is taken against a straight line. The line and
    the tone at f_ref are fitted together by least squares, so the line does
    not absorb part of the tone when the window is not whole reference periods.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 8:
        raise MeasurementError(f"{edges.size} output edges, too few for a spur")
    offset = edges - edges[0]
    index = np.arange(edges.size)
    period = offset[-1] / (edges.size - 1)
    angle = 2 * math.pi * f_ref * period * index
    basis = np.column_stack([np.ones(edges.size), index, np.cos(angle), np.sin(angle)])
    coefficients = np.linalg.lstsq(basis, offset, rcond=None)[0]
    amplitude = math.hypot(coefficients[2], coefficients[3])
    return 2 * math.pi * amplitude / coefficients[1]


def spur_dbc(edges, f_ref=F_REF):
    """Reference spur in dBc, 20 log10(beta / 2).

    Edge times carry phase modulation alone, whose two sidebands are equal,
    so this one figure is the spur on either side of the carrier.
    """
    beta = phase_deviation(edges, f_ref)
    if beta <= 0:
        return -math.inf
    return 20 * math.log10(beta / 2)


def time_average(time, value, start, stop):
    """Time-weighted mean of a sampled waveform over [start, stop]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(
            f"window {start:.4e} to {stop:.4e} s is not inside the data, {time[0]:.4e} to {time[-1]:.4e} s"
        )
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start))


def supply_power_mw(time, current, vdd, start, stop):
    """Mean supply power in mW.

    ngspice gives a source current as positive into its plus terminal, so
    a supply that delivers power reads negative and the power is -vdd * i.
    """
    return -vdd * time_average(time, current, start, stop) * 1e3


def measure_loop(
    waves,
    trace,
    n,
    vdd,
    preset_fine,
    f_ref=F_REF,
    cycles=JUDGED_CYCLES,
    ref_vector=REF_VECTOR,
    out_vector=OUT_VECTOR,
    supply_vectors=SUPPLY_VECTORS,
):
    """Figures of one closed-loop run, keyed by their printed names.

    power_mw is the analog supply of the closed loop alone, the sum over supply_vectors, since
    the logic runs in d_cosim.
    """
    threshold = vdd / 2
    ref_edges = rising_edges(waves.time, waves[ref_vector], threshold)
    out_edges = rising_edges(waves.time, waves[out_vector], threshold)
    start, stop = judged_window(ref_edges, cycles)

    # the trace must come from the same run
    judged = trace.last(cycles)
    end_gap = judged.time_ns[-1] * 1e-9 - stop
    if abs(end_gap) > 1 / f_ref:
        raise MeasurementError(
            f"trace ends at {judged.time_ns[-1]:.3f} ns, the last judged reference edge is at {stop * 1e9:.3f} ns"
        )

    verdict = lock_verdict(ref_edges, out_edges, judged.code, n, cycles)
    window_edges = edges_between(out_edges, start, stop)
    # the bank keeps fine about a code under the filter's target, so the preset is judged against the
    # code that the DCO sees
    settled_fine = float(np.mean(judged.effective_fine()))

    figures = {
        "locked": int(verdict.locked),
        "spur_dbc": spur_dbc(window_edges, f_ref),
        "power_mw": sum(supply_power_mw(waves.time, waves[vector], vdd, start, stop) for vector in supply_vectors),
        "preset_fine": float(preset_fine),
        "settled_fine": settled_fine,
        "settled_fine_register": float(np.mean(judged.fine)),
        "settled_fine_sub": float(np.mean(judged.fine_sub)),
        "fine_offset_codes": settled_fine - float(preset_fine),
    }
    return figures, verdict


def preset_missed(figures, limit=FINE_OFFSET_LIMIT):
    return abs(figures["fine_offset_codes"]) > limit
