import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import MeasurementError

CODE_RANGE = (-8, 8)
FINE_RANGE = (0, 127)
FINE_SUB_RANGE = (0, 15)
RESIDUE_RANGE = (0, 0xFFFF)
LFSR_RANGE = (0, 0x7FFF)

# the filter's stored errors of the sub-LSB bank are limited to one unit, 2^11 in their own LSBs
BANK_ERROR_RANGE = (-(1 << 11), 1 << 11)

# the integrator's two bits below its 16 fraction bits, the bank's offset above fine registered for the next
# half period (signed, 10 fraction bits of a code), what the bank does in that half period (0 clear, 1 step,
# 2 keep) and the code it keeps
QUARTER_RANGE = (0, 3)
BANK_OFFSET_RANGE = (-(1 << 19), (1 << 19) - 1)
BANK_MODE_RANGE = (0, 2)

# units of the sub-LSB bank in one fine code
SUB_UNITS_PER_CODE = 6.5

FIELDS = ("time_ns", "e", "early", "fine", "fine_sub", "integrator", "residue", "error_1", "error_2", "lfsr",
          "integrator_quarter", "held_before", "bank_offset", "bank_mode", "last_sub")


@dataclass
class Trace:
    """One record a reference cycle, as the logic writes it."""

    time_ns: np.ndarray
    code: np.ndarray
    early: np.ndarray
    fine: np.ndarray
    fine_sub: np.ndarray
    integrator: np.ndarray
    residue: np.ndarray
    error_1: np.ndarray
    error_2: np.ndarray
    lfsr: np.ndarray
    integrator_quarter: np.ndarray
    held_before: np.ndarray
    bank_offset: np.ndarray
    bank_mode: np.ndarray
    last_sub: np.ndarray

    def __len__(self):
        return self.time_ns.size

    def last(self, count):
        if count > len(self):
            raise MeasurementError(f"trace holds {len(self)} cycles, {count} are judged")
        return Trace(*(field[-count:] for field in self._fields()))

    def first(self, count):
        if count > len(self):
            raise MeasurementError(f"trace holds {len(self)} cycles, {count} are needed")
        return Trace(*(field[:count] for field in self._fields()))

    def effective_fine(self):
        """The load code that the DCO sees, fine + fine_sub / 6.5."""
        return self.fine + self.fine_sub / SUB_UNITS_PER_CODE

    def _fields(self):
        return (self.time_ns, self.code, self.early, self.fine, self.fine_sub, self.integrator, self.residue,
                self.error_1, self.error_2, self.lfsr, self.integrator_quarter, self.held_before, self.bank_offset,
                self.bank_mode, self.last_sub)


def parse_trace(lines, source="trace"):
    """Parse lines of FIELDS, `time_ns e early fine fine_sub integrator residue error_1 error_2 lfsr
    integrator_quarter held_before bank_offset bank_mode last_sub`; '#' starts a comment."""
    records = []
    for number, line in enumerate(lines, start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{source}:{number}"
        if len(fields) != len(FIELDS):
            raise MeasurementError(f"{where}: {len(fields)} fields, expected {' '.join(FIELDS)}")
        time_ns = _float(fields[0], "time_ns", where)
        code = _integer(fields[1], "e", where, CODE_RANGE)
        early = _integer(fields[2], "early", where, (0, 1))
        fine = _integer(fields[3], "fine", where, FINE_RANGE)
        fine_sub = _integer(fields[4], "fine_sub", where, FINE_SUB_RANGE)
        integrator = _float(fields[5], "integrator", where)
        residue = _integer(fields[6], "residue", where, RESIDUE_RANGE)
        error_1 = _integer(fields[7], "error_1", where, BANK_ERROR_RANGE)
        error_2 = _integer(fields[8], "error_2", where, BANK_ERROR_RANGE)
        lfsr = _integer(fields[9], "lfsr", where, LFSR_RANGE)
        quarter = _integer(fields[10], "integrator_quarter", where, QUARTER_RANGE)
        held_before = _integer(fields[11], "held_before", where, (0, 1))
        bank_offset = _integer(fields[12], "bank_offset", where, BANK_OFFSET_RANGE)
        bank_mode = _integer(fields[13], "bank_mode", where, BANK_MODE_RANGE)
        last_sub = _integer(fields[14], "last_sub", where, FINE_SUB_RANGE)
        if records and time_ns <= records[-1][0]:
            raise MeasurementError(f"{where}: time {time_ns} ns does not follow {records[-1][0]} ns")
        records.append((time_ns, code, early, fine, fine_sub, integrator, residue, error_1, error_2, lfsr, quarter,
                        held_before, bank_offset, bank_mode, last_sub))

    if not records:
        raise MeasurementError(f"{source}: no records")
    columns = list(zip(*records))
    return Trace(
        time_ns=np.array(columns[0], dtype=float),
        code=np.array(columns[1], dtype=int),
        early=np.array(columns[2], dtype=int),
        fine=np.array(columns[3], dtype=int),
        fine_sub=np.array(columns[4], dtype=int),
        integrator=np.array(columns[5], dtype=float),
        residue=np.array(columns[6], dtype=int),
        error_1=np.array(columns[7], dtype=int),
        error_2=np.array(columns[8], dtype=int),
        lfsr=np.array(columns[9], dtype=int),
        integrator_quarter=np.array(columns[10], dtype=int),
        held_before=np.array(columns[11], dtype=int),
        bank_offset=np.array(columns[12], dtype=int),
        bank_mode=np.array(columns[13], dtype=int),
        last_sub=np.array(columns[14], dtype=int),
    )


def read_trace(path):
    path = Path(path)
    with path.open() as handle:
        return parse_trace(handle, source=str(path))


def _float(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: {name} {text!r} is not finite")
    return value


def _integer(text, name, where, bounds):
    try:
        value = int(text)
    except ValueError:
        raise MeasurementError(f"{where}: {name} {text!r} is not an integer") from None
    low, high = bounds
    if not low <= value <= high:
        raise MeasurementError(f"{where}: {name} {value} outside {low}..{high}")
    return value
