"""Impulse sensitivity of the DCO from small charge kicks in one transient."""

import math
import re

import numpy as np

from measure.edges import crossings
from measure.errors import MeasurementError

KICK_WIDTH = 2e-12
# a kick disturbs the ring's amplitude for about a quarter period; edges are read from half a
# period after it
SKIP_PERIODS = 0.5
FIT_LIMIT = 0.1e-12


def schedule(nodes, phases_per_node, start, period, cycles):
    """Kicks as (time, node, sign), one every `cycles` periods.

    The nodes take turns, and each node's phases step by 1/phases_per_node with an offset of
    1/len(nodes) of a step between nodes. The sign alternates from one phase of a node to the
    next, so the second-order part of the response does not add up over the cycle.
    """
    kicks = []
    for step in range(phases_per_node):
        for index, node in enumerate(nodes):
            phase = (step + index / len(nodes)) / phases_per_node
            number = len(kicks)
            kicks.append((start + (number * cycles + phase) * period, node, 1 if step % 2 == 0 else -1))
    return kicks


def pwl(times, charge, width=KICK_WIDTH):
    """Triangular current pulses of the given signed charges."""
    points = ["0 0"]
    for time, sign in times:
        peak = 2 * sign * charge / width
        points += [f"{time:.6e} 0", f"{time + width / 2:.6e} {peak:.6e}", f"{time + width:.6e} 0"]
    return " ".join(points)


def kicked_cell(text, cell, kicks, charge, ground, width=KICK_WIDTH):
    """The subcircuit of cell renamed cell_kicked, with one current source from its port ground
    into each kicked node."""
    found = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.S | re.M | re.I)
    if not found:
        raise MeasurementError(f"the netlist has no subcircuit {cell}")
    body = found.group(0)
    ports = re.sub(r"\n\+", " ", body).splitlines()[0].split()[2:]
    if ground not in ports:
        raise MeasurementError(f"the subcircuit {cell} has no port {ground}")
    sources = []
    for node in sorted({node for _, node, _ in kicks}):
        times = [(time, sign) for time, kicked, sign in kicks if kicked == node]
        sources.append(f"Ikick_{node} {ground} {node} pwl({pwl(times, charge, width)})")
    head, tail = body.rsplit("\n", 1)
    head = re.sub(rf"^\.subckt\s+{cell}\s", f".subckt {cell}_kicked ", head, count=1, flags=re.I)
    return "\n".join([head, *sources, tail]) + "\n"


def edge_families(time, waves, nodes, threshold):
    """Rising and falling crossings of every node, as a list of arrays."""
    families = []
    for node in nodes:
        for direction in ("rising", "falling"):
            families.append(crossings(time, waves[node], threshold, direction))
    return families


def local_shift(families, before, after, period_guess):
    """Common period, per-family offsets and the step between two windows of edges.

    before and after are (start, stop) windows; every edge in `after` is shifted by the
    returned step. The offsets are those of the first window, family 0 first.
    """
    rows, times = [], []
    for number, edges in enumerate(families):
        inside = edges[(edges >= before[0]) & (edges < after[1])]
        inside = inside[(inside < before[1]) | (inside >= after[0])]
        if inside.size < 2:
            raise MeasurementError(f"edge family {number}: {inside.size} edges around a kick")
        for edge in inside:
            rows.append((number, round((edge - inside[0]) / period_guess), edge >= after[0]))
            times.append(edge - before[0])
    count = len(families)
    matrix = np.zeros((len(rows), count + 2))
    for row, (number, cycle, later) in enumerate(rows):
        matrix[row, number] = 1.0
        matrix[row, count] = cycle
        matrix[row, count + 1] = 1.0 if later else 0.0
    if not any(later for _, _, later in rows) or all(later for _, _, later in rows):
        raise MeasurementError("a kick needs edges on both sides")
    solution, *_ = np.linalg.lstsq(matrix, np.array(times), rcond=None)
    residual = np.array(times) - matrix @ solution
    if np.sqrt(np.mean(residual ** 2)) > FIT_LIMIT:
        raise MeasurementError(f"edges around a kick deviate by {np.std(residual) * 1e12:.3f} ps rms "
                               f"from a steady ring")
    offsets = solution[:count] + before[0]
    return solution[count], offsets, solution[count + 1]


def responses(families, kicks, charge, period_guess, width=KICK_WIDTH, skip=SKIP_PERIODS):
    """(node, phase, h) of every kick, h being the phase advance in rad per coulomb.

    The phase is that of the kick's centre, 0 at a crossing of family 0.
    """
    result = []
    for number, (time, node, sign) in enumerate(kicks):
        previous = kicks[number - 1][0] if number else time - 2 * period_guess - skip * period_guess
        following = kicks[number + 1][0] if number + 1 < len(kicks) else time + 2 * period_guess
        before = (previous + skip * period_guess, time)
        after = (time + skip * period_guess, following)
        period, offsets, step = local_shift(families, before, after, period_guess)
        centre = time + width / 2
        phase = ((centre - offsets[0]) / period) % 1.0
        result.append((node, phase, -2 * math.pi * step / period / (sign * charge)))
    return result


def fourier_fit(phases, values, harmonics):
    """Coefficients [a0, a1, b1, a2, b2, ...] of the least-squares series in the phase."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size < 2 * harmonics + 1:
        raise MeasurementError(f"{phases.size} samples cannot fit {harmonics} harmonics")
    coefficients, *_ = np.linalg.lstsq(basis(phases, harmonics), values, rcond=None)
    return coefficients


def basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * k * phases), np.sin(2 * math.pi * k * phases)]
    return np.column_stack(columns)


def evaluate(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return basis(np.asarray(phases, dtype=float), harmonics) @ coefficients
