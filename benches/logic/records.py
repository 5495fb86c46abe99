"""Result lines of the logic bench's simulations and their judgement."""

import math
import re
from dataclasses import dataclass, field

from measure.errors import MeasurementError

from . import fits

LOCK_LIMIT_US = 5.0
G_TOLERANCE = 0.08
BANDWIDTH_MIN_MHZ = 8.0
BANDWIDTH_MAX_MHZ = 12.0
PEAKING_MAX_DB = 1.5

# mean of fine and the sub-LSB bank (6.5 units a code) against the filter's value over the locked cycles
# of a bank case, in fine codes
BANK_MEAN_TOLERANCE = 0.02

# the swing case must see the integrator this close to both ends of the window, 2.5 and 12.5 units
SWING_WINDOW_UNITS = (2.5, 12.5)
SWING_COVER_UNITS = 0.1

# each of the two 128-cycle counts of the final band comparison is within one count of its true value
BAND_TOLERANCE = 2.0 / 128.0

KEYS = {
    "lock": ["n", "phase", "lock_us", "band", "fine", "held", "peak_e", "out_error", "model_errors"],
    "trim": ["n", "band", "preset", "period_ps", "lock_us", "trim_g", "kp", "ki", "fine", "held", "peak_e",
             "model_errors"],
    "bank": ["n", "band", "preset", "period_ps", "lock_us", "fine_low", "fine_changes", "sub_low", "sub_high",
             "error_peak", "mean_code", "filter_code", "held", "peak_e", "model_errors"],
    "hold": ["n", "target_ps", "dt_low_ps", "dt_high_ps", "code_low", "code_high", "unlocked", "left_lock",
             "lock_lost", "model_errors"],
    "slip": ["n", "direction", "ready", "declared_after", "saturated", "locked", "model_errors"],
    "loss": ["n", "lost_after", "relock_us", "sticky", "cleared", "held", "model_errors"],
    "relock": ["n", "in_lock", "ready", "clean", "lock_us", "band", "fine", "held", "model_errors"],
    "error": ["p", "s", "state", "error_code", "expected", "error_us", "locked_cycles", "stayed", "model_errors"],
    "refused": ["n", "p", "s", "pslverr", "n_read", "n_used", "lock_us", "held", "out_error", "model_errors"],
    "swing": ["n", "band", "kp", "ki", "preset", "cycles", "minus_two", "plus_one", "moves", "window_moves",
              "offset_low", "offset_high", "model_errors"],
    "drift": ["n", "hops", "worst_hop_e", "short_legs", "long_hops", "unlocked", "cycles", "vdd", "temp",
              "model_errors"],
}

HOP_KEYS = ["leg", "from", "to", "at_us", "peak_e", "step"]

NUMBER = re.compile(r"^[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?$")
NAME = re.compile(r"^[A-Za-z0-9_]+$")


class RecordError(ValueError):
    pass


@dataclass
class Case:
    """One expected case: what the simulation is told and what the judgement needs."""
    name: str
    kind: str
    line: str
    fit: dict = None
    ratio: int = 0
    g_true: float = 0.0


@dataclass
class Outcome:
    name: str
    kind: str
    passed: bool
    values: dict
    notes: list = field(default_factory=list)


def _number(text, where):
    if not NUMBER.match(text):
        raise RecordError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise RecordError(f"{where}: {text!r} is not finite")
    return value


def _pairs(words, keys, where):
    if len(words) != 2 * len(keys):
        raise RecordError(f"{where}: expected {len(keys)} key-value pairs, found {len(words)} words")
    values = {}
    for index, key in enumerate(keys):
        if words[2 * index] != key:
            raise RecordError(f"{where}: expected key {key}, found {words[2 * index]!r}")
        values[key] = _number(words[2 * index + 1], f"{where} {key}")
    return values


def parse_result(line):
    """'result NAME KIND pass|fail key value ...' into (name, kind, passed, values)."""
    words = line.split()
    if len(words) < 4 or words[0] != "result":
        raise RecordError(f"garbled result line: {line!r}")
    name, kind, status = words[1], words[2], words[3]
    if not NAME.match(name):
        raise RecordError(f"garbled case name in {line!r}")
    if kind not in KEYS:
        raise RecordError(f"unknown case kind {kind!r} in {line!r}")
    if status not in ("pass", "fail"):
        raise RecordError(f"status {status!r} is neither pass nor fail in {line!r}")
    return name, kind, status == "pass", _pairs(words[4:], KEYS[kind], f"case {name}")


def parse_hop(line):
    words = line.split()
    if len(words) != 2 + 2 * len(HOP_KEYS) or words[0] != "hop" or not NAME.match(words[1]):
        raise RecordError(f"garbled hop line: {line!r}")
    return words[1], _pairs(words[2:], HOP_KEYS, f"hop of {words[1]}")


