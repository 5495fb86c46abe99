#!/usr/bin/env python3
"""Worst DNL of the DCO fine bank, the band step in fine codes, and the sub-LSB bank's unit and
DNL, from the dco bench's runs."""

import argparse
import os
import pathlib
import sys

import numpy as np

FINE_CODES = 128
BITS = 7
MIDDLE = 64
CODES = sorted({0, FINE_CODES - 1} | {2**k - 1 for k in range(BITS)} | {2**k for k in range(BITS)})

# sub-LSB runs: fine 64 with each sub bit alone and the whole bank, and fine 66 for the local LSB,
# since fine1 holds exactly two codes of fins while fine0 is a thirteenth of a code short
SUB_BITS = 4
SUB_FULL = 2**SUB_BITS - 1
SUB_FINE = 64
SUB_LSB_FINE = 66
SUB_CODES = [0] + [2**k for k in range(SUB_BITS)] + [SUB_FULL]
WINDOW_START = 2.2e-9
WINDOW_SPAN = 4.0e-9
MIN_EDGES = 10
# the DNL takes a code's period as the sum of its bits' steps, which holds only while the run of
# the whole bank agrees with that sum
ADDITIVITY_UNITS = 0.25


class DnlError(ValueError):
    pass


def read_codes(path):
    """Frequencies in Hz by band and fine code from a 'band fine freq_hz' table."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["band", "fine", "freq_hz"]:
        raise DnlError(f"{path}: no 'band fine freq_hz' header")
    table = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 3:
            raise DnlError(f"{path}:{number}: expected three fields")
        try:
            band, fine, frequency = int(fields[0]), int(fields[1]), float(fields[2])
        except ValueError as error:
            raise DnlError(f"{path}:{number}: {error}") from error
        if not 0 <= fine < FINE_CODES:
            raise DnlError(f"{path}:{number}: fine {fine} out of range")
        if not 1e8 < frequency < 1e11:
            raise DnlError(f"{path}:{number}: frequency {frequency} Hz out of range")
        if (band, fine) in table:
            raise DnlError(f"{path}:{number}: band {band} fine {fine} repeated")
        table[(band, fine)] = frequency
    return table


def fine_dnl(points):
    """Worst absolute DNL in LSB over the major carries, and the LSB in Hz.

    points maps fine code to frequency at one band. The LSB is the end-point span over 127,
    and a step is the frequency lost from code 2^k - 1 to 2^k, since a higher code is slower.
    """
    missing = [code for code in CODES if code not in points]
    if missing:
        raise DnlError(f"fine codes {missing} were not measured")
    lsb = (points[0] - points[FINE_CODES - 1]) / (FINE_CODES - 1)
    if lsb <= 0:
        raise DnlError("fine 127 is not slower than fine 0")
    dnl = [(points[2**k - 1] - points[2**k]) / lsb - 1 for k in range(BITS)]
    return max(abs(value) for value in dnl), lsb


def analyse(table):
    """(band, worst DNL, LSB in Hz, band step in fine codes) for the band that has every carry."""
    bands = sorted({band for band, _ in table})
    full = [b for b in bands if all((b, code) in table for code in CODES)]
    if len(full) != 1:
        raise DnlError(f"expected one band with every carry measured, found {len(full)}")
    band = full[0]
    others = [b for b in bands if b != band]
    if len(others) != 1 or (others[0], MIDDLE) not in table:
        raise DnlError(f"expected fine {MIDDLE} of exactly one neighbouring band")
    other = others[0]
    if abs(other - band) != 1:
        raise DnlError(f"band {other} is not next to band {band}")
    worst, lsb = fine_dnl({fine: f for (b, fine), f in table.items() if b == band})

    # a higher band is slower, so a reversed coarse step gives a negative figure
    faster, slower = min(band, other), max(band, other)
    step = (table[(faster, MIDDLE)] - table[(slower, MIDDLE)]) / lsb
    return band, worst, lsb, step


def read_sub_table(path):
    """Rows (band, fine, fine_sub, supply, waveform path) of the sub-LSB runs."""
    path = pathlib.Path(path)
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["band", "fine", "fine_sub", "supply_v", "waveform"]:
        raise DnlError(f"{path}: no 'band fine fine_sub supply_v waveform' header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 5:
            raise DnlError(f"{path}:{number}: expected five fields")
        try:
            band, fine, sub, supply = int(fields[0]), int(fields[1]), int(fields[2]), float(fields[3])
        except ValueError as error:
            raise DnlError(f"{path}:{number}: {error}") from error
        if not 0.3 < supply < 1.2:
            raise DnlError(f"{path}:{number}: supply {supply} V out of range")
        rows.append((band, fine, sub, supply, path.parent / fields[4]))
    return rows


def read_waveform(path):
    """Time and v(clk) from a wrdata file with its vector names."""
    path = pathlib.Path(path)
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time", "v(clk)"]:
        raise DnlError(f"{path}: no 'time v(clk)' header")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise DnlError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 2:
        raise DnlError(f"{path}: expected two columns of samples")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DnlError(f"{path}: time does not increase")
    return data[:, 0], data[:, 1]


def crossings(time, value, level, rising):
    """Interpolated times at which value crosses level upwards (rising) or downwards."""
    below = value < level
    if rising:
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def fitted_period(time, value, level, start=WINDOW_START, span=WINDOW_SPAN):
    """Mean of the slopes of least-squares lines through the rising and the falling edges in
    [start, start + span]. Every edge counts, so a picosecond step of the solver moves the
    period by a few thousandths of a picosecond."""
    if time[-1] < start + span:
        raise DnlError(f"the run ends at {time[-1] * 1e9:.3f} ns, before its window ends at "
                       f"{(start + span) * 1e9:.3f} ns")
    slopes = []
    for rising in (True, False):
        edges = crossings(time, value, level, rising)
        edges = edges[(edges >= start) & (edges <= start + span)]
        if edges.size < MIN_EDGES:
            raise DnlError(f"{edges.size} {'rising' if rising else 'falling'} edges in the window, "
                           f"{MIN_EDGES} needed")
        periods = np.diff(edges)
        if periods.min() < 0.95 * periods.mean() or periods.max() > 1.05 * periods.mean():
            raise DnlError(f"periods from {periods.min() * 1e12:.2f} to {periods.max() * 1e12:.2f} ps "
                           "in one window")
        slopes.append(np.polyfit(np.arange(edges.size), edges, 1)[0])
    return 0.5 * (slopes[0] + slopes[1])


def sub_bank(periods):
    """Unit in fine LSBs and worst DNL in units of the sub-LSB bank.

    periods maps (fine, fine_sub) to the period. The unit is the span from sub 0 to 15 over 15,
    the LSB half the step from fine 64 to 66, and the DNL of the step into bit k is that bit's
    step less the steps of the bits below it, in units, less one. A higher code is slower, so
    every step lengthens the period.
    """
    needed = [(SUB_FINE, code) for code in SUB_CODES] + [(SUB_LSB_FINE, 0)]
    missing = [point for point in needed if point not in periods]
    if missing:
        raise DnlError(f"sub-LSB points (fine, fine_sub) {missing} were not measured")
    base = periods[(SUB_FINE, 0)]
    lsb = (periods[(SUB_LSB_FINE, 0)] - base) / (SUB_LSB_FINE - SUB_FINE)
    if lsb <= 0:
        raise DnlError(f"fine {SUB_LSB_FINE} is not slower than fine {SUB_FINE}")
    unit = (periods[(SUB_FINE, SUB_FULL)] - base) / SUB_FULL
    if unit <= 0:
        raise DnlError(f"fine_sub {SUB_FULL} is not slower than fine_sub 0")
    steps = [periods[(SUB_FINE, 2**k)] - base for k in range(SUB_BITS)]
    if abs(sum(steps) - SUB_FULL * unit) > ADDITIVITY_UNITS * unit:
        raise DnlError(f"the bits' steps add to {sum(steps) / unit:.3f} units against the bank's "
                       f"{SUB_FULL}, so a code's period is not the sum of its bits")
    dnl = [(steps[k] - sum(steps[:k])) / unit - 1 for k in range(SUB_BITS)]
    return unit / lsb, max(abs(value) for value in dnl)


def analyse_sub(rows):
    """(band, unit in fine LSBs, worst DNL in units) from the rows of read_sub_table."""
    bands = {row[0] for row in rows}
    if len(bands) != 1:
        raise DnlError(f"sub-LSB runs at {len(bands)} bands, expected one")
    periods = {}
    for band, fine, sub, supply, waveform in rows:
        if (fine, sub) in periods:
            raise DnlError(f"fine {fine} fine_sub {sub} repeated")
        time, value = read_waveform(waveform)
        try:
            periods[(fine, sub)] = fitted_period(time, value, supply / 2)
        except DnlError as error:
            raise DnlError(f"{waveform}: {error}") from error
    unit, worst = sub_bank(periods)
    return bands.pop(), unit, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."),
                                                        "dco_fine_codes.txt"))
    parser.add_argument("--sub-table", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."),
                                                            "dco_sub_codes.txt"))
    args = parser.parse_args(argv)
    try:
        band, worst, lsb, step = analyse(read_codes(args.table))
        sub_band, sub_unit, sub_worst = analyse_sub(read_sub_table(args.sub_table))
        if sub_band != band:
            raise DnlError(f"sub-LSB runs at band {sub_band}, fine carries at band {band}")
    except (OSError, DnlError) as error:
        print(f"dco_dnl: {error}", file=sys.stderr)
        return 1
    print(f"fine_dnl_lsb = {worst:.4f}")
    print(f"band_step_codes = {step:.2f}")
    print(f"sub_unit_lsb = {sub_unit:.4f}")
    print(f"sub_dnl_lsb = {sub_worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
