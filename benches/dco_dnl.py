#!/usr/bin/env python3
"""Worst DNL of the DCO fine bank, and the band step in fine codes, from the dco bench's runs."""

import argparse
import os
import pathlib
import sys

FINE_CODES = 128
BITS = 7
MIDDLE = 64
CODES = sorted({0, FINE_CODES - 1} | {2**k - 1 for k in range(BITS)} | {2**k for k in range(BITS)})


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."),
                                                        "dco_fine_codes.txt"))
    args = parser.parse_args(argv)
    try:
        band, worst, lsb, step = analyse(read_codes(args.table))
    except (OSError, DnlError) as error:
        print(f"dco_dnl: {error}", file=sys.stderr)
        return 1
    print(f"fine_dnl_lsb = {worst:.4f}")
    print(f"band_step_codes = {step:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
