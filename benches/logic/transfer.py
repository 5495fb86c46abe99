"""Closed-loop response of the PI loop from its gains, judged by the model bench's bandwidth and peaking."""

import numpy as np

from measure.errors import MeasurementError
from model.analysis import F_REF, bandwidth_peaking

FREQUENCIES_HZ = np.geomspace(1e5, 120e6, 600)


def response(kp, ki, g, frequencies=FREQUENCIES_HZ):
    """H = L/(1 + L) with L = g (Kp + Ki/(1 - 1/z)) / (z (z - 1)).

    The TDC word of one reference edge sets fine at the next edge, and that fine moves the divider
    phase from there to the edge after, so the loop carries one reference cycle of latency.
    """
    z = np.exp(2j * np.pi * np.asarray(frequencies) / F_REF)
    loop = g * (kp + ki / (1 - 1 / z)) / (z * (z - 1))
    return loop / (1 + loop)


def poles(kp, ki, g):
    """Roots of z (z - 1)^2 + g Kp (z - 1) + g Ki z, the closed loop's characteristic polynomial."""
    return np.roots([1.0, -2.0, 1.0 + g * kp + g * ki, -g * kp])


def closed_loop(kp, ki, g):
    """Bandwidth (Hz, first -3 dB crossing) and peaking (dB) of a stable loop."""
    largest = max(abs(pole) for pole in poles(kp, ki, g))
    if largest >= 1.0:
        raise MeasurementError(f"Kp {kp:.4f}, Ki {ki:.5f} at g {g:.4f} give an unstable loop (pole at {largest:.3f})")
    points = list(zip(FREQUENCIES_HZ, response(kp, ki, g)))
    first, _, peaking = bandwidth_peaking(points)
    return float(first), float(peaking)
