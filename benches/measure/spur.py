"""Spurs and deterministic time error of the output's phase in lock, from one sample a reference cycle.

The output's time error x is read once a reference cycle (at the divider edge, every N-th output
edge), so offsets up to half the reference rate are seen. A phase modulation of beta rad peak at
one offset gives two sidebands of 20 log10(beta / 2) dBc each.

Only the mean is taken out. A tone near the band's low end keeps its whole level that way, where a
fitted line would take part of it away, and a record whose own drift is too large fails instead.
"""

import math

import numpy as np

from .errors import MeasurementError

F_REF = 250e6
F_OUT = 5.0e9
CYCLES = 16384
SPUR_BAND = (100e3, 125e6)
JITTER_BAND = (100e3, 100e6)
PAIR_LIMIT_PS = 1000.0

# A drift of 1 ps over 16,384 cycles leaks -129 dBc through the flat-top window into 106.8 kHz,
# the band's first bin, and less above it. At this bound the leakage stays under -100 dBc, 60 dB
# below the spur limit, and adds 0.02 ps to the rms through the Hann window.
DRIFT_LIMIT_PS = 25.0

# five-term flat-top window: its peak reads a tone anywhere between two bins within 0.02 dB, and
# its main lobe ends 5 bins out (76 kHz at 16,384 cycles), so a tone from 100 kHz up is read whole
FLAT_TOP = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)


def flat_top(length):
    phase = 2 * math.pi * np.arange(length) / length
    return sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(FLAT_TOP))


def hann(length):
    return 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(length) / length)


def fitted_drift(values):
    """Rise of the least-squares line over the record, from its first sample to its last."""
    index = np.arange(len(values))
    slope, _ = np.polyfit(index, values, 1)
    return float(slope * (len(values) - 1))


def settled_record(time_error, cycles=CYCLES, drift_limit=DRIFT_LIMIT_PS * 1e-12):
    """The last cycles samples less their mean; fails when their fitted drift exceeds drift_limit."""
    values = np.asarray(time_error, dtype=float)
    if values.ndim != 1:
        raise MeasurementError("the time error record is not one sample a cycle")
    if len(values) < cycles:
        raise MeasurementError(f"the time error record holds {len(values)} cycles, {cycles} needed")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("the time error record holds a value that is not finite")
    values = values[-cycles:]
    drift = fitted_drift(values)
    if abs(drift) > drift_limit:
        raise MeasurementError(f"the time error drifts {drift * 1e12:.3f} ps over the {cycles}-cycle record, "
                               f"beyond the {drift_limit * 1e12:g} ps that keeps its leakage out of the band")
    return values - values.mean()


def spur_spectrum(time_error, f_ref=F_REF, f_out=F_OUT, cycles=CYCLES):
    """Offsets in Hz and the level of a tone at each bin in dBc, through the flat-top window."""
    phase = 2 * math.pi * f_out * settled_record(time_error, cycles)
    window = flat_top(cycles)
    magnitude = np.abs(np.fft.rfft(window * phase)) / window.sum()
    offsets = np.fft.rfftfreq(cycles, 1.0 / f_ref)
    with np.errstate(divide="ignore"):
        return offsets, 20 * np.log10(magnitude)


def largest_spur(time_error, f_ref=F_REF, f_out=F_OUT, cycles=CYCLES, band=SPUR_BAND):
    """(offset in Hz, level in dBc) of the largest spur inside band."""
    offsets, levels = spur_spectrum(time_error, f_ref, f_out, cycles)
    inside = (offsets >= band[0]) & (offsets <= band[1])
    if not np.any(inside):
        raise MeasurementError(f"no bin of the spectrum lies from {band[0]:g} to {band[1]:g} Hz")
    best = np.flatnonzero(inside)[np.argmax(levels[inside])]
    return float(offsets[best]), float(levels[best])


def band_rms(time_error, f_ref=F_REF, cycles=CYCLES, band=JITTER_BAND):
    """rms of the time error inside band, in the units of time_error, through the Hann window."""
    values = settled_record(time_error, cycles)
    window = hann(cycles)
    power = np.abs(np.fft.rfft(window * values)) ** 2
    offsets = np.fft.rfftfreq(cycles, 1.0 / f_ref)
    inside = (offsets >= band[0]) & (offsets <= band[1])
    if not np.any(inside):
        raise MeasurementError(f"no bin of the spectrum lies from {band[0]:g} to {band[1]:g} Hz")
    return math.sqrt(2 * power[inside].sum() / (cycles * np.sum(window ** 2)))


def parse_phase_record(lines, source="phase record"):
    """Time errors in s, divider edge less reference edge, from lines "edge CYCLE REF_PS DIV_PS"
    of consecutive cycles."""
    cycles, errors = [], []
    for number, line in enumerate(lines, start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{source}:{number}"
        if fields[0] != "edge" or len(fields) != 4:
            raise MeasurementError(f"{where}: unreadable line {line.strip()!r}")
        try:
            cycle = int(fields[1])
            reference, divider = float(fields[2]), float(fields[3])
        except ValueError:
            raise MeasurementError(f"{where}: unreadable line {line.strip()!r}") from None
        if not (math.isfinite(reference) and math.isfinite(divider)):
            raise MeasurementError(f"{where}: an edge time is not finite")
        if cycles and cycle != cycles[-1] + 1:
            raise MeasurementError(f"{where}: cycle {cycle} does not follow cycle {cycles[-1]}")
        if abs(divider - reference) > PAIR_LIMIT_PS:
            raise MeasurementError(f"{where}: divider edge {divider - reference:.1f} ps from its reference "
                                   f"edge, a slip")
        cycles.append(cycle)
        errors.append((divider - reference) * 1e-12)
    if not errors:
        raise MeasurementError(f"{source}: no edges")
    return np.array(errors)


def read_phase_record(path):
    with open(path) as handle:
        return parse_phase_record(handle, source=str(path))
