#!/usr/bin/env python3
"""Margin of every row at ss_wire2 beside ss, from the values that signoff leaves after a run.

    python3 benches/margins.py build/signoff/akita/spec/values.csv --run "run of commit X"

prints a Markdown table; a row whose margin at ss_wire2 is under half its margin at ss is marked.
With --datasheet it prints the datasheet's table instead: every row at every corner, its least
margin, its margin at ss_wire2 and where its figure comes from.
"""

import argparse
import csv
import math
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure.errors import MeasurementError  # noqa: E402

CORNERS = ("ss", "ss_wire2")
ALL_CORNERS = ("tt", "ss", "ff", "ss_wire2")
SOURCES = {"schematic": "schematic", "model against schematic": "model and schematic", "model": "model",
           "layout": "layout of the logic"}
# the reset test's row names no source in its about
ROW_SOURCES = {"logic_unknown_outputs": "logic RTL"}


def read_limits(path):
    """Limits of every row by name: (min, max, unit, stretch)."""
    data = tomllib.loads(pathlib.Path(path).read_text())
    limits = {}
    for row in data.get("spec", []):
        if "min" not in row and "max" not in row:
            raise MeasurementError(f"row {row.get('name')} has no limit")
        limits[row["name"]] = (row.get("min"), row.get("max"), row.get("unit", ""), row.get("stretch", False))
    if not limits:
        raise MeasurementError(f"{path}: no rows")
    return limits


def read_values(lines, source="values"):
    """Figures by (row, corner) from signoff's values.csv."""
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise MeasurementError(f"{source}: no row, where and value columns")
    values = {}
    for number, record in enumerate(reader, start=2):
        if record["value"] in ("", None):
            continue
        try:
            value = float(record["value"])
        except ValueError:
            raise MeasurementError(f"{source}:{number}: value {record['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{source}:{number}: value {record['value']!r} is not finite")
        values[(record["row"], record["where"])] = value
    if not values:
        raise MeasurementError(f"{source}: no values")
    return values


def margin(value, low, high):
    """Distance inside the limit, negative outside; with both limits, the nearer one."""
    margins = []
    if low is not None:
        margins.append(value - low)
    if high is not None:
        margins.append(high - value)
    if not margins:
        raise MeasurementError("a row without a limit has no margin")
    return min(margins)


def table(limits, values, run):
    lines = [f"Figures of {run}. A margin is the distance inside the limit; * marks a margin at ss_wire2 "
             "under half the margin at ss.", "",
             "| Row | Limit | ss | Margin at ss | ss_wire2 | Margin at ss_wire2 | |",
             "|---|---|---|---|---|---|---|"]
    elsewhere = []
    for name, (low, high, unit, stretch) in limits.items():
        if not all((name, corner) in values for corner in CORNERS):
            elsewhere.append(name)
            continue
        slow, wired = (values[(name, corner)] for corner in CORNERS)
        slow_margin, wired_margin = margin(slow, low, high), margin(wired, low, high)
        flag = "*" if slow_margin > 0 and wired_margin < slow_margin / 2 else ""
        bound = " and ".join(part for part in (f"at least {low:g}" if low is not None else "",
                                               f"at most {high:g}" if high is not None else "") if part)
        label = f"{name} (stretch)" if stretch else name
        lines.append(f"| {label} | {bound} {unit}".rstrip() + f" | {slow:.4g} | {slow_margin:.4g} | {wired:.4g} | "
                     f"{wired_margin:.4g} | {flag} |")
    if elsewhere:
        lines += ["", "Not measured at both corners: " + ", ".join(elsewhere) + "."]
    return "\n".join(lines) + "\n"


def read_rows(path):
    """Every row of the limits file with its corners and the source named at the start of its about."""
    data = tomllib.loads(pathlib.Path(path).read_text())
    rows = []
    for row in data.get("spec", []):
        if "min" not in row and "max" not in row:
            raise MeasurementError(f"row {row.get('name')} has no limit")
        about = row.get("about", "")
        starts = [key for key in SOURCES if about.startswith(key)]
        source = SOURCES[max(starts, key=len)] if starts else ROW_SOURCES.get(row["name"])
        if source is None:
            raise MeasurementError(f"row {row['name']}: its about names no source (schematic, model or layout)")
        rows.append({"name": row["name"], "min": row.get("min"), "max": row.get("max"), "unit": row.get("unit", ""),
                     "stretch": row.get("stretch", False), "corners": tuple(row.get("corners", ALL_CORNERS)),
                     "source": source})
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    return rows


def datasheet(rows, values, run):
    lines = [f"Figures of {run}. A margin is the distance inside the limit, negative when the row is unmet; "
             "the least margin is over the corners at which the row applies.", "",
             "| Row | Limit | tt | ss | ff | ss_wire2 | Least margin | Margin at ss_wire2 | Source |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        low, high = row["min"], row["max"]
        cells, margins = [], []
        for corner in ALL_CORNERS:
            if corner not in row["corners"]:
                cells.append("")
            elif (row["name"], corner) not in values:
                cells.append("not measured")
            else:
                value = values[(row["name"], corner)]
                margins.append((corner, margin(value, low, high)))
                cells.append(f"{value:.4g}" + (" (unmet)" if margins[-1][1] < 0 else ""))
        least = f"{min(m for _, m in margins):.4g}" if margins else ""
        wired = next((f"{m:.4g}" for corner, m in margins if corner == "ss_wire2"), "")
        bound = " to ".join(f"{x:g}" for x in (low, high)) if low is not None and high is not None else \
            (f"≥ {low:g}" if low is not None else f"≤ {high:g}")
        label = f"{row['name']} (stretch)" if row["stretch"] else row["name"]
        lines.append(f"| {label} | {bound} {row['unit']}".rstrip() + " | " + " | ".join(cells) +
                     f" | {least} | {wired} | {row['source']} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("values", type=pathlib.Path)
    parser.add_argument("--limits", type=pathlib.Path, default=ROOT / "signoff" / "akita.limits.toml")
    parser.add_argument("--run", required=True, help="the run that made the values")
    parser.add_argument("--datasheet", action="store_true", help="every row at every corner")
    args = parser.parse_args(argv)
    with args.values.open(newline="") as handle:
        values = read_values(handle, str(args.values))
    if args.datasheet:
        sys.stdout.write(datasheet(read_rows(args.limits), values, args.run))
    else:
        sys.stdout.write(table(read_limits(args.limits), values, args.run))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, OSError, KeyError) as error:
        print(f"margins: {error}", file=sys.stderr)
        sys.exit(1)