def parse_run(text, cases):
    """Results and hops of one simulation that ran cases; every case must report exactly once, in order."""
    results = {}
    hops = {}
    order = []
    ended = False
    for line in text.splitlines():
        if line.startswith("result "):
            name, kind, passed, values = parse_result(line)
            if name in results:
                raise RecordError(f"case {name} reported twice")
            results[name] = (kind, passed, values)
            order.append(name)
        elif line.startswith("hop "):
            name, values = parse_hop(line)
            hops.setdefault(name, []).append(values)
        elif line.startswith("end "):
            words = line.split()
            if len(words) != 3 or words[2] != "cases" or words[1] != str(len(cases)):
                raise RecordError(f"garbled end line: {line!r}")
            ended = True
    expected = [case.name for case in cases]
    for case in cases:
        if case.name not in results:
            raise RecordError(f"case {case.name} has no result line")
        if results[case.name][0] != case.kind:
            raise RecordError(f"case {case.name} reported as {results[case.name][0]}, expected {case.kind}")
    if order != expected:
        unexpected = [name for name in order if name not in expected]
        raise RecordError(f"unexpected or reordered results: {' '.join(unexpected) or ' '.join(order)}")
    if not ended:
        raise RecordError("the simulation did not reach its end line")
    return results, hops


def band_excess(fit, ratio, band):
    """How much further the chosen band is from the target than the nearest band, as a fraction of the target."""
    distances = fits.band_distances(fit, ratio)
    return distances[band] - min(distances)


def judge(case, passed, values, transfer=None):
    """Outcome of one case: the simulation's own verdict and the checks that need the fit."""
    notes = []
    if not passed:
        notes.append("simulation check failed")
    if case.kind in ("lock", "relock"):
        band = int(values["band"])
        if values["lock_us"] < 0:
            notes.append("no lock")
        elif not 0 <= band < fits.BANDS:
            notes.append(f"band {band} out of range")
        else:
            excess = band_excess(case.fit, case.ratio, band)
            values["nearest"] = fits.nearest_band(case.fit, case.ratio)
            values["band_excess_pct"] = 100.0 * excess
            if excess >= BAND_TOLERANCE:
                notes.append(f"band {band} is not the nearest ({values['nearest']})")
    if case.kind == "trim":
        g_read = values["trim_g"] / 2048.0
        error = g_read / case.g_true - 1.0
        values["g_true"] = case.g_true
        values["g_read"] = g_read
        values["g_error_pct"] = 100.0 * error
        if abs(error) > G_TOLERANCE:
            notes.append(f"g read {g_read:.4f} against {case.g_true:.4f}")
        if values["lock_us"] < 0:
            notes.append("no lock after trim")
        if transfer is None:
            raise RecordError("no transfer calculation to judge the bandwidth after trim")
        try:
            bandwidth, peaking = transfer(values["kp"] / 1024.0, values["ki"] / 65536.0, case.g_true)
        except MeasurementError as error:
            # gains that leave no bandwidth to read are a failed trim, not a failed bench
            values["bandwidth_mhz"] = math.nan
            values["peaking_db"] = math.nan
            notes.append(str(error))
        else:
            values["bandwidth_mhz"] = bandwidth / 1e6
            values["peaking_db"] = peaking
            if not BANDWIDTH_MIN_MHZ <= bandwidth / 1e6 <= BANDWIDTH_MAX_MHZ:
                notes.append(f"bandwidth {bandwidth / 1e6:.2f} MHz")
            if peaking > PEAKING_MAX_DB:
                notes.append(f"peaking {peaking:.2f} dB")
    if case.kind == "bank":
        if values["lock_us"] < 0:
            notes.append("no lock")
        values["fraction"] = values["filter_code"] - math.floor(values["filter_code"])
        values["mean_error"] = values["mean_code"] - values["filter_code"]
        if abs(values["mean_error"]) > BANK_MEAN_TOLERANCE:
            notes.append(f"mean code {values['mean_code']:.5f} against the filter's {values['filter_code']:.5f}")
    if case.kind == "swing":
        if values["window_moves"] != 0:
            notes.append(f"fine moved {int(values['window_moves'])} times inside the window")
        low, high = SWING_WINDOW_UNITS
        if values["offset_low"] > low + SWING_COVER_UNITS or values["offset_high"] < high - SWING_COVER_UNITS:
            notes.append(f"window covered from {values['offset_low']:g} to {values['offset_high']:g} units only")
        if values["minus_two"] == 0 or values["plus_one"] == 0:
            notes.append("codes -2 and +1 not both consumed")
    return Outcome(case.name, case.kind, passed and not notes, values, notes)


def worst(values, key=abs):
    """The value of largest key, the first one of equal keys; None for no values."""
    best = None
    for value in values:
        if best is None or key(value) > key(best):
            best = value
    return best
