"""Lock time and closed-loop transfer from the records of the model testbench."""

import math
import re

import numpy as np

from measure.errors import MeasurementError

F_REF = 250e6
PAIR_LIMIT_PS = 1000.0
STATUS_LINE = re.compile(r"^(?:model|spur)_tb: gains trim_g (\d+) kp (\d+) ki (\d+) band_step (\d+)\s*$", re.M)
BAND_LINE = re.compile(r"^(?:model|spur)_tb: status band (\d+) fine (\d+) state (\d+) locked (\d+) "
                       r"lock_lost (\d+) error_code (\d+)\s*$", re.M)
ERRORS_LINE = re.compile(r"^(?:model|spur)_tb: model_errors (\d+)\s*$", re.M)
TRACE_FIELDS = ["time_ns", "state", "band", "fine", "code", "integrator", "locked", "lock_lost"]


def _number(text, kind, where):
    try:
        value = kind(text)
    except ValueError:
        raise MeasurementError(f"{where}: {text!r} is not a number") from None
    if kind is float and not math.isfinite(value):
        raise MeasurementError(f"{where}: {text!r} is not finite")
    return value


# lock

def parse_trace(lines, source="trace"):
    """The release time in ns and one record a reference cycle."""
    release = None
    records = []
    for number, line in enumerate(lines, start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{source}:{number}"
        if fields[0] == "release" and len(fields) == 2:
            if release is not None:
                raise MeasurementError(f"{where}: a second release")
            release = _number(fields[1], float, where)
        elif fields[0] == "cycle" and len(fields) == len(TRACE_FIELDS) + 1:
            record = {"time_ns": _number(fields[1], float, where)}
            for name, text in zip(TRACE_FIELDS[1:], fields[2:]):
                record[name] = _number(text, float if name == "integrator" else int, where)
            if records and record["time_ns"] <= records[-1]["time_ns"]:
                raise MeasurementError(f"{where}: time {record['time_ns']} ns does not follow "
                                       f"{records[-1]['time_ns']} ns")
            if record["locked"] not in (0, 1) or record["lock_lost"] not in (0, 1):
                raise MeasurementError(f"{where}: locked and lock_lost must be 0 or 1")
            records.append(record)
        else:
            raise MeasurementError(f"{where}: unreadable line {line.strip()!r}")
    if release is None:
        raise MeasurementError(f"{source}: no release line")
    if not records:
        raise MeasurementError(f"{source}: no cycle records")
    return release, records


def read_trace(path):
    with open(path) as handle:
        return parse_trace(handle, source=str(path))


def first_lock_us(release_ns, records):
    """Time from reset release to the reference edge at which locked first reads 1, or None
    when it never does."""
    after = [record for record in records if record["time_ns"] > release_ns]
    if not after:
        raise MeasurementError("no cycle after the reset release")
    if any(record["locked"] for record in records if record["time_ns"] <= release_ns):
        raise MeasurementError("locked reads 1 before the reset release")
    for record in after:
        if record["locked"]:
            return (record["time_ns"] - release_ns) / 1000.0
    return None


def lock_time_us(release_ns, records):
    """Time from reset release to the reference edge at which locked first reads 1."""
    lock_time = first_lock_us(release_ns, records)
    if lock_time is None:
        after = sum(record["time_ns"] > release_ns for record in records)
        raise MeasurementError(f"locked never rises in {after} cycles after the release")
    return lock_time


def lock_time_bound_us(release_ns, records):
    """(lock time, locked): the lock time, or, when locked never rises, the time from the release
    to the last recorded cycle, which the lock time exceeds."""
    lock_time = first_lock_us(release_ns, records)
    if lock_time is None:
        return (records[-1]["time_ns"] - release_ns) / 1000.0, False
    return lock_time, True


# transfer

def parse_transfer(lines, source="transfer"):
    """Tones as {M: {"amplitude_ps", "settle", "measure", "cycles": {k: (t_ref, t_div)}}}."""
    tones = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{source}:{number}"
        if fields[0] == "tone" and len(fields) == 5:
            period = _number(fields[1], int, where)
            if period in tones:
                raise MeasurementError(f"{where}: tone {period} repeated")
            tones[period] = {"amplitude_ps": _number(fields[2], float, where),
                             "settle": _number(fields[3], int, where),
                             "measure": _number(fields[4], int, where), "cycles": {}}
        elif fields[0] == "edge" and len(fields) == 5:
            period = _number(fields[1], int, where)
            if period not in tones:
                raise MeasurementError(f"{where}: edge of tone {period} before its tone line")
            cycle = _number(fields[2], int, where)
            if cycle in tones[period]["cycles"]:
                raise MeasurementError(f"{where}: cycle {cycle} of tone {period} repeated")
            tones[period]["cycles"][cycle] = (_number(fields[3], float, where),
                                              _number(fields[4], float, where))
        else:
            raise MeasurementError(f"{where}: unreadable line {line.strip()!r}")
    if not tones:
        raise MeasurementError(f"{source}: no tones")
    return tones


def read_transfer(path):
    with open(path) as handle:
        return parse_transfer(handle, source=str(path))


def tone_amplitude(signal, period):
    """Complex amplitude at 1/period cycles of a signal with an offset and a linear drift."""
    signal = np.asarray(signal, dtype=float)
    index = np.arange(signal.size)
    angle = 2 * math.pi * index / period
    basis = np.column_stack([np.ones(signal.size), index, np.cos(angle), np.sin(angle)])
    solution, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return complex(solution[2], -solution[3])


def tone_response(tone, period):
    """Ratio of the divider phase to the reference phase at the tone, over its measured cycles."""
    settle, measure = tone["settle"], tone["measure"]
    if measure < 2 * period or measure % period:
        raise MeasurementError(f"tone {period}: {measure} measured cycles are not two or more whole "
                               f"modulation periods")
    wanted = range(settle, settle + measure)
    missing = [k for k in wanted if k not in tone["cycles"]]
    if missing:
        raise MeasurementError(f"tone {period}: {len(missing)} of {measure} cycles missing, "
                               f"the first {missing[0]}")
    reference = np.array([tone["cycles"][k][0] for k in wanted])
    divider = np.array([tone["cycles"][k][1] for k in wanted])
    offset = reference - divider
    if np.any(np.abs(offset) > PAIR_LIMIT_PS):
        worst = int(np.argmax(np.abs(offset)))
        raise MeasurementError(f"tone {period}: divider edge {offset[worst]:.1f} ps from its reference "
                               f"edge at cycle {settle + worst}, a slip")
    index = np.arange(measure)
    nominal = reference[0] + index * (reference[-1] - reference[0]) / (measure - 1)
    stimulus = tone_amplitude(reference - nominal, period)
    if abs(stimulus) < 0.5 * tone["amplitude_ps"]:
        raise MeasurementError(f"tone {period}: reference modulation of {abs(stimulus):.2f} ps, "
                               f"{tone['amplitude_ps']:.2f} ps was applied")
    return tone_amplitude(divider - nominal, period) / stimulus


def responses(tones):
    """[(offset frequency in Hz, complex response)] in ascending frequency."""
    result = [(F_REF / period, tone_response(tone, period)) for period, tone in tones.items()]
    return sorted(result)


def bandwidth_peaking(points):
    """-3 dB frequency of |H|, interpolated in dB over log frequency at its first crossing, the
    last such crossing, and the peaking (largest |H| in dB, 0 when none is above 0 dB)."""
    if len(points) < 2:
        raise MeasurementError("the transfer needs two or more offsets")
    frequency = np.array([f for f, _ in points], dtype=float)
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("offsets must ascend without repeats")
    magnitude = np.array([abs(h) for _, h in points])
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise MeasurementError("a response is zero or not finite")
    gain = 20 * np.log10(magnitude)
    if points[0][1].real <= 0:
        raise MeasurementError(f"the divider phase does not follow the reference at "
                               f"{frequency[0] / 1e6:.2f} MHz (H = {points[0][1]:.3f})")
    if gain[0] < -3:
        raise MeasurementError(f"|H| is {gain[0]:.2f} dB at the lowest offset, "
                               f"{frequency[0] / 1e6:.2f} MHz")
    crossings = []
    for k in range(1, gain.size):
        if gain[k - 1] >= -3 > gain[k]:
            share = (gain[k - 1] + 3) / (gain[k - 1] - gain[k])
            low, high = math.log10(frequency[k - 1]), math.log10(frequency[k])
            crossings.append(10 ** (low + share * (high - low)))
    if not crossings:
        raise MeasurementError(f"|H| stays above -3 dB up to {frequency[-1] / 1e6:.2f} MHz")
    peaking = max(0.0, float(gain.max()))
    return crossings[0], crossings[-1], peaking


def parse_status(text):
    """Trimmed gains, band step, band and model error count from the testbench's log."""
    gains = STATUS_LINE.findall(text)
    status = BAND_LINE.findall(text)
    errors = ERRORS_LINE.findall(text)
    if len(gains) != 1 or len(status) != 1 or len(errors) != 1:
        raise MeasurementError("the testbench log lacks its status, gains or model_errors line")
    trim_g, kp, ki, band_step = (int(value) for value in gains[0])
    band, fine, state, locked, lock_lost, error_code = (int(value) for value in status[0])
    return {"trim_g": trim_g / 2048, "kp": kp / 1024, "ki": ki / 65536, "band_step": band_step,
            "band": band, "fine": fine, "state": state, "locked": locked, "lock_lost": lock_lost,
            "error_code": error_code, "model_errors": int(errors[0])}
